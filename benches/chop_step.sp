* HOLIS-C half-scale input step and return in each static phase, both ranges
* ============================================================================
* chop_step.sp    half-scale step response in each static phase
* ============================================================================

.include benches/chop_fixture.spice

.param chop_phase = 1
.param range_level = 0
.param step = 1.5u
iin     iin_meter   0     pulse(0 {step} 1u 10n 10n 5u 20u)
vmeter  iin         iin_meter  dc 0
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}
vchop   chop_drive  0     dc {(chop_phase-1)*vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

foreach phase 1 2
  alterparam chop_phase = $phase

  * 200 kOhm range
  alterparam range_level = 0
  alterparam step = 1.5u
  reset
  save v(out) i(vmeter)
  tran 2n 11u 0 2n
  let input = i(vmeter)
  wrdata step_{$phase}_high.txt v(out) input

  * 20 kOhm range
  alterparam range_level = 1
  alterparam step = 15u
  reset
  save v(out) i(vmeter)
  tran 2n 11u 0 2n
  let input = i(vmeter)
  wrdata step_{$phase}_low.txt v(out) input
end
.endc
.end
