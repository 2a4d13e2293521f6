* HOLIS-C chop clock, off-state leakage of the device types it uses
* ============================================================================
* chop_clock_leakage.sp    off-state leakage per micron of width
* ============================================================================

vsupply   vdd   0     {vdd}

* ----------------------------------------------------------------------------
* NMOS, gate and source at vss
* ----------------------------------------------------------------------------
vnstd     vdd   nstd  dc 0
xnstd     nstd  0 0 0  sky130_fd_pr__nfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnlvt     vdd   nlvt  dc 0
xnlvt     nlvt  0 0 0  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* PMOS, gate and source at vdd
* ----------------------------------------------------------------------------
vpshort   pshort 0    dc 0
xpshort   pshort vdd vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpstd     pstd  0     dc 0
xpstd     pstd  vdd vdd vdd  sky130_fd_pr__pfet_01v8     w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vplvt     plvt  0     dc 0
xplvt     plvt  vdd vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let nfet_pa_per_um = abs(i(vnstd))*1e12
let nfet_lvt_pa_per_um = abs(i(vnlvt))*1e12
let pfet_short_pa_per_um = abs(i(vpshort))*1e12
let pfet_pa_per_um = abs(i(vpstd))*1e12
let pfet_lvt_pa_per_um = abs(i(vplvt))*1e12
echo "nfet_pa_per_um = $&nfet_pa_per_um"
echo "nfet_lvt_pa_per_um = $&nfet_lvt_pa_per_um"
echo "pfet_short_pa_per_um = $&pfet_short_pa_per_um"
echo "pfet_pa_per_um = $&pfet_pa_per_um"
echo "pfet_lvt_pa_per_um = $&pfet_lvt_pa_per_um"
.endc
.end
