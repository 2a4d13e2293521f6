* ============================================================================
* chop_fixture.spice    HOLIS-C transistors on the bench supplies and load
* ============================================================================

.include benches/holis_chop_top_wiring.spice
.include benches/holis_chop_top_wired.spice
.include benches/supplies.spice

rchop   chop_drive  chop       1k

* The meter carries the current of holis_chop_top alone, without the bench's IBIAS.
vholis  vdd     vdd_holis  dc 0
xtop    vdd_holis 0 iin vref ibias range en chop out holis_chop_top_wired
