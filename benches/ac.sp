* HOLIS closed-loop bandwidth into 2 pF at half scale in both ranges
* ============================================================================
* ac.sp    closed-loop bandwidth of both ranges into 2 pF
* ============================================================================

.include benches/fixture.spice
.include benches/ac_stimulus.spice
.end
