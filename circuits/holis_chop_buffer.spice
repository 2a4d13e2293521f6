* ============================================================================
* holis_chop_buffer.spice    chopped unity-gain output buffer
* ============================================================================

.subckt holis_chop_buffer vdd vss inp inn out bias_p bias_pc bias_nc bias_n en
+ phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar

* ----------------------------------------------------------------------------
* Input chopper
* ----------------------------------------------------------------------------
* Phase 1 connects the pair as holis_buffer does (left gate on inn), phase 2
* crosses it. Break-before-make from phi, so inp and inn are never joined.
* Each gate's channel charge adds to the chopped offset, and its resistance
* with the pair's gate is a pole inside the buffer's loop. At twice this size
* the chopped average at tt moved from -8.0 uV to -10.7 uV, and at 2/0.15 um
* the margin at ff_cold fell to 58.7 deg (chop_buffer_offset without
* mismatch, chop_buffer_loop).

* phase 1
xlinn_n   gate_left    phi1     inn         vss  sky130_fd_pr__nfet_01v8_lvt  w=5     l=0.15 nf=1  ad=1.45  as=1.45  pd=5.58    ps=5.58   $ gate current only, size set by charge and margin
xlinn_p   gate_left    phi1_bar inn         vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.35 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16   $ twice the NMOS width
xrinp_n   gate_right   phi1     inp         vss  sky130_fd_pr__nfet_01v8_lvt  w=5     l=0.15 nf=1  ad=1.45  as=1.45  pd=5.58    ps=5.58   $ equal on both sides
xrinp_p   gate_right   phi1_bar inp         vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.35 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16

* phase 2
xlinp_n   gate_left    phi2     inp         vss  sky130_fd_pr__nfet_01v8_lvt  w=5     l=0.15 nf=1  ad=1.45  as=1.45  pd=5.58    ps=5.58   $ as phase 1
xlinp_p   gate_left    phi2_bar inp         vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.35 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16
xrinn_n   gate_right   phi2     inn         vss  sky130_fd_pr__nfet_01v8_lvt  w=5     l=0.15 nf=1  ad=1.45  as=1.45  pd=5.58    ps=5.58
xrinn_p   gate_right   phi2_bar inn         vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.35 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* Each side is two instances, because the native models end at W = 101 um.

xtail     tail        bias_n    vss         vss  sky130_fd_pr__nfet_01v8      w=16    l=2    nf=2  ad=4.64  as=4.64  pd=17.16   ps=17.16   $ 40 uA, four units
xinl1     fold_left   gate_left  tail       vss  sky130_fd_pr__nfet_03v3_nvt  w=100   l=0.9  nf=4  ad=29    as=29    pd=102.32  ps=102.32  $ 90 um2, flicker
xinl2     fold_left   gate_left  tail       vss  sky130_fd_pr__nfet_03v3_nvt  w=100   l=0.9  nf=4  ad=29    as=29    pd=102.32  ps=102.32  $ 90 um2, flicker
xinr1     fold_right  gate_right tail       vss  sky130_fd_pr__nfet_03v3_nvt  w=100   l=0.9  nf=4  ad=29    as=29    pd=102.32  ps=102.32  $ 90 um2, flicker
xinr2     fold_right  gate_right tail       vss  sky130_fd_pr__nfet_03v3_nvt  w=100   l=0.9  nf=4  ad=29    as=29    pd=102.32  ps=102.32  $ 90 um2, flicker

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------

* folding sources, six units, so each cascode branch carries 40 uA
xsrcl     fold_left   bias_p    vdd         vdd  sky130_fd_pr__pfet_01v8      w=48    l=1    nf=4  ad=13.92 as=13.92 pd=50.32   ps=50.32   $ 60 uA, six units
xsrcr     fold_right  bias_p    vdd         vdd  sky130_fd_pr__pfet_01v8      w=48    l=1    nf=4  ad=13.92 as=13.92 pd=50.32   ps=50.32   $ 60 uA, six units

* PMOS cascodes, at bias_pc density
* holis_buffer's 96/3 um cascodes put about 1.6 pF of gate on each fold node,
* a pole near crossover. Their length served the PMOS driver's supply
* rejection, which the NMOS driver here does not need.
xcpl      pdrain_left  bias_pc  fold_left   vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=1    nf=2  ad=9.28  as=9.28  pd=33.16   ps=33.16   $ 40 uA, four units
xcpr      pdrain_right bias_pc  fold_right  vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=1    nf=2  ad=9.28  as=9.28  pd=33.16   ps=33.16   $ 40 uA, four units

* NMOS cascode mirror
* The sinks' gate is mirror, wherever CH3 puts the diode side. The sinks are
* 1 um long, because the driver copies their length and its gate loads
* stage1. At 2 um the buffer kept 52.8 deg at ff_hot against 61.9 deg at
* 1 um (chop_buffer_loop).
xcnl      ndrain_left  bias_nc  sink_left   vss  sky130_fd_pr__nfet_01v8      w=48    l=1    nf=4  ad=13.92 as=13.92 pd=50.32   ps=50.32   $ sinks stay saturated at 40 uA
xcnr      ndrain_right bias_nc  sink_right  vss  sky130_fd_pr__nfet_01v8      w=48    l=1    nf=4  ad=13.92 as=13.92 pd=50.32   ps=50.32   $ sinks stay saturated at 40 uA
xsnl      sink_left   mirror    vss         vss  sky130_fd_pr__nfet_01v8      w=8     l=1    nf=1  ad=2.32  as=2.32  pd=8.58    ps=8.58    $ 40 uA
xsnr      sink_right  mirror    vss         vss  sky130_fd_pr__nfet_01v8      w=8     l=1    nf=1  ad=2.32  as=2.32  pd=8.58    ps=8.58    $ 40 uA

* ----------------------------------------------------------------------------
* Load choppers
* ----------------------------------------------------------------------------
* CH2 takes the PMOS cascode drains and CH3 the NMOS cascode drains, so every
* device of a branch is inside a chopper. Make-before-break from psi: a break
* would leave 40 uA on each drain's few tens of femtofarads. Phase 1 connects
* the drains as holis_buffer does. stage1 and mirror sit near 0.75 V, where
* the NMOS half carries the current and its channel charge dominates, so the
* PMOS half is four times wider to cancel it. With the PMOS at 20, 30 and
* 40 um the chopped average at tt was -8.0 uV, -5.0 uV and -2.3 uV
* (chop_buffer_offset without mismatch). At 10/0.15 um the NMOS drops 25 mV
* at ss_cold, against 111 mV with 5 um halves (chop_buffer_loop).

* CH2, phase 1
xplm_n    pdrain_left  psi1     mirror      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16   $ 40 uA, 25 mV drop at ss_cold
xplm_p    pdrain_left  psi1_bar mirror      vdd  sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35 nf=8  ad=11.6  as=11.6  pd=44.64   ps=44.64   $ four times the NMOS width, charge balance
xprs_n    pdrain_right psi1     stage1      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16   $ equal on both nodes
xprs_p    pdrain_right psi1_bar stage1      vdd  sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35 nf=8  ad=11.6  as=11.6  pd=44.64   ps=44.64

* CH2, phase 2
xpls_n    pdrain_left  psi2     stage1      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16   $ as phase 1
xpls_p    pdrain_left  psi2_bar stage1      vdd  sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35 nf=8  ad=11.6  as=11.6  pd=44.64   ps=44.64
xprm_n    pdrain_right psi2     mirror      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16
xprm_p    pdrain_right psi2_bar mirror      vdd  sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35 nf=8  ad=11.6  as=11.6  pd=44.64   ps=44.64

* CH3, phase 1
xnlm_n    ndrain_left  psi1     mirror      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16   $ as CH2
xnlm_p    ndrain_left  psi1_bar mirror      vdd  sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35 nf=8  ad=11.6  as=11.6  pd=44.64   ps=44.64
xnrs_n    ndrain_right psi1     stage1      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16
xnrs_p    ndrain_right psi1_bar stage1      vdd  sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35 nf=8  ad=11.6  as=11.6  pd=44.64   ps=44.64

* CH3, phase 2
xnls_n    ndrain_left  psi2     stage1      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16   $ as CH2
xnls_p    ndrain_left  psi2_bar stage1      vdd  sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35 nf=8  ad=11.6  as=11.6  pd=44.64   ps=44.64
xnrm_n    ndrain_right psi2     mirror      vss  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.15 nf=2  ad=2.9   as=2.9   pd=11.16   ps=11.16
xnrm_p    ndrain_right psi2_bar mirror      vdd  sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.35 nf=8  ad=11.6  as=11.6  pd=44.64   ps=44.64

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* The driver is an NMOS at the sinks' density and length, so stage1 sits at
* mirror's V_GS when the loop settles, and the overlap of CH2 and CH3 joins
* two nodes at nearly one voltage. stage1 falls and out rises as inp rises,
* as in holis_buffer. The driver is 2 um wider than the sinks' density, so
* that stage1 is centred on mirror over OUT from 0.5 V to 1.25 V: at 28 um
* it sat 2.5 mV to 10.4 mV above mirror (chop_buffer_loop, five corners).

xdrive    out         stage1    vss         vss  sky130_fd_pr__nfet_01v8      w=30    l=1    nf=4  ad=8.7   as=8.7   pd=32.32   ps=32.32   $ 140 uA, sinks' density plus 7 %
xload     out         bias_p    vdd         vdd  sky130_fd_pr__pfet_01v8      w=112   l=1    nf=8  ad=32.48 as=32.48 pd=116.64  ps=116.64  $ 140 uA, fourteen units

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* C_c returns to stage1, which no chopper swaps, through a nulling resistor.
* A longer resistor lifts the margin but gives the closed loop a rise near
* 100 MHz at ss_cold: 8 um with 3.3 pF rose 4.8 dB (chop_buffer_peaking).
* The first terminal (c0) is the capm top plate.

xzero     stage1      zero      vss              sky130_fd_pr__res_high_po    w=1.41  l=5.5                                                 $ 3.9 squares, about 1.3 kOhm
xcomp1    zero        out                        sky130_fd_pr__cap_mim_m3_1   w=21    l=21                                                  $ a quarter of 3.6 pF
xcomp2    zero        out                        sky130_fd_pr__cap_mim_m3_1   w=21    l=21                                                  $ a quarter of 3.6 pF
xcomp3    zero        out                        sky130_fd_pr__cap_mim_m3_1   w=21    l=21                                                  $ a quarter of 3.6 pF
xcomp4    zero        out                        sky130_fd_pr__cap_mim_m3_1   w=21    l=21                                                  $ a quarter of 3.6 pF

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* With en low the driver's gate goes to VSS and out is pulled to VSS. The
* load is off, because the bias tree parks bias_p at VDD.

xnen      en_bar      en        vss         vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29  as=0.29  pd=1.58      ps=1.58      $ minimum logic
xpen      en_bar      en        vdd         vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58  as=0.58  pd=2.58      ps=2.58
xnoffs    stage1      en_bar    vss         vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29  as=0.29  pd=1.58      ps=1.58      $ minimum switch
xnoff     out         en_bar    vss         vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29  as=0.29  pd=1.58      ps=1.58      $ about 2 kOhm into 2 pF

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* Estimates until the block is drawn, scaled from the extracted holis_buffer
* (fold nodes 45 fF to 49 fF, mirror 47 fF, stage1 40 fF, tail 34 fF, inp
* 19 fF). stage1 and mirror each gain the straps of four switches.

cwire_gate_left     gate_left     vss  20f
cwire_gate_right    gate_right    vss  20f
cwire_fold_left     fold_left     vss  50f
cwire_fold_right    fold_right    vss  50f
cwire_tail          tail          vss  35f
cwire_pdrain_left   pdrain_left   vss  15f
cwire_pdrain_right  pdrain_right  vss  15f
cwire_ndrain_left   ndrain_left   vss  15f
cwire_ndrain_right  ndrain_right  vss  15f
cwire_stage1        stage1        vss  60f
cwire_mirror        mirror        vss  60f

.ends holis_chop_buffer
