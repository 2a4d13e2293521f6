* HOLIS-C chopped buffer, wide-band gain in unity gain in each static phase
* ============================================================================
* chop_buffer_peaking.sp    buffer gain from the sense node to OUT, 1 kHz to 500 MHz
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

.include circuits/holis_bias.spice
.include benches/holis_top_wiring.spice

vdd       vdd         0        {vdd}
ibias     vdd         ibias    10u
ven       en_drive    0        dc {vdd}
ren       en_drive    en       1k
xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias

* ----------------------------------------------------------------------------
* Static phase
* ----------------------------------------------------------------------------

.param phase_one = 1
vphi1     phi1        0        dc {phase_one*vdd}
vphi1b    phi1_bar    0        dc {(1-phase_one)*vdd}
vphi2     phi2        0        dc {(1-phase_one)*vdd}
vphi2b    phi2_bar    0        dc {phase_one*vdd}
vpsi1     psi1        0        dc {phase_one*vdd}
vpsi1b    psi1_bar    0        dc {(1-phase_one)*vdd}
vpsi2     psi2        0        dc {(1-phase_one)*vdd}
vpsi2b    psi2_bar    0        dc {phase_one*vdd}

* ----------------------------------------------------------------------------
* Buffer in unity gain
* ----------------------------------------------------------------------------

.param input_dc = 0.5
vin       sense_drive 0        dc {input_dc} ac 1
rgate     sense_drive inp      5k

xbuffer   vdd 0 inp out out bias_p bias_pc bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_buffer

csample   out         0        2p
xwiring   vdd 0 0 0 ibias 0 en out bias_p bias_pc bias_nc bias_n 0 inp holis_top_wiring

* ----------------------------------------------------------------------------
* Gain in each phase at both ends of the input range
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(inp) v(out)

foreach phase_one 1 0
  foreach input 0.5 1.25
    alterparam phase_one = $phase_one
    alterparam input_dc = $input
    if $phase_one = 1
      set phase = 1
    else
      set phase = 2
    end
    if $input < 1
      set level = low
    else
      set level = high
    end
    reset
    ac dec 100 1k 500meg
    let buffer_db = vdb(out) - vdb(inp)
    wrdata peaking_{$phase}_{$level}.txt buffer_db
    destroy all
  end
end
.endc
.end
