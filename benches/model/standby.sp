* HOLIS model fit, power-down supply current and output pull-down
* ============================================================================
* standby.sp    standby current of holis_top and the parked buffer output
* ============================================================================

.include circuits/holis_top.spice
.include benches/supplies.spice
.include benches/replica.spice

* ----------------------------------------------------------------------------
* HOLIS in power-down
* ----------------------------------------------------------------------------

* The meter carries the current of holis_top alone, without the bench's IBIAS.
vholis   vdd            vdd_holis    dc 0
xtop     vdd_holis 0 iin vref ibias range en out holis_top

* full scale of the 200 kOhm range drawn by the replica mirror
vreplica replica_supply 0            {vdd}
ireplica replica_supply replica_gate 3u
csense   iin            0            3p
rsource  iin            vref         10meg
vrange   range_drive    0            dc 0
ven      en_drive       0            dc 0

* ----------------------------------------------------------------------------
* Buffer in power-down
* ----------------------------------------------------------------------------

* A bias tree of its own parks the lines. The forced current steps from zero
* to 1 uA at 10 us, so the driver's leakage drops out of the resistance.
vpark    park_vdd       0            {vdd}
ipark    park_vdd       park_ibias   10u
xpark_bias   park_vdd 0 park_ibias park_p park_pc park_nc park_n en holis_bias
xpark_buffer park_vdd 0 park_in park_out park_out park_p park_pc park_nc park_n en holis_buffer
vpark_in park_in        0            dc {vref}
iforce   0              park_out     pwl(0 0 10u 0 10.1u 1u)
cpark    park_out       0            2p

.control
set num_threads=1
save i(vholis) v(park_out)
tran 10n 20u 0 10n

meas tran standby_a   avg i(vholis)   from=18u to=20u
meas tran park_idle_v avg v(park_out) from=8u  to=10u
meas tran park_held_v avg v(park_out) from=18u to=20u
let standby_ohm = (park_held_v - park_idle_v) / 1u
print standby_a > standby.txt
print standby_ohm >> standby.txt
quit
.endc
.end
