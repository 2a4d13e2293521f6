* ============================================================================
* holis_chop_core.spice    chopped two-stage folded-cascode core
* ============================================================================

.subckt holis_chop_core vdd vss inp inn out bias_p bias_pc bias_nc bias_n en
+ phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar

* ----------------------------------------------------------------------------
* Input chopper CH1
* ----------------------------------------------------------------------------
* Break-before-make from phi1 and phi2. Phase 1 puts inp on gate_p and inn on
* gate_n, as in holis_core. These are the only switch junctions on IIN, so the
* four gates are one minimum-length device.
* No dummies are fitted. At 2 um the net charge per edge stayed within
* 0.24 fC at every corner (chop_core_charge), and at 4 um it doubled, so the
* switches are not widened for noise either. The junctions' leakage at 125 C
* is part of that figure.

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

xtail    tail      bias_p    vdd     vdd   sky130_fd_pr__pfet_01v8      w=80   l=1     nf=4  ad=23.2   as=23.2   pd=82.32   ps=82.32   $ ten bias_p units, 100 uA

* The pair's well is on the tail, for headroom at 1.62 V and -40 C.
xinp     fold_p    gate_p    tail    tail  sky130_fd_pr__pfet_01v8_lvt  w=400  l=0.5   nf=8  ad=116    as=116    pd=404.64  ps=404.64  $ 200 um2 for offset and flicker
xinn     fold_n    gate_n    tail    tail  sky130_fd_pr__pfet_01v8_lvt  w=400  l=0.5   nf=8  ad=116    as=116    pd=404.64  ps=404.64  $ 200 um2 for offset and flicker

xsinkp   fold_p    bias_n    vss     vss   sky130_fd_pr__nfet_01v8      w=30   l=2     nf=2  ad=8.7    as=8.7    pd=31.16   ps=31.16   $ 75 uA at bias_n density
xsinkn   fold_n    bias_n    vss     vss   sky130_fd_pr__nfet_01v8      w=30   l=2     nf=2  ad=8.7    as=8.7    pd=31.16   ps=31.16   $ 75 uA at bias_n density

xcasnp   drain_np  bias_nc   fold_p  vss   sky130_fd_pr__nfet_01v8      w=10   l=0.5   nf=1  ad=2.9    as=2.9    pd=10.58   ps=10.58   $ 25 uA, as holis_core
xcasnn   drain_nn  bias_nc   fold_n  vss   sky130_fd_pr__nfet_01v8      w=10   l=0.5   nf=1  ad=2.9    as=2.9    pd=10.58   ps=10.58   $ 25 uA, as holis_core

xdec     vss       bias_nc   vss     vss   sky130_fd_pr__nfet_01v8      w=40   l=3     nf=4  ad=11.6   as=11.6   pd=42.32   ps=42.32   $ about 0.9 pF on bias_nc

* ----------------------------------------------------------------------------
* Mirror load
* ----------------------------------------------------------------------------
* Either branch can be the diode, so both cascodes must stay saturated with
* their drain at mirror.

xmirn    src_n     mirror    vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=1     nf=2  ad=6.96   as=6.96   pd=25.16   ps=25.16   $ lvt keeps the NMOS cascodes out of triode at ss_cold
xmirp    src_p     mirror    vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=24   l=1     nf=2  ad=6.96   as=6.96   pd=25.16   ps=25.16   $ lvt keeps the NMOS cascodes out of triode at ss_cold

xcaspn   drain_pn  bias_pc   src_n   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20   l=1     nf=2  ad=5.8    as=5.8    pd=21.16   ps=21.16   $ 25 uA at bias_pc density
xcaspp   drain_pp  bias_pc   src_p   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20   l=1     nf=2  ad=5.8    as=5.8    pd=21.16   ps=21.16   $ 25 uA at bias_pc density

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
* alone, because it runs at about 1 V more V_SD and 3.4 times their current.
* At 96 um x sat 38 mV above mirror at every corner run, at 40 um 57 mV to
* 102 mV below.

xdrive   out       x         vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=70   l=1     nf=8  ad=20.3   as=20.3   pd=74.64   ps=74.64   $ x within 9 mV of mirror
xsinko   out       bias_n    vss     vss   sky130_fd_pr__nfet_01v8      w=40   l=2     nf=4  ad=11.6   as=11.6   pd=42.32   ps=42.32   $ ten bias_n units, 100 uA

xpoff    x         en        vdd     vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=1.58    ps=1.58    $ holds the driver off in power-down

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* fold_p is inside the choppers, so C_c returns to x through R_z, and x then
* follows out at high frequency. Supply rejection is not expected to reach
* holis_core's.
* R_z sits well above 1/g_m2 (0.7 mS to 1.1 mS), so that its zero takes the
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
