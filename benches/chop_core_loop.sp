* HOLIS-C chopped core, loop gain by Tian probe at the core output in each static phase
* ============================================================================
* chop_core_loop.sp    chopped core loop gain, both phases and ranges
* ============================================================================

.include circuits/holis_buffer.spice
.include benches/holis_top_wiring.spice

* ----------------------------------------------------------------------------
* HOLIS loop with the chopped core, broken at the core output
* ----------------------------------------------------------------------------

xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en                holis_bias
xcore     vdd 0 vref  iin    core_out bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar     holis_chop_core
xfeedback vdd 0 range probe_return iin sense en                       holis_feedback
xbuffer   vdd 0 sense out    out      bias_p bias_pc bias_nc bias_n en holis_buffer
xwiring   vdd 0 iin vref ibias range en out bias_p bias_pc bias_nc bias_n core_out sense holis_top_wiring

.param probe_v = 1
.param probe_i = 0
vprobe probe_return core_out dc 0 ac {probe_v}
iprobe 0            core_out dc 0 ac {probe_i}

* ----------------------------------------------------------------------------
* Static phase
* ----------------------------------------------------------------------------

.param phase = 1
vphi1   phi1     0  dc {vdd*(2-phase)}
vphi1b  phi1_bar 0  dc {vdd*(phase-1)}
vphi2   phi2     0  dc {vdd*(phase-1)}
vphi2b  phi2_bar 0  dc {vdd*(2-phase)}
vpsi1   psi1     0  dc {vdd*(2-phase)}
vpsi1b  psi1_bar 0  dc {vdd*(phase-1)}
vpsi2   psi2     0  dc {vdd*(phase-1)}
vpsi2b  psi2_bar 0  dc {vdd*(2-phase)}

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

.param range_level = 0
.param input_dc = {2u*(1+9*range_level)}    $ two thirds of full scale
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

foreach phase 1 2
  alterparam phase = $phase

* 200 kOhm range, then 20 kOhm
  foreach name high low
    strcmp low_range $name low
    if $low_range = 0
      alterparam range_level = 1
    else
      alterparam range_level = 0
    end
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
    wrdata loop_{$phase}_{$name}.txt voltage_v_re voltage_v_im voltage_i_re voltage_i_im current_v_re current_v_im current_i_re current_i_im
  end
end
.endc
.end
