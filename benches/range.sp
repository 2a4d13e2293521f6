* HOLIS range change at 3 uA input, RANGE toggled both ways
* ============================================================================
* range.sp    output settling after a range change
* ============================================================================

.include benches/fixture.spice

iin     iin         0     dc 3u
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     pulse(0 {vdd} 4u 1n 1n 8u 40u)
ven     en_drive    0     dc {vdd}

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vref) v(range)
tran 2n 20u 0 2n
wrdata range.txt v(out) v(vref) v(range)
.endc
.end
