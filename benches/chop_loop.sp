* HOLIS-C transimpedance loop gain in each static phase, Tian probe at the core output
* ============================================================================
* chop_loop.sp    loop gain of both ranges in each static phase
* ============================================================================

* ----------------------------------------------------------------------------
* HOLIS-C wired as holis_chop_top, loop broken at the core output
* ----------------------------------------------------------------------------
.include benches/holis_chop_top_wiring.spice

xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias
xclock    vdd 0 chop en phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_clock
xcore     vdd 0 vref iin core_out bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_core
xfeedback vdd 0 range probe_return iin sense en holis_feedback
xbuffer   vdd 0 sense out out bias_p bias_pc bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_buffer

* estimated top-level wiring, on the core side of the break
xwiring   vdd 0 iin vref ibias range en chop out bias_p bias_pc bias_nc bias_n core_out sense
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_top_wiring

* Tian probe: voltage injection in series, current injection at the core side.
* benches/chop_post.py combines the two runs into the loop gain.
.param probe_v = 1
.param probe_i = 0
vprobe probe_return core_out dc 0 ac {probe_v}
iprobe 0            core_out dc 0 ac {probe_i}

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.param chop_phase = 1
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
rchop   chop_drive  chop   1k
vrange  range_drive 0      dc {range_level*vdd}
ven     en_drive    0      dc {vdd}
vchop   chop_drive  0      dc {(chop_phase-1)*vdd}
cout    out         0      2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

foreach phase 1 2
  alterparam chop_phase = $phase
  foreach level 0 1
    alterparam range_level = $level
    if $level = 0
      set name = high
      alterparam input_dc = 2u
    else
      set name = low
      alterparam input_dc = 20u
    end

    alterparam probe_v = 1
    alterparam probe_i = 0
    reset
    save v(core_out) i(vprobe)
    ac dec 40 1k 1g
    set voltage_run = $curplot
    let v_voltage = v(core_out)
    let i_voltage = -i(vprobe)

    alterparam probe_v = 0
    alterparam probe_i = 1
    reset
    save v(core_out) i(vprobe)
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
