* HOLIS supply power at zero input, bench bias current included
* ============================================================================
* power.sp    supply power at zero input
* ============================================================================

.include benches/fixture.spice

iin     iin         0     dc 0
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc 0
ven     en_drive    0     dc {vdd}

.control
save v(vdd) i(vdd)
tran 10n 5u
meas tran supply_a avg i(vdd) from=4u to=5u
meas tran supply_v avg v(vdd) from=4u to=5u
let supply_mw = -supply_a*supply_v*1e3
echo "supply_mw = $&supply_mw"
.endc
.end
