* HOLIS-C chopped core in the HOLIS loop, offset at OUT chopped at 100 kHz and in each static phase
* ============================================================================
* chop_core_offset.sp    averaged offset at OUT, 200 kOhm, zero input
* ============================================================================

.include circuits/holis_buffer.spice
.include benches/holis_top_wiring.spice

* ----------------------------------------------------------------------------
* HOLIS loop with the chopped core
* ----------------------------------------------------------------------------

xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en                holis_bias
xcore     vdd 0 vref  iin    core_out bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar     holis_chop_core
xfeedback vdd 0 range core_out iin sense en                           holis_feedback
xbuffer   vdd 0 sense out    out      bias_p bias_pc bias_nc bias_n en holis_buffer
xwiring   vdd 0 iin vref ibias range en out bias_p bias_pc bias_nc bias_n core_out sense holis_top_wiring

* ----------------------------------------------------------------------------
* Chopper phases
* ----------------------------------------------------------------------------
* With chopping at 0 every line holds its level of the given phase. Chopping,
* every edge is centred on one instant: phi leaves a 3 ns gap and psi a 2 ns
* overlap between 50 % points, with 1 ns edges.

.param period   = 10u
.param chopping = 1
.param phase    = 1
.param one_from = {chopping > 0.5 ? vdd : vdd*(2-phase)}
.param one_to   = {chopping > 0.5 ? 0   : vdd*(2-phase)}
.param two_from = {chopping > 0.5 ? 0   : vdd*(phase-1)}
.param two_to   = {chopping > 0.5 ? vdd : vdd*(phase-1)}

vphi1   phi1     0  pulse({one_from} {one_to} {period/2-2n}   1n 1n {period/2+2n} {period})
vphi1b  phi1_bar 0  pulse({two_from} {two_to} {period/2-2n}   1n 1n {period/2+2n} {period})
vphi2   phi2     0  pulse({two_from} {two_to} {period/2+1n}   1n 1n {period/2-4n} {period})
vphi2b  phi2_bar 0  pulse({one_from} {one_to} {period/2+1n}   1n 1n {period/2-4n} {period})
vpsi1   psi1     0  pulse({one_from} {one_to} {period/2+0.5n} 1n 1n {period/2-3n} {period})
vpsi1b  psi1_bar 0  pulse({two_from} {two_to} {period/2+0.5n} 1n 1n {period/2-3n} {period})
vpsi2   psi2     0  pulse({two_from} {two_to} {period/2-1.5n} 1n 1n {period/2+1n} {period})
vpsi2b  psi2_bar 0  pulse({one_from} {one_to} {period/2-1.5n} 1n 1n {period/2+1n} {period})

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
save v(out) v(iin) v(vref)

* chopped: two periods to settle, then two whole periods
tran 0.2n 40u 0 1n
meas tran out_average avg v(out) from=20u to=40u
meas tran input_average avg v(iin) from=20u to=40u
let offset_uv = 1e6*(out_average - v(vref)[0])
let core_error_uv = 1e6*(input_average - v(vref)[0])
echo "offset_uv = $&offset_uv"
echo "core_error_uv = $&core_error_uv"

* each phase held
alterparam chopping = 0
foreach phase 1 2
  alterparam phase = $phase
  reset
  op
  let static_offset_uv = 1e6*(v(out) - v(vref))
  let static_error_uv = 1e6*(v(iin) - v(vref))
  echo "static_offset_phase{$phase}_uv = $&static_offset_uv"
  echo "static_error_phase{$phase}_uv = $&static_error_uv"
end
.endc
.end
