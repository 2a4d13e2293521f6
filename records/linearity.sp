* HOLIS transfer, fine DC sweeps to 1.1 times full scale, on the model
* ============================================================================
* linearity.sp    linearity record on the model, both ranges
* ============================================================================

.include holis_fitted.model
.include fixture.spice

.param range_level = 0
iin     iin         0     dc 0
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}

.control
pre_osdi holis.osdi
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(vref) v(iin)

* 200 kOhm range
dc iin 0 3.3u 1n
wrdata linearity_high.txt v(out) v(vref) v(iin)

* 20 kOhm range
alterparam range_level = 1
reset
dc iin 0 33u 10n
wrdata linearity_low.txt v(out) v(vref) v(iin)
quit
.endc
.end
