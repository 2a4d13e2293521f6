* ============================================================================
* fixture.spice    HOLIS transistors on the bench supplies and load
* ============================================================================

.include circuits/holis_top.spice
.include benches/supplies.spice

xtop    vdd 0 iin vref ibias range out holis_top
