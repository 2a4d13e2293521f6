* HOLIS coulomb counting, 12 ms load-current profile on the model
* ============================================================================
* coulomb.sp    coulomb-counting record on the model
* ============================================================================

.include holis_fitted.model
.include fixture.spice

* load current, 1 ms segments
* Each level change has a 1 us edge at the start of its segment, so every
* segment boundary is a breakpoint of the simulation.
iin     iin  0  pwl(
+  0         10n     1m       10n
+  1.001m    3u      2m       3u
+  2.001m    1u      3m       1u
+  3.001m    30u     4m       30u
+  4.001m    30u     5m       1u
+  5.001m    10n     6m       10n
+  6.001m    2u      7m       2u
+  7.001m    3u      8m       10n
+  8.001m    10n     9m       10n
+  9.001m    15u     10m      15u
+  10.001m   2.5u    11m      2.5u
+  11.001m   10n     12m      10n )

* RANGE, toggled mid-segment while current flows
vrange  range_drive  0  pwl(
+  0         0       2.5m     0        2.500001m   {vdd}
+  6.5m      {vdd}   6.500001m 0
+  8.5m      0       8.500001m {vdd}
+  10.5m     {vdd}   10.500001m 0 )
ven     en_drive     0  dc {vdd}

.control
pre_osdi holis.osdi
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(vref) v(range) v(vdd)

* The step is held to 2.5 us, so every 1 ms segment gets at least 400 points
tran 2.5u 12m 0 2.5u
wrdata coulomb.txt v(out) v(vref) v(range) v(vdd)
quit
.endc
.end
