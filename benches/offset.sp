* HOLIS output offset at zero input in both ranges
* ============================================================================
* offset.sp    OUT minus VREF at zero input, both ranges
* ============================================================================

.include benches/fixture.spice

iin     iin         0     dc 0
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     pulse(0 {vdd} 5u 1n 1n 20u 40u)
ven     en_drive    0     dc {vdd}

.control
save v(out) v(vref)
tran 10n 10u
meas tran out_high  avg v(out)  from=4.5u to=5u
meas tran out_low   avg v(out)  from=9.5u to=10u
meas tran vref_dc   avg v(vref) from=4.5u to=5u
let high_mv = (out_high - vref_dc)*1e3
let low_mv = (out_low - vref_dc)*1e3
echo "high_mv = $&high_mv"
echo "low_mv = $&low_mv"
.endc
.end
