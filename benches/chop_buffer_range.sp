* HOLIS-C chopped buffer, input range in unity gain in each static phase
* ============================================================================
* chop_buffer_range.sp    OUT against the input from 0.49 V to 1.25 V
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

vin       sense_drive 0        dc 0.8
rgate     sense_drive inp      5k

xbuffer   vdd 0 inp out out bias_p bias_pc bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_buffer

csample   out         0        2p
xwiring   vdd 0 0 0 ibias 0 en out bias_p bias_pc bias_nc bias_n 0 inp holis_top_wiring

* ----------------------------------------------------------------------------
* Largest error over the range, each phase
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(sense_drive) v(out)

foreach phase_one 1 0
  alterparam phase_one = $phase_one
  if $phase_one = 1
    set phase = 1
  else
    set phase = 2
  end
  reset
  dc vin 0.49 1.25 0.01
  let error_mv = (v(out) - v(sense_drive))*1e3
  let follow_error_mv = vecmax(abs(error_mv))
  let error_low_mv = error_mv[0]
  let error_high_mv = error_mv[length(error_mv) - 1]
  echo "follow_error_{$phase}_mv = $&follow_error_mv"
  echo "error_049_{$phase}_mv = $&error_low_mv"
  echo "error_125_{$phase}_mv = $&error_high_mv"
  destroy all
end
.endc
.end
