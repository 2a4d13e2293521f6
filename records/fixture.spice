* ============================================================================
* fixture.spice    HOLIS model instance, supplies, bias, drives and load
* ============================================================================

.param vdd  = 1.8
.param vref = 0.5

nholis  vdd         0      iin    vref ibias range en out holis_fitted

.include ../benches/supplies.spice

* The source resistance is noiseless, so the noise is the model's own
csense  iin         0      3p
rsource iin         vref   10meg noisy=0
