* HOLIS power-down current and output, then wake-up at 1.5 uA
* ============================================================================
* standby.sp    standby current, parked output and wake-up
* ============================================================================

.include benches/fixture.spice
.include benches/replica.spice

* Full scale of the 200 kOhm range is drawn while EN is low, then half of it
* before EN rises at 22 us.
vreplica replica_supply 0            {vdd}
ireplica replica_supply replica_gate pwl(0 3u 20u 3u 20.1u 1.5u)
csense   iin            0            3p
rsource  iin            vref         10meg
vrange   range_drive    0            dc 0
ven      en_drive       0            pwl(0 0 22u 0 22.001u {vdd})

.control
set wr_vecnames
set wr_singlescale
save v(out) v(en) v(iin) i(vholis)
tran 10n 32u 0 10n

* standby, the last 2 us before the input current changes
meas tran holis_a    avg i(vholis) from=18u to=20u
meas tran out_v      avg v(out)    from=18u to=20u
meas tran iin_v      avg v(iin)    from=18u to=20u
let supply_ua = holis_a*1e6
let out_mv = abs(out_v)*1e3
echo "supply_ua = $&supply_ua"
echo "out_mv = $&out_mv"
echo "iin_standby_v = $&iin_v"

* wake-up, judged by benches/post.py
wrdata standby.txt v(out) v(en) v(iin)
.endc
.end
