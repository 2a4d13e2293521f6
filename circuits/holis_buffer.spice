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
xsrcl     fold_left   bias_p   vdd         vdd  sky130_fd_pr__pfet_01v8      w=32    l=1    nf=4  ad=9.28  as=9.28  pd=34.32   ps=34.32   $ 40 uA, four units
xsrcr     fold_right  bias_p   vdd         vdd  sky130_fd_pr__pfet_01v8      w=32    l=1    nf=4  ad=9.28  as=9.28  pd=34.32   ps=34.32   $ 40 uA, four units

* PMOS cascodes
xcpl      mirror      bias_pc  fold_left   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1    nf=2  ad=4.64  as=4.64  pd=17.16   ps=17.16   $ 20 uA, two units
xcpr      stage1      bias_pc  fold_right  vdd  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1    nf=2  ad=4.64  as=4.64  pd=17.16   ps=17.16   $ 20 uA, two units

* NMOS cascode mirror
xcnl      mirror      bias_nc  sink_left   vss  sky130_fd_pr__nfet_01v8      w=8     l=2    nf=1  ad=2.32  as=2.32  pd=8.58    ps=8.58    $ 20 uA, two units
xcnr      stage1      bias_nc  sink_right  vss  sky130_fd_pr__nfet_01v8      w=8     l=2    nf=1  ad=2.32  as=2.32  pd=8.58    ps=8.58    $ 20 uA, two units
xsnl      sink_left   mirror   vss         vss  sky130_fd_pr__nfet_01v8      w=8     l=2    nf=1  ad=2.32  as=2.32  pd=8.58    ps=8.58    $ 20 uA, two units
xsnr      sink_right  mirror   vss         vss  sky130_fd_pr__nfet_01v8      w=8     l=2    nf=1  ad=2.32  as=2.32  pd=8.58    ps=8.58    $ 20 uA, two units

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

xdrive    out         stage1   vdd         vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=1    nf=4  ad=9.28  as=9.28  pd=34.32   ps=34.32   $ V_SG clears xcpr, V_DSsat clears 1.25 V
xsink     out         bias_n   vss         vss  sky130_fd_pr__nfet_01v8      w=56    l=2    nf=4  ad=16.24 as=16.24 pd=58.32   ps=58.32   $ 140 uA, g_m2 and slew at 0.5 V in

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* The nulling resistor is about twice 1/g_m2, so the zero sits in the left
* half plane near the output pole and adds about 30 degrees of margin.

xzero     stage1      miller   vss              sky130_fd_pr__res_high_po    w=1.41  l=14                                                  $ 3.5 kOhm, zero near g_m2/C_L
xmiller1  miller      out                       sky130_fd_pr__cap_mim_m3_1   w=28    l=28                                                  $ half of 3.2 pF
xmiller2  miller      out                       sky130_fd_pr__cap_mim_m3_1   w=28    l=28                                                  $ half of 3.2 pF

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
