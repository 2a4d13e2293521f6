* HOLIS output buffer, unity-gain loop into 2 pF
* ============================================================================
* buffer_loop.sp    buffer phase margin by double injection
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* A configuration that lists only the buffer does not supply the bias tree.
.include circuits/holis_bias.spice
.include benches/holis_top_wiring.spice

vdd       vdd         0        {vdd}
vbuffer   vdd_buffer  0        {vdd}
ibias     vdd         ibias    10u
ven       en_drive    0        dc {vdd}
ren       en_drive    en       1k
xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias

* ----------------------------------------------------------------------------
* Buffer in unity gain
* ----------------------------------------------------------------------------

* sense node through a transmission gate
vin       sense_drive 0        dc 0.5
rgate     sense_drive inp      5k

xbuffer   vdd_buffer 0 inp inn out bias_p bias_pc bias_nc bias_n en holis_buffer

* sampling capacitor and the macro's extracted wiring; nets that this bench
* leaves out are tied to ground
csample   out         0        2p
xwiring   vdd 0 0 0 ibias 0 en out bias_p bias_pc bias_nc bias_n 0 inp holis_top_wiring

* Tian probe between out and inn, current injected at the driving side
vinject   inn         out      dc 0 ac 1
iinject   0           out      dc 0 ac 0

* ----------------------------------------------------------------------------
* Loop gain at both ends of the input range
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Loop gain from the two injections as given by Tian, Visvanathan, Hantgan
* and Kundert, "Striving for small-signal stability", IEEE Circuits and
* Devices Magazine, 2001. The margins and the worse of the two come from
* benches/post.py, which fails the run when a loop gain never crosses 0 dB.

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
let voltage_v_re = real({$voltage_run}.v(out))
let voltage_v_im = imag({$voltage_run}.v(out))
let voltage_i_re = real(-{$voltage_run}.i(vinject))
let voltage_i_im = imag(-{$voltage_run}.i(vinject))
let current_v_re = real(v(out))
let current_v_im = imag(v(out))
let current_i_re = real(-i(vinject))
let current_i_im = imag(-i(vinject))
wrdata buffer_loop_low.txt voltage_v_re voltage_v_im voltage_i_re voltage_i_im current_v_re current_v_im current_i_re current_i_im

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
let voltage_v_re = real({$voltage_run}.v(out))
let voltage_v_im = imag({$voltage_run}.v(out))
let voltage_i_re = real(-{$voltage_run}.i(vinject))
let voltage_i_im = imag(-{$voltage_run}.i(vinject))
let current_v_re = real(v(out))
let current_v_im = imag(v(out))
let current_i_re = real(-i(vinject))
let current_i_im = imag(-i(vinject))
wrdata buffer_loop_high.txt voltage_v_re voltage_v_im voltage_i_re voltage_i_im current_v_re current_v_im current_i_re current_i_im
let buffer_ua = {$supply_plot}.buffer_ua
echo "buffer_ua = $&buffer_ua"
.endc
.end
