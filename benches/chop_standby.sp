* HOLIS-C power-down current with CHOP toggling at 100 kHz
* ============================================================================
* chop_standby.sp    standby current with the clock input toggling
* ============================================================================

.include benches/chop_fixture.spice
.include benches/replica.spice

* Full scale of the 200 kOhm range is drawn while EN is low.
vreplica replica_supply 0            {vdd}
ireplica replica_supply replica_gate dc 3u
csense   iin            0            3p
rsource  iin            vref         10meg
vrange   range_drive    0            dc 0
ven      en_drive       0            dc 0
vchop    chop_drive     0            pulse(0 {vdd} 5u 1n 1n 4.999u 10u)

.control
set num_threads=1
save v(out) i(vholis)
tran 10n 30u 0 10n
meas tran holis_a avg i(vholis) from=10u to=30u
meas tran out_v   avg v(out)    from=10u to=30u
let supply_ua = holis_a*1e6
let out_mv = abs(out_v)*1e3
echo "supply_ua = $&supply_ua"
echo "out_mv = $&out_mv"
.endc
.end
