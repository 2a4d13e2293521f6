* HOLIS-C chopped buffer, offset with CHOP at 100 kHz and in static phases
* ============================================================================
* chop_buffer_offset.sp    OUT minus input at 0.8 V, averaged over whole periods
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

.include circuits/holis_bias.spice
.include benches/holis_top_wiring.spice

vdd       vdd         0        {vdd}
ibias     vdd         ibias    10u
ven       en_drive    0        dc {vdd}
ren       en_drive    en       1k
xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Edges are 1 ns and every transition is centred on the chop instant (5 us
* after each period starts): the phi lines are both low for 3 ns and the psi
* lines both high for 2 ns, counted between 50 % points. The DC values hold
* a static phase for the operating points.

.param phase_one = 1
.param period    = 10u
.param half      = 5u

vphi1     phi1        0        dc {phase_one*vdd}      pulse({vdd} 0 {half-2n}   1n 1n {half+2n} {period})
vphi1b    phi1_bar    0        dc {(1-phase_one)*vdd}  pulse(0 {vdd} {half-2n}   1n 1n {half+2n} {period})
vphi2     phi2        0        dc {(1-phase_one)*vdd}  pulse(0 {vdd} {half+1n}   1n 1n {half-4n} {period})
vphi2b    phi2_bar    0        dc {phase_one*vdd}      pulse({vdd} 0 {half+1n}   1n 1n {half-4n} {period})
vpsi1     psi1        0        dc {phase_one*vdd}      pulse({vdd} 0 {half+0.5n} 1n 1n {half-3n} {period})
vpsi1b    psi1_bar    0        dc {(1-phase_one)*vdd}  pulse(0 {vdd} {half+0.5n} 1n 1n {half-3n} {period})
vpsi2     psi2        0        dc {(1-phase_one)*vdd}  pulse(0 {vdd} {half-1.5n} 1n 1n {half+1n} {period})
vpsi2b    psi2_bar    0        dc {phase_one*vdd}      pulse({vdd} 0 {half-1.5n} 1n 1n {half+1n} {period})

* ----------------------------------------------------------------------------
* Buffer in unity gain
* ----------------------------------------------------------------------------

vin       sense_drive 0        dc 0.8
rgate     sense_drive inp      5k

xbuffer   vdd 0 inp out out bias_p bias_pc bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_buffer

csample   out         0        2p

* OUT minus input in millivolts, because a measured average keeps only
* seven digits, too few for microvolts on 0.8 V
eoffset   offset_mv   0        out sense_drive 1000
xwiring   vdd 0 0 0 ibias 0 en out bias_p bias_pc bias_nc bias_n 0 inp holis_top_wiring

* ----------------------------------------------------------------------------
* Offset, static and chopped
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(sense_drive) v(out) v(offset_mv)

* static phases
op
let static_offset_1_uv = (v(out) - v(sense_drive))*1e6
echo "static_offset_1_uv = $&static_offset_1_uv"
alterparam phase_one = 0
reset
op
let static_offset_2_uv = (v(out) - v(sense_drive))*1e6
echo "static_offset_2_uv = $&static_offset_2_uv"

* chopped, two periods to settle and two to average
* The default vntol of 1 uV is the size of the figure (at tt the average
* moved by 0.6 uV when tightened), so the tolerances are tightened. The
* window starts 10 ns before a period, so it holds four whole half periods,
* each with its edge.
option reltol=1e-6 vntol=1e-9 abstol=1e-14
tran 1n 40u 0 10n
meas tran offset_average_mv avg v(offset_mv) from=19.99u to=39.99u
let chop_offset_uv = offset_average_mv*1e3
echo "chop_offset_uv = $&chop_offset_uv"
.endc
.end
