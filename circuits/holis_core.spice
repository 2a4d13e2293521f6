* ============================================================================
* holis_core.spice    two-stage folded-cascode transimpedance core
* ============================================================================

.subckt holis_core vdd vss inp inn out bias_p bias_pc bias_nc bias_n en

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* tail, ten bias_p units for 100 uA
xtail  tail   bias_p  vdd    vdd  sky130_fd_pr__pfet_01v8     w=80  l=1   nf=4 ad=23.2 as=23.2 pd=82.32  ps=82.32

* input pair, 200 um2 per side for offset and flicker noise, short L for g_m
* The pair's well is tied to the tail, so body effect does not take the
* tail's headroom at 1.62 V and -40 C.
xinp   fold_p inp     tail   tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=8 ad=116  as=116  pd=404.64 ps=404.64
xinn   fold_n inn     tail   tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=8 ad=116  as=116  pd=404.64 ps=404.64

* folding sinks, 75 uA each at bias_n density
xsinkp fold_p bias_n  vss    vss  sky130_fd_pr__nfet_01v8     w=30  l=2   nf=2 ad=8.7  as=8.7  pd=31.16  ps=31.16
xsinkn fold_n bias_n  vss    vss  sky130_fd_pr__nfet_01v8     w=30  l=2   nf=2 ad=8.7  as=8.7  pd=31.16  ps=31.16

* folding cascodes, 25 uA each
* L is 0.5 um, a quarter of the bias_nc unit's. C_c returns to fold_p, so
* the cascode's g_m over the capacitance at fold_p is a pole inside the
* output stage's local loop, which closes far above the outer loop. With
* the core extracted and 2 um cascodes, the core output's response rose
* 7 dB to 12 dB with frequency (peaking bench, tt, ss_hot, ff_cold), and
* without the bias_nc decoupling as well OUT oscillated at 70 MHz in the
* 20 kOhm range.
xcasnp x      bias_nc fold_p vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 nf=1 ad=2.9  as=2.9  pd=10.58  ps=10.58
xcasnn mirror bias_nc fold_n vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5 nf=1 ad=2.9  as=2.9  pd=10.58  ps=10.58

* bias_nc decoupling, about 0.9 pF
* The bias tree's diode holds bias_nc only at its own 1/g_m, so without
* this cap the cascode gates follow fold_p at high frequency and fold_p is
* a weaker return for C_c. Without it the extracted core's output rose
* 1.1 dB with frequency at tt (peaking bench), against 0.004 dB with it.
xdec   vss    bias_nc vss    vss  sky130_fd_pr__nfet_01v8     w=40  l=3   nf=4 ad=11.6 as=11.6 pd=42.32  ps=42.32

* ----------------------------------------------------------------------------
* Mirror load
* ----------------------------------------------------------------------------

* The diode side is on inn, so X falls and out rises as inn falls.
* The lower devices are lvt because a standard-Vt diode puts the mirror node
* near 0.35 V at 1.62 V and -40 C, which leaves the NMOS cascode under it in
* triode. W/L of 24 keeps them saturated at the V_SD that bias_pc sets.
xmirn  src_n  mirror  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=24  l=1   nf=2 ad=6.96 as=6.96 pd=25.16  ps=25.16
xmirp  src_p  mirror  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=24  l=1   nf=2 ad=6.96 as=6.96 pd=25.16  ps=25.16

* cascodes, 25 uA each at bias_pc density
xcaspn mirror bias_pc src_n  vdd  sky130_fd_pr__pfet_01v8_lvt w=20  l=1   nf=2 ad=5.8  as=5.8  pd=21.16  ps=21.16
xcaspp x      bias_pc src_p  vdd  sky130_fd_pr__pfet_01v8_lvt w=20  l=1   nf=2 ad=5.8  as=5.8  pd=21.16  ps=21.16

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* The driver is kept narrow so that its V_SG holds X below the mirror
* cascode's saturation limit at 125 C, where the lvt threshold is lowest.
xdrive out    x       vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=40  l=1   nf=2 ad=11.6 as=11.6 pd=41.16  ps=41.16

* output sink, ten bias_n units for 100 uA
* The output stage runs at 100 uA rather than 60 uA. The extra g_m2 and
* slew current keep the low range's phase margin above 50 degrees with fast
* transistors at 125 C and 1.62 V.
xsinko out    bias_n  vss    vss  sky130_fd_pr__nfet_01v8     w=40  l=2   nf=4 ad=11.6 as=11.6 pd=42.32  ps=42.32

* power-down pull-up
* With en low the bias lines are parked and x would float, so the driver
* could lift out and push current into the feedback network.
xpoff  x      en      vdd    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58   ps=1.58

* Compensation
* C_c returns from out to fold_p, the source of the folding cascode whose
* drain is x. The cascode holds fold_p near ground and carries the
* capacitor's current up into x, so the pole splitting stays, but x is no
* longer tied to out and follows VDD through the driver's own gate
* capacitance, and a VDD ripple leaves the driver's V_SG alone. With C_c on
* x through R_z, the sense node followed VDD at -26 dB at 1 MHz (ss_hot,
* 200 kOhm range); from fold_p it follows at -62 dB. The current lands on a
* low-impedance node, so there is no R_z.
* The first terminal of xcc (c0) is the capm top plate, so fold_p is on capm
* and out on the metal-3 bottom plate.
xcc    fold_p out                 sky130_fd_pr__cap_mim_m3_1  w=22  l=22

.ends holis_core
