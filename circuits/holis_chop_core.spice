* ============================================================================
* holis_chop_core.spice    chopped two-stage folded-cascode core
* ============================================================================

.subckt holis_chop_core vdd vss inp inn out bias_nc bias_n en
+ phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar

* The tail and the PMOS cascodes are biased inside the core (below), so
* bias_p and bias_pc do not reach it.

* ----------------------------------------------------------------------------
* Input chopper CH1
* ----------------------------------------------------------------------------
* Break-before-make from phi1 and phi2. Phase 1 puts inp on gate_p and inn on
* gate_n, as in holis_core. These are the only switch junctions on IIN, so the
* four gates are one minimum-length device.
* No dummies are fitted. At 2 um the net charge per edge stays within
* 0.283 fC at every corner (chop_charge, ss_hot), and at 4 um it doubled in
* the first cut (chop_core_charge), so the switches are not widened for
* noise either. The junctions' leakage at 125 C is part of that figure.

xs1pn    gate_p    phi1      inp     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=2.58    ps=2.58    $ 0.26 to 1.1 kOhm, gate pole near 200 MHz
xs1pp    gate_p    phi1_bar  inp     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  nf=1  ad=0.58   as=0.58   pd=2.58    ps=2.58    $ same width, so clock feedthrough cancels
xs1nn    gate_n    phi1      inn     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=2.58    ps=2.58
xs1np    gate_n    phi1_bar  inn     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  nf=1  ad=0.58   as=0.58   pd=2.58    ps=2.58
xs2pn    gate_p    phi2      inn     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=2.58    ps=2.58
xs2pp    gate_p    phi2_bar  inn     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  nf=1  ad=0.58   as=0.58   pd=2.58    ps=2.58
xs2nn    gate_n    phi2      inp     vss   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=1  ad=0.58   as=0.58   pd=2.58    ps=2.58
xs2np    gate_n    phi2_bar  inp     vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  nf=1  ad=0.58   as=0.58   pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* The tail copies a local diode fed from bias_n, so that the tail, the
* folding sinks and the output sink all scale from one bias unit. From
* bias_p, mirror's current (sink less half the tail) carried the ratio of
* the bias tree's two units, and its mismatch moved x against mirror: with
* 1 mV on the bias tree's xpsn the mean of the two static phases moved
* 37.6 uV at ff_hot (operating point, --schematic), the largest term.
* tail_gate is parked at VDD in power-down, as holis_bias parks bias_p.

xtbs     tail_gate bias_n    vss     vss   sky130_fd_pr__nfet_01v8      w=8    l=2     nf=1  ad=2.32   as=2.32   pd=8.58    ps=8.58    $ two bias_n units, 20 uA
xtbd     tail_gate tail_gate vdd     vdd   sky130_fd_pr__pfet_01v8      w=32   l=2     nf=4  ad=9.28   as=9.28   pd=34.32   ps=34.32   $ tail density, 64 um2 for matching
xtboff   tail_gate en        vdd     vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.5   nf=1  ad=0.29   as=0.29   pd=1.58    ps=1.58
xtail    tail      tail_gate vdd     vdd   sky130_fd_pr__pfet_01v8      w=160  l=2     nf=8  ad=46.4   as=46.4   pd=164.64  ps=164.64  $ five diodes, 100 uA

* The pair's well is on the tail, for headroom at 1.62 V and -40 C.
xinp     fold_p    gate_p    tail    tail  sky130_fd_pr__pfet_01v8_lvt  w=400  l=0.5   nf=8  ad=116    as=116    pd=404.64  ps=404.64  $ 200 um2 for offset and flicker
xinn     fold_n    gate_n    tail    tail  sky130_fd_pr__pfet_01v8_lvt  w=400  l=0.5   nf=8  ad=116    as=116    pd=404.64  ps=404.64  $ 200 um2 for offset and flicker

xsinkp   fold_p    bias_n    vss     vss   sky130_fd_pr__nfet_01v8      w=30   l=2     nf=2  ad=8.7    as=8.7    pd=31.16   ps=31.16   $ 75 uA at bias_n density
xsinkn   fold_n    bias_n    vss     vss   sky130_fd_pr__nfet_01v8      w=30   l=2     nf=2  ad=8.7    as=8.7    pd=31.16   ps=31.16   $ 75 uA at bias_n density

* C_c does not return to fold_p here, so the cascodes need not be short as
* in holis_core. At bias_nc density and 2 um the folding branch's output
* resistance at ff_hot is near 2 MOhm against 1.4 MOhm at 0.5 um (operating
* point g_m and g_ds). 24/4 um raised it further but cost 7 deg of loop
* margin at ff_hot (chop_loop, 48.2 deg).

xcasnp   drain_np  bias_nc   fold_p  vss   sky130_fd_pr__nfet_01v8      w=12   l=2     nf=2  ad=3.48   as=3.48   pd=13.16   ps=13.16   $ three bias_nc units, 30 uA
xcasnn   drain_nn  bias_nc   fold_n  vss   sky130_fd_pr__nfet_01v8      w=12   l=2     nf=2  ad=3.48   as=3.48   pd=13.16   ps=13.16   $ three bias_nc units, 30 uA

xdec     vss       bias_nc   vss     vss   sky130_fd_pr__nfet_01v8      w=40   l=3     nf=4  ad=11.6   as=11.6   pd=42.32   ps=42.32   $ about 0.9 pF on bias_nc

* ----------------------------------------------------------------------------
* Mirror load
* ----------------------------------------------------------------------------
* Either branch can be the diode, so both cascodes must stay saturated with
* their drain at mirror. The mirror's V_SG is all that the mirror device and
* its cascode share, and at ff_hot the lvt threshold leaves little of it.
* With 24/1 um devices and bias_pc the cascodes kept 0.17 V against a V_dsat
* of 0.31 V at ff_hot, their g_m/g_ds fell to 1.3, and the first stage's
* gain from x to the input fell near 35 dB (operating point). The mirror
* devices now run at twice that density (V_SG 0.56 V at ff_hot), and the
* cascodes are wide and biased in the core.

xmirn    src_n     mirror    vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=12   l=1     nf=2  ad=3.48   as=3.48   pd=13.16   ps=13.16   $ lvt keeps the NMOS cascodes out of triode at ss_cold
xmirp    src_p     mirror    vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=12   l=1     nf=2  ad=3.48   as=3.48   pd=13.16   ps=13.16   $ lvt keeps the NMOS cascodes out of triode at ss_cold

* cascode bias
* bias_pc sets the mirror devices' V_SD from a unit of its own, which is too
* much at ff_hot. Here xpca, in triode under a replica of the cascodes, sets
* it near the mirror devices' V_dsat at every corner (0.34 V at ff_hot,
* 0.23 V at ss_cold), and the rest goes to the cascodes. A single narrow
* diode in its place starved the mirror devices at the cold corners.
xpca     pc_mid    pc_local  vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.25 l=1     nf=1  ad=0.363  as=0.363  pd=1.83    ps=1.83    $ 1.6 times the mirror density
xpcb     pc_local  pc_local  pc_mid  vdd   sky130_fd_pr__pfet_01v8_lvt  w=26.5 l=1     nf=2  ad=7.685  as=7.685  pd=27.66   ps=27.66   $ cascode density
xpcs     pc_local  bias_n    vss     vss   sky130_fd_pr__nfet_01v8      w=2    l=2     nf=1  ad=0.58   as=0.58   pd=2.58    ps=2.58    $ half a bias_n unit, 5 uA

* Wide, so that V_dsat stays near 0.12 V at ff_hot
xcaspn   drain_pn  pc_local  src_n   vdd   sky130_fd_pr__pfet_01v8_lvt  w=160  l=1     nf=16 ad=46.4   as=46.4   pd=169.28  ps=169.28
xcaspp   drain_pp  pc_local  src_p   vdd   sky130_fd_pr__pfet_01v8_lvt  w=160  l=1     nf=16 ad=46.4   as=46.4   pd=169.28  ps=169.28

* ----------------------------------------------------------------------------
* Cascode choppers CH2 and CH3
* ----------------------------------------------------------------------------
* Make-before-break from psi1 and psi2. Phase 1 puts drain_np and drain_pp on
* x, and drain_nn and drain_pn on mirror, as in holis_core. The nodes sit
* near 0.75 V at ss_cold, where both halves of a gate are weak.

xc2an    drain_np  psi1      x       vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  nf=1  ad=1.74   as=1.74   pd=6.58    ps=6.58    $ 0.8 kOhm at ss_cold, 25 mV at 35 uA
xc2ap    drain_np  psi1_bar  x       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  nf=1  ad=2.32   as=2.32   pd=8.58    ps=8.58    $ carries it above 1.1 V
xc2bn    drain_nn  psi1      mirror  vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  nf=1  ad=1.74   as=1.74   pd=6.58    ps=6.58
xc2bp    drain_nn  psi1_bar  mirror  vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  nf=1  ad=2.32   as=2.32   pd=8.58    ps=8.58
xc2cn    drain_np  psi2      mirror  vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  nf=1  ad=1.74   as=1.74   pd=6.58    ps=6.58
xc2cp    drain_np  psi2_bar  mirror  vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  nf=1  ad=2.32   as=2.32   pd=8.58    ps=8.58
xc2dn    drain_nn  psi2      x       vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  nf=1  ad=1.74   as=1.74   pd=6.58    ps=6.58
xc2dp    drain_nn  psi2_bar  x       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  nf=1  ad=2.32   as=2.32   pd=8.58    ps=8.58

xc3an    drain_pp  psi1      x       vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  nf=1  ad=1.74   as=1.74   pd=6.58    ps=6.58    $ as CH2
xc3ap    drain_pp  psi1_bar  x       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  nf=1  ad=2.32   as=2.32   pd=8.58    ps=8.58
xc3bn    drain_pn  psi1      mirror  vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  nf=1  ad=1.74   as=1.74   pd=6.58    ps=6.58
xc3bp    drain_pn  psi1_bar  mirror  vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  nf=1  ad=2.32   as=2.32   pd=8.58    ps=8.58
xc3cn    drain_pp  psi2      mirror  vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  nf=1  ad=1.74   as=1.74   pd=6.58    ps=6.58
xc3cp    drain_pp  psi2_bar  mirror  vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  nf=1  ad=2.32   as=2.32   pd=8.58    ps=8.58
xc3dn    drain_pn  psi2      x       vss   sky130_fd_pr__nfet_01v8_lvt  w=6    l=0.15  nf=1  ad=1.74   as=1.74   pd=6.58    ps=6.58
xc3dp    drain_pn  psi2_bar  x       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8    l=0.35  nf=1  ad=2.32   as=2.32   pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* The overlap of CH2 and CH3 joins x to mirror at every edge, so x must sit at
* mirror's voltage at zero input. The driver has the mirror devices' length,
* and its width was set in the loop (chop_core_static) rather than by density
* alone, because it runs at about 0.8 V more V_SD and near five times their
* current. At 52 um x lies from -10.6 mV (ff_hot) to +13.0 mV (ss_cold) of
* mirror. 48 um put it 10 mV to 15 mV lower, and 56 um 10 mV to 14 mV higher.
* The output stage runs at 130 uA rather than 100 uA to give back the g_m2
* lost to the denser driver. At 100 uA and 35 um the 20 kOhm loop kept
* 48.9 deg at ff_hot (chop_loop).

xdrive   out       x         vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=52   l=1     nf=4  ad=15.08  as=15.08  pd=54.32   ps=54.32
xsinko   out       bias_n    vss     vss   sky130_fd_pr__nfet_01v8      w=52   l=2     nf=4  ad=15.08  as=15.08  pd=54.32   ps=54.32   $ 13 bias_n units, 130 uA

* power-down pull-ups
* The one on x leaked 15 nA into x at ff_hot at 0.15 um, which is about 20 uV
* at the input. Both are 0.5 um long, and mirror gets the same device, so
* that the mirror copies the leakage into x back out of it.
xpoffx   x         en        vdd     vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.5   nf=1  ad=0.29   as=0.29   pd=1.58    ps=1.58
xpoffm   mirror    en        vdd     vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.5   nf=1  ad=0.29   as=0.29   pd=1.58    ps=1.58

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* fold_p is inside the choppers, so C_c returns to x through R_z, and x then
* follows out at high frequency. Supply rejection is not expected to reach
* holis_core's.
* R_z sits well above 1/g_m2 (0.75 mS to 1.15 mS), so that its zero takes the
* output pole's phase. Near 1/g_m2 the 20 kOhm loop kept 39 deg at tt. Half
* as long again, with 1 pF, it crossed near 84 MHz with 23 deg at ss_cold.
* With 1 pF and this R_z it kept 48 deg at ff_hot, hence 1.6 pF.
* The first terminal of xcc (c0) is the capm top plate.

xcc      zero      out                     sky130_fd_pr__cap_mim_m3_1   w=28   l=28                                                     $ about 1.6 pF
xrz      x         zero      vss           sky130_fd_pr__res_high_po    w=0.69 l=10                                                     $ about 5 kOhm

* ----------------------------------------------------------------------------
* Estimated wiring, until the block is drawn
* ----------------------------------------------------------------------------
* Scaled from the extracted holis_core, plus the chopper straps.

cwgatep  gate_p    vss       55f
cwgaten  gate_n    vss       55f
cwinn    inn       vss       10f
cwtail   tail      vss       250f
cwfoldp  fold_p    vss       50f
cwfoldn  fold_n    vss       50f
cwdrnp   drain_np  vss       15f
cwdrnn   drain_nn  vss       15f
cwdrpp   drain_pp  vss       15f
cwdrpn   drain_pn  vss       15f
cwx      x         vss       30f
cwmirror mirror    vss       35f

.ends holis_chop_core
