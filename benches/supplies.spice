* ============================================================================
* supplies.spice    HOLIS bench supplies, bias current, range drive and load
* ============================================================================

vdd     vdd         0      {vdd}
vref    vref        0      {vref}
ibias   vdd         ibias  10u
rrange  range_drive range  1k
ren     en_drive    en     1k
cout    out         0      2p
