* HOLIS power-down and wake-up at full scale and across a range change
* ============================================================================
* enable_toggle.sp    EN toggled at full scale and during a range change
* ============================================================================

.include benches/fixture.spice
.include benches/replica.spice

* EN falls at 5 us and rises at 15 us. In the third run RANGE rises with
* the fall of EN and falls again with its rise.
.param range_low_level = 0
.param range_toggled = 0
.param drawn = 3u
vreplica replica_supply 0            {vdd}
ireplica replica_supply replica_gate dc {drawn}
csense   iin            0            3p
rsource  iin            vref         10meg
vrange   range_drive    0            pwl(0 {range_low_level*vdd} 5u {range_low_level*vdd}
+                                        5.001u {(range_low_level + range_toggled)*vdd}
+                                        15u {(range_low_level + range_toggled)*vdd}
+                                        15.001u {range_low_level*vdd})
ven      en_drive       0            pwl(0 {vdd} 5u {vdd} 5.001u 0 15u 0 15.001u {vdd})

.control
set wr_vecnames
set wr_singlescale
save v(out) v(en) v(iin)

* 200 kOhm range at 3 uA
tran 10n 30u 0 10n
meas tran out_before_high_v avg v(out) from=4u  to=5u
meas tran out_off_high_v    max v(out) from=7u  to=15u
meas tran iin_off_high_v    min v(iin) from=5u  to=15u
meas tran iin_peak_high_v   max v(iin) from=5u  to=30u
wrdata enable_high.txt v(out) v(en) v(iin)

* 20 kOhm range at 30 uA
alterparam range_low_level = 1
alterparam drawn = 30u
reset
tran 10n 30u 0 10n
meas tran out_before_low_v avg v(out) from=4u  to=5u
meas tran out_off_low_v    max v(out) from=7u  to=15u
meas tran iin_off_low_v    min v(iin) from=5u  to=15u
meas tran iin_peak_low_v   max v(iin) from=5u  to=30u
wrdata enable_low.txt v(out) v(en) v(iin)

* 3 uA, RANGE changed with each EN edge
alterparam range_low_level = 0
alterparam range_toggled = 1
alterparam drawn = 3u
reset
tran 10n 30u 0 10n
meas tran out_off_range_v  max v(out) from=7u  to=15u
meas tran iin_off_range_v  min v(iin) from=5u  to=15u
meas tran iin_peak_range_v max v(iin) from=5u  to=30u
wrdata enable_range.txt v(out) v(en) v(iin)
.endc
.end
