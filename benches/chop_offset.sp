* HOLIS-C offset averaged over whole chop periods, both ranges
* ============================================================================
* chop_offset.sp    offset averaged over whole chop periods
* ============================================================================

.include benches/chop_fixture.spice

* CHOP at 100 kHz, phase 1 first. Two periods settle, and the next two are
* averaged, which takes whole periods of the square wave that the offset
* makes at OUT. The difference is read through a gain of 1000, because a
* measured average keeps seven digits, and the tolerances are tightened
* because the default vntol of 1 uV is the size of the figure.
.param range_level = 0
iin     iin         0       dc 0
csense  iin         0       3p
rsource iin         vref    10meg
vrange  range_drive 0       dc {range_level*vdd}
ven     en_drive    0       dc {vdd}
vchop   chop_drive  0       pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
eoffset offset_mv   0       out vref 1000
roffset offset_mv   0       1meg

.options reltol=1e-4 vntol=1e-8

.control
set num_threads=1

* 200 kOhm range
save v(out) v(offset_mv)
tran 10n 40u 0 10n
meas tran average_high avg v(offset_mv) from=20u to=40u
meas tran top_high     max v(out)       from=20u to=40u
meas tran bottom_high  min v(out)       from=20u to=40u
let high_uv = average_high*1e3
let ripple_high_mv = (top_high - bottom_high)*1e3
echo "high_uv = $&high_uv"
echo "ripple_high_mv = $&ripple_high_mv"

* 20 kOhm range
alterparam range_level = 1
reset
save v(out) v(offset_mv)
tran 10n 40u 0 10n
meas tran average_low avg v(offset_mv) from=20u to=40u
meas tran top_low     max v(out)       from=20u to=40u
meas tran bottom_low  min v(out)       from=20u to=40u
let low_uv = average_low*1e3
let ripple_low_mv = (top_low - bottom_low)*1e3
echo "low_uv = $&low_uv"
echo "ripple_low_mv = $&ripple_low_mv"
.endc
.end
