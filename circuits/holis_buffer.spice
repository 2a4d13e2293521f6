* ============================================================================
* holis_buffer.spice    unity-gain output buffer with native input pair
* ============================================================================

.subckt holis_buffer vdd vss inp inn out bias_p bias_pc bias_nc bias_n en

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* Each side is two instances, because the native models end at W = 101 um.
* At 1.25 V input and 1.62 V the pair keeps only about 0.1 V of V_DS when hot.

xtail     tail        bias_n   vss         vss  sky130_fd_pr__nfet_01v8      w=16    l=2    nf=2  ad=4.64  as=4.64  pd=17.16   ps=17.16   $ 40 uA, four units
xinn1     fold_left   inn      tail        vss  sky130_fd_pr__nfet_03v3_nvt  w=100   l=0.9  nf=4  ad=29    as=29    pd=102.32  ps=102.32  $ 90 um2, flicker
xinn2     fold_left   inn      tail        vss  sky130_fd_pr__nfet_03v3_nvt  w=100   l=0.9  nf=4  ad=29    as=29    pd=102.32  ps=102.32  $ 90 um2, flicker
xinp1     fold_right  inp      tail        vss  sky130_fd_pr__nfet_03v3_nvt  w=100   l=0.9  nf=4  ad=29    as=29    pd=102.32  ps=102.32  $ 90 um2, flicker
xinp2     fold_right  inp      tail        vss  sky130_fd_pr__nfet_03v3_nvt  w=100   l=0.9  nf=4  ad=29    as=29    pd=102.32  ps=102.32  $ 90 um2, flicker

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------

* folding sources
* Six units, so each cascode branch carries 40 uA, twice the pair's share.
xsrcl     fold_left   bias_p   vdd         vdd  sky130_fd_pr__pfet_01v8      w=48    l=1    nf=4  ad=13.92 as=13.92 pd=50.32   ps=50.32   $ 60 uA, six units
xsrcr     fold_right  bias_p   vdd         vdd  sky130_fd_pr__pfet_01v8      w=48    l=1    nf=4  ad=13.92 as=13.92 pd=50.32   ps=50.32   $ 60 uA, six units

* PMOS cascodes
* L is 3 um so that g_m r_o of the cascode lifts the upper half of stage1's
* impedance. With 1 um cascodes the first stage gained 58 dB at ss_hot, and
* that gain is the rejection of VDD at 10 kHz, because the driver needs
* stage1 to follow VDD.
xcpl      mirror      bias_pc  fold_left   vdd  sky130_fd_pr__pfet_01v8_lvt  w=96    l=3    nf=6  ad=27.84 as=27.84 pd=99.48   ps=99.48   $ 40 uA, four units
xcpr      stage1      bias_pc  fold_right  vdd  sky130_fd_pr__pfet_01v8_lvt  w=96    l=3    nf=6  ad=27.84 as=27.84 pd=99.48   ps=99.48   $ 40 uA, four units

* NMOS cascode mirror
* The cascodes are wide and short, so their g_m keeps sink_right, where the
* compensation current returns, a low-impedance node, and their V_GS leaves
* the mirror below them in saturation at 40 uA.
xcnl      mirror      bias_nc  sink_left   vss  sky130_fd_pr__nfet_01v8      w=48    l=1    nf=4  ad=13.92 as=13.92 pd=50.32   ps=50.32   $ g_m for the compensation node
xcnr      stage1      bias_nc  sink_right  vss  sky130_fd_pr__nfet_01v8      w=48    l=1    nf=4  ad=13.92 as=13.92 pd=50.32   ps=50.32   $ g_m for the compensation node
xsnl      sink_left   mirror   vss         vss  sky130_fd_pr__nfet_01v8      w=16    l=2    nf=1  ad=4.64  as=4.64  pd=16.58   ps=16.58   $ 40 uA, four units
xsnr      sink_right  mirror   vss         vss  sky130_fd_pr__nfet_01v8      w=16    l=2    nf=1  ad=4.64  as=4.64  pd=16.58   ps=16.58   $ 40 uA, four units

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

xdrive    out         stage1   vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=1    nf=4  ad=9.28  as=9.28  pd=34.32   ps=34.32   $ V_SG clears xcpr, V_DSsat clears 1.25 V
xsink     out         bias_n   vss         vss  sky130_fd_pr__nfet_01v8      w=56    l=2    nf=4  ad=16.24 as=16.24 pd=58.32   ps=58.32   $ 140 uA, g_m2 and slew at 0.5 V in

* ----------------------------------------------------------------------------
* Compensation
* C_c returns from out to sink_right, the source of the NMOS cascode whose
* drain is stage1. The cascode refers that node to ground and passes the
* compensation current up into stage1, so the pole splitting of a Miller
* capacitor stays, but stage1 is no longer tied to out at high frequency
* and is left to follow VDD through the driver's gate capacitance. A VDD
* step then leaves the driver's V_SG alone. With a Miller capacitor and
* nulling resistor on stage1, VDD reached out at +2 dB to +6 dB above
* 10 MHz (supply bench). The feedforward current lands on a low-impedance
* node, so there is no nulling resistor. Three squares give 4.8 pF. Two,
* with a 35 kOhm damping branch, left the buffer 35 deg at ff_cold.
* The first terminal (c0) is the capm top plate, so sink_right is on capm
* and out on the metal-3 bottom plate.

xcomp1    sink_right  out                       sky130_fd_pr__cap_mim_m3_1   w=28    l=28                                                  $ a third of 4.8 pF
xcomp2    sink_right  out                       sky130_fd_pr__cap_mim_m3_1   w=28    l=28                                                  $ a third of 4.8 pF
xcomp3    sink_right  out                       sky130_fd_pr__cap_mim_m3_1   w=28    l=28                                                  $ a third of 4.8 pF

* Damping of the local loop
* C_c, the cascode and the driver make a local loop around stage1 whose
* gain falls as two integrators above g_m/C_c of the cascode. Without this
* branch the buffer's gain rose 8.7 dB with frequency at tt, 11.9 dB at
* ss_cold and 7.7 dB at ff_cold (peaking bench), a resonance near 100 MHz.
* Above about 22 MHz the branch puts 7.2 kOhm across stage1, so the local
* loop falls as one integrator where it crosses unity. It returns to VDD,
* so stage1 keeps following VDD. The resistor trades the two loops: with
* a third more resistance the gain still rose 0.88 dB at ss_cold, and with
* a sixth less the buffer kept 58 deg at ff_cold against 59 deg here.

xdampr    stage1      damp     vss              sky130_fd_pr__res_high_po    w=1.41  l=30                                                  $ 7.2 kOhm at tt
xdampc    damp        vdd                       sky130_fd_pr__cap_mim_m3_1   w=22    l=22                                                  $ 1 pF, corner near 22 MHz

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* With en low the driver's gate goes to VDD and out is pulled to VSS, so a
* sampled out reads near 0 V, far below any enabled reading.

xnen      en_bar      en       vss         vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29  as=0.29  pd=1.58      ps=1.58      $ minimum logic
xpen      en_bar      en       vdd         vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 nf=1  ad=0.58  as=0.58  pd=2.58      ps=2.58
xpoff     stage1      en       vdd         vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29  as=0.29  pd=1.58      ps=1.58      $ minimum switch
xnoff     out         en_bar   vss         vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 nf=1  ad=0.29  as=0.29  pd=1.58      ps=1.58      $ about 2 kOhm into 2 pF

.ends holis_buffer
