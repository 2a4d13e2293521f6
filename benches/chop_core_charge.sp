* HOLIS-C chopped core in the HOLIS loop, input chopper charge per edge at 100 kHz
* ============================================================================
* chop_core_charge.sp    CH1 net charge per edge into IIN, zero input
* ============================================================================

.include circuits/holis_buffer.spice
.include benches/holis_top_wiring.spice

* ----------------------------------------------------------------------------
* HOLIS loop with the chopped core
* ----------------------------------------------------------------------------
* The meter carries everything that the core's inn port draws from IIN.

xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en                holis_bias
xcore     vdd 0 vref  core_inn core_out bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar     holis_chop_core
xfeedback vdd 0 range core_out iin sense en                           holis_feedback
xbuffer   vdd 0 sense out    out      bias_p bias_pc bias_nc bias_n en holis_buffer
xwiring   vdd 0 iin vref ibias range en out bias_p bias_pc bias_nc bias_n core_out sense holis_top_wiring
vmeter    iin core_inn dc 0

* ----------------------------------------------------------------------------
* Chopper phases
* ----------------------------------------------------------------------------
* Every edge of a period is centred on one instant: phi leaves a 3 ns gap
* and psi a 2 ns overlap between 50 % points, with 1 ns edges.

.param period = 10u
vphi1   phi1     0  pulse({vdd} 0      {period/2-2n}   1n 1n {period/2+2n} {period})
vphi1b  phi1_bar 0  pulse(0      {vdd} {period/2-2n}   1n 1n {period/2+2n} {period})
vphi2   phi2     0  pulse(0      {vdd} {period/2+1n}   1n 1n {period/2-4n} {period})
vphi2b  phi2_bar 0  pulse({vdd} 0      {period/2+1n}   1n 1n {period/2-4n} {period})
vpsi1   psi1     0  pulse({vdd} 0      {period/2+0.5n} 1n 1n {period/2-3n} {period})
vpsi1b  psi1_bar 0  pulse(0      {vdd} {period/2+0.5n} 1n 1n {period/2-3n} {period})
vpsi2   psi2     0  pulse(0      {vdd} {period/2-1.5n} 1n 1n {period/2+1n} {period})
vpsi2b  psi2_bar 0  pulse({vdd} 0      {period/2-1.5n} 1n 1n {period/2+1n} {period})

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

vdd     vdd         0      {vdd}
vref    vref        0      {vref}
ibias   vdd         ibias  10u
iin     iin         0      dc 0
csense  iin         0      3p
rsource iin         vref   10meg
rrange  range_drive range  1k
ren     en_drive    en     1k
vrange  range_drive 0      dc 0
ven     en_drive    0      dc {vdd}
cout    out         0      2p

.control
set num_threads=1
option reltol=1e-4
save i(vmeter) v(out) v(iin) v(vref)

* two periods to settle, then two whole periods of four edges
* The figure is the charge that CH1 puts into IIN, the meter's reading negated.
tran 0.2n 40u 0 1n
meas tran charge_into_core integ i(vmeter) from=20u to=40u
meas tran out_average avg v(out) from=20u to=40u
let charge_per_edge_fc = -1e15*charge_into_core/4
let out_offset_uv = 1e6*(out_average - v(vref)[0])
echo "charge_per_edge_fc = $&charge_per_edge_fc"
echo "out_offset_uv = $&out_offset_uv"

* share of a steady phase-1 leakage in the same figure
op
let leakage_per_edge_fc = -1e15*i(vmeter)*20e-6/4
echo "leakage_per_edge_fc = $&leakage_per_edge_fc"
.endc
.end
