* HOLIS-C supply power at zero input, CHOP at 100 kHz, bench bias current included
* ============================================================================
* chop_power.sp    supply power with the clock running
* ============================================================================

.include benches/chop_fixture.spice

iin     iin         0     dc 0
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc 0
ven     en_drive    0     dc {vdd}
vchop   chop_drive  0     pulse(0 {vdd} 5u 1n 1n 4.999u 10u)

.control
set num_threads=1
save v(vdd) i(vdd)
tran 10n 30u 0 10n
meas tran supply_a avg i(vdd) from=10u to=30u
meas tran supply_v avg v(vdd) from=10u to=30u
let supply_mw = -supply_a*supply_v*1e3
echo "supply_mw = $&supply_mw"
.endc
.end
