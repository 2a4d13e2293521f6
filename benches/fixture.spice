* ============================================================================
* fixture.spice    HOLIS bench supplies, bias current, range drive and load
* ============================================================================

.include circuits/holis_top.spice

xtop    vdd 0 iin vref ibias range out holis_top

vdd     vdd         0      {vdd}
vref    vref        0      {vref}
ibias   vdd         ibias  10u
rrange  range_drive range  1k
cout    out         0      2p
