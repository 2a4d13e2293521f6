* HOLIS half-scale step against the sense-node capacitance, both ranges
* ============================================================================
* sense_cap.sp    overshoot over a grid of sense-node capacitances
* ============================================================================

.include benches/fixture.spice

.param range_level = 0
.param step = 1.5u
.param sense_pf = 3
iin     iin_meter   0     pulse(0 {step} 1u 10n 10n 5u 20u)
vmeter  iin         iin_meter  dc 0
csense  iin         0     {sense_pf*1p}
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}

.control
set wr_vecnames
set wr_singlescale
save v(out) i(vmeter)

* Each value names its run's files and is read back as picofarads, so it
* carries no unit suffix. 18 values in two ranges make 36 transients.
foreach picofarads 0.5 1 1.5 2 2.5 3 4 5 6 7 8 9 10 11 12 14 17 20

* 200 kOhm range
alterparam range_level = 0
alterparam step = 1.5u
alterparam sense_pf = $picofarads
reset
tran 2n 11u 0 2n
let input = i(vmeter)
set file = sense_high_{$picofarads}.txt
wrdata $file v(out) input

* 20 kOhm range
alterparam range_level = 1
alterparam step = 15u
reset
tran 2n 11u 0 2n
let input = i(vmeter)
set file = sense_low_{$picofarads}.txt
wrdata $file v(out) input
end
.endc
.end
