* ============================================================================
* holis_feedback.spice    switched two-range feedback network
* ============================================================================

.subckt holis_feedback vdd vss range core_out iin sense en

* ----------------------------------------------------------------------------
* Feedback resistors
* ----------------------------------------------------------------------------
* Both resistors are built from one 20.0 kOhm unit, 0.69 um wide, so R_high is
* exactly ten units. The unit length counts the contact head of every piece.
* 0.69 um is the narrowest standard width outside the kit's narrow-width
* correction, and it keeps each unit short and the poly capacitance low.

* R_low
xrl     fl         iin        vss sky130_fd_pr__res_high_po w=0.69 l=41.35   $ 20.0 kOhm unit

* R_high
xrh1    fh         high_tap1  vss sky130_fd_pr__res_high_po w=0.69 l=41.35   $ ten units, 200.0 kOhm
xrh2    high_tap1  high_tap2  vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xrh3    high_tap2  high_tap3  vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xrh4    high_tap3  high_tap4  vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xrh5    high_tap4  high_tap5  vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xrh6    high_tap5  high_tap6  vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xrh7    high_tap6  high_tap7  vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xrh8    high_tap7  high_tap8  vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xrh9    high_tap8  high_tap9  vss sky130_fd_pr__res_high_po w=0.69 l=41.35
xrh10   high_tap9  iin        vss sky130_fd_pr__res_high_po w=0.69 l=41.35

* ----------------------------------------------------------------------------
* Feedback capacitors
* ----------------------------------------------------------------------------
* The first terminal (c0) is the capm top plate, here on the driven far node,
* and the second is the metal-3 bottom plate, here on iin. The bottom plate's
* substrate capacitance therefore sits on the summing node with the 3 pF of
* the sense line.

xch     fh         iin            sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10  $ 0.30 pF, tau_F 60 ns
xcl     fl         iin            sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06  $ 0.90 pF, tau_F 18 ns

* ----------------------------------------------------------------------------
* Range switches
* ----------------------------------------------------------------------------
* No junction of any switch touches iin. Widths hold the force switches under
* 9 kOhm and 1 kOhm between 0.5 V and 1.25 V at ss, -40 C and 1.62 V, where
* both halves are weakest near 0.9 V.

* force, high range
xnfh    core_out   high_gate_n  fh       vss sky130_fd_pr__nfet_01v8_lvt w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=3.58  ps=3.58   $ 3 uA, 4.9 kOhm worst
xpfh    core_out   high_gate_p  fh       vdd sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35 nf=2 ad=1.74 as=1.74 pd=7.16  ps=7.16   $ twice the NMOS width

* force, low range
xnfl    core_out   low_gate_n   fl       vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8  as=5.8  pd=22.32 ps=22.32  $ 30 uA, 0.64 kOhm worst
xpfl    core_out   low_gate_p   fl       vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=44.64 ps=44.64  $ twice the NMOS width

* sense, high range
xnsh    sense      high_gate_n  fh       vss sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58   $ gate current only, 7.7 kOhm worst
xpsh    sense      high_gate_p  fh       vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 nf=1 ad=1.16 as=1.16 pd=4.58  ps=4.58

* sense, low range
xnsl    sense      low_gate_n   fl       vss sky130_fd_pr__nfet_01v8_lvt w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58  ps=2.58   $ same as the high-range sense switch
xpsl    sense      low_gate_p   fl       vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 nf=1 ad=1.16 as=1.16 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Range decoder
* ----------------------------------------------------------------------------
* Make-before-break comes from one RC delay of about 4 ns and two gates.
* The high branch is on while either copy of range is low (NAND) and the low
* branch while either is high (NOR), so the new branch closes at once and the
* old one opens only after the delayed copy has followed.

* enable complement
xnen    en_bar          en              vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ minimum logic
xpen    en_bar          en              vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* input buffer
xnin1   range_bar       range           vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ minimum logic
xpin1   range_bar       range           vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xnin2   range_buffered  range_bar       vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpin2   range_buffered  range_bar       vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* delay
xrd     range_buffered  range_slow      vss sky130_fd_pr__res_high_po w=0.35 l=50                                          $ 51 kOhm, narrowest width
xcd     range_slow      vss                 sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                             $ 0.10 pF, RC 5.2 ns
xndl1   range_slow_bar  range_slow      vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpdl1   range_slow_bar  range_slow      vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xndl2   range_delayed   range_slow_bar  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpdl2   range_delayed   range_slow_bar  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* high select, NAND
xnhs1   high_select     range_buffered  nand_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ two in series
xnhs2   nand_mid        range_delayed   vss      vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xphs1   high_select     range_buffered  vdd      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xphs2   high_select     range_delayed   vdd      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* low select, NOR
xnls1   low_select_bar  range_buffered  vss      vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xnls2   low_select_bar  range_delayed   vss      vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpls1   nor_mid         range_buffered  vdd      vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58  $ two in series
xpls2   low_select_bar  range_delayed   nor_mid  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* high gate drivers
* The first stage is a NAND with en, so power-down opens both halves.
xnhp1   high_gate_p     high_select     high_en_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ 40 fF of gates, two in series
xnhp2   high_en_mid     en              vss      vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xphp1   high_gate_p     high_select     vdd      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xphp2   high_gate_p     en              vdd      vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xnhn    high_gate_n     high_gate_p     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xphn    high_gate_n     high_gate_p     vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* low gate drivers
* The first stage is a NOR with en_bar, so power-down opens both halves.
xnln1   low_gate_n      low_select_bar  vss      vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ 50 fF of gates
xnln2   low_gate_n      en_bar          vss      vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpln1   low_en_mid      en_bar          vdd      vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58  $ two in series
xpln2   low_gate_n      low_select_bar  low_en_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xnlp    low_gate_p      low_gate_n      vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ 160 fF of wide PMOS gates
xplp    low_gate_p      low_gate_n      vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

.ends holis_feedback
