* HOLIS half-scale input step and return in both ranges
* ============================================================================
* step.sp    half-scale step response in both ranges
* ============================================================================

.include benches/fixture.spice

.param range_level = 0
.param step = 1.5u
iin     iin_meter   0     pulse(0 {step} 1u 10n 10n 5u 20u)
vmeter  iin         iin_meter  dc 0
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}

.control
set wr_vecnames
set wr_singlescale
save v(out) i(vmeter)

* 200 kOhm range
tran 2n 11u 0 2n
let input = i(vmeter)
wrdata step_high.txt v(out) input

* 20 kOhm range
alterparam range_level = 1
alterparam step = 15u
reset
tran 2n 11u 0 2n
let input = i(vmeter)
wrdata step_low.txt v(out) input
.endc
.end
