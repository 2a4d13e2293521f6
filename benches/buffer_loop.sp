* HOLIS output buffer, unity-gain loop into 2 pF
* ============================================================================
* buffer_loop.sp    buffer phase margin by double injection
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd       vdd         0        {vdd}
vbuffer   vdd_buffer  0        {vdd}
ibias     vdd         ibias    10u
xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n holis_bias

* ----------------------------------------------------------------------------
* Buffer in unity gain
* ----------------------------------------------------------------------------

* sense node through a transmission gate
vin       sense_drive 0        dc 0.5
rgate     sense_drive inp      5k

xbuffer   vdd_buffer 0 inp inn out bias_p bias_pc bias_nc bias_n holis_buffer

* sampling capacitor and wire
csample   out         0        2p
cwire     out         0        20f

* Tian probe between out and inn
vinject   inn         out      dc 0 ac 1
iinject   0           inn      dc 0 ac 0

* ----------------------------------------------------------------------------
* Loop gain at both ends of the input range
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Loop gain from the two injections as given by Tian, Visvanathan, Hantgan
* and Kundert, "Striving for small-signal stability", IEEE Circuits and
* Devices Magazine, 2001. Each input level measures into names of its own,
* because a failed measure keeps an old value, and a measure that fails here
* leaves its name undefined so the lines that use it stop the run.

* low input
alter vin dc=0.5
op
let buffer_ua = -i(vbuffer)*1e6
set supply_plot = $curplot
alter iinject acmag=0
alter vinject acmag=1
ac dec 40 10 10g
set voltage_run = $curplot
alter iinject acmag=1
alter vinject acmag=0
ac dec 40 10 10g
let node = {$voltage_run}.v(inn)
let branch = {$voltage_run}.i(vinject)
let double = 2*(branch*v(inn) - node*i(vinject)) + node + i(vinject)
let loop_gain = double/(1 - double)
let loop_mag = abs(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
meas ac unity_low_hz when loop_mag=1 fall=1
meas ac phase_low find loop_phase at=unity_low_hz
let margin_low = 180 + phase_low
let dc_gain_low = loop_mag[0]
set low_plot = $curplot

* high input
alter vin dc=1.25
op
alter iinject acmag=0
alter vinject acmag=1
ac dec 40 10 10g
set voltage_run = $curplot
alter iinject acmag=1
alter vinject acmag=0
ac dec 40 10 10g
let node = {$voltage_run}.v(inn)
let branch = {$voltage_run}.i(vinject)
let double = 2*(branch*v(inn) - node*i(vinject)) + node + i(vinject)
let loop_gain = double/(1 - double)
let loop_mag = abs(loop_gain)
let loop_phase = 180*cph(loop_gain)/pi
meas ac unity_high_hz when loop_mag=1 fall=1
meas ac phase_high find loop_phase at=unity_high_hz
let margin_high = 180 + phase_high
let dc_gain_high = loop_mag[0]

* worse of the two
let margin_low = {$low_plot}.margin_low
let unity_low_hz = {$low_plot}.unity_low_hz
let dc_gain_low = {$low_plot}.dc_gain_low
let buffer_ua = {$supply_plot}.buffer_ua
if margin_low < margin_high
  let margin_worst = margin_low
  let unity_worst_mhz = unity_low_hz/1e6
else
  let margin_worst = margin_high
  let unity_worst_mhz = unity_high_hz/1e6
end

echo "loop_gain_low_input = $&dc_gain_low"
echo "loop_gain_high_input = $&dc_gain_high"
echo "phase_margin_low_input_deg = $&margin_low"
echo "phase_margin_high_input_deg = $&margin_high"
echo "phase_margin_deg = $&margin_worst"
echo "unity_gain_mhz = $&unity_worst_mhz"
echo "buffer_ua = $&buffer_ua"
.endc
.end
