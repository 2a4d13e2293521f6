* HOLIS transimpedance loop gain, Tian probe at the core output, two thirds of full scale
* ============================================================================
* loop.sp    transimpedance loop gain by Tian double injection
* ============================================================================

* ----------------------------------------------------------------------------
* HOLIS wired as holis_top, loop broken at the core output
* ----------------------------------------------------------------------------
.include benches/holis_top_wiring.spice

xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en                holis_bias
xcore     vdd 0 vref  iin    core_out bias_p bias_pc bias_nc bias_n en holis_core
xfeedback vdd 0 range probe_return iin sense en                       holis_feedback
xbuffer   vdd 0 sense out    out      bias_p bias_pc bias_nc bias_n en holis_buffer

* extracted top-level wiring, on the core side of the break
xwiring   vdd 0 iin vref ibias range en out bias_p bias_pc bias_nc bias_n core_out sense holis_top_wiring

* Tian probe: voltage injection in series, current injection at the core side.
* benches/post.py combines the two runs into the loop gain.
.param probe_v = 1
.param probe_i = 0
vprobe probe_return core_out dc 0 ac {probe_v}
iprobe 0            core_out dc 0 ac {probe_i}

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param range_level = 0
.param input_dc = 2u
vdd     vdd         0      {vdd}
vref    vref        0      {vref}
ibias   vdd         ibias  10u
iin     iin         0      dc {input_dc}
csense  iin         0      3p
rsource iin         vref   10meg
rrange  range_drive range  1k
ren     en_drive    en     1k
vrange  range_drive 0      dc {range_level*vdd}
ven     en_drive    0      dc {vdd}
cout    out         0      2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(core_out) i(vprobe)

* 200 kOhm range
ac dec 40 1k 1g
set voltage_run = $curplot
let v_voltage = v(core_out)
let i_voltage = -i(vprobe)
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 40 1k 1g
let voltage_v_re = real({$voltage_run}.v_voltage)
let voltage_v_im = imag({$voltage_run}.v_voltage)
let voltage_i_re = real({$voltage_run}.i_voltage)
let voltage_i_im = imag({$voltage_run}.i_voltage)
let current_v_re = real(v(core_out))
let current_v_im = imag(v(core_out))
let current_i_re = real(-i(vprobe))
let current_i_im = imag(-i(vprobe))
wrdata loop_high.txt voltage_v_re voltage_v_im voltage_i_re voltage_i_im current_v_re current_v_im current_i_re current_i_im

* 20 kOhm range
alterparam range_level = 1
alterparam input_dc = 20u
alterparam probe_v = 1
alterparam probe_i = 0
reset
ac dec 40 1k 1g
set voltage_run = $curplot
let v_voltage = v(core_out)
let i_voltage = -i(vprobe)
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 40 1k 1g
let voltage_v_re = real({$voltage_run}.v_voltage)
let voltage_v_im = imag({$voltage_run}.v_voltage)
let voltage_i_re = real({$voltage_run}.i_voltage)
let voltage_i_im = imag({$voltage_run}.i_voltage)
let current_v_re = real(v(core_out))
let current_v_im = imag(v(core_out))
let current_i_re = real(-i(vprobe))
let current_i_im = imag(-i(vprobe))
wrdata loop_low.txt voltage_v_re voltage_v_im voltage_i_re voltage_i_im current_v_re current_v_im current_i_re current_i_im
.endc
.end
