===================
HOLIS design review
===================

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each finding below was
shown with a failing case worked by hand. The plan was then changed as the
fix column says, and the last column names the bench and figure that shows
the fault closed in this project.

A second review read the plan's core layout section once the first cut met
every row on the schematic. It gave DR-7 to DR-10, which rest on short trial
runs on scratch copies as well as on reading.

A third review read the plan's power-down and supply-rejection section and
the signed-off design, with short schematic runs on scratch copies. It gave
DR-11 to DR-15. DR-13 and DR-14 concern the drawing of the feedback
network, buffer and bias tree, and their tests ran once those blocks were
drawn.

A fourth review read the plan's sections on the top assembly and the
chopped variant (HOLIS architecture, sections 13 and 14) with the built
circuits, with figures estimated by hand. It gave DR-16 to DR-20. DR-17
and DR-20 concern the macro, and DR-16, DR-18 and DR-19 the chopped
variant, whose rows run in signoff/holis_chop.toml on its schematics.

1. Findings
===========

The findings, their severity, fix and covering test are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test
   * - DR-1
     - Low range at tt swept to 30 uA. A single-stage folded cascode must
       deliver the input current from its output, so its input moves by
       I/g_m1 and the gain falls to about 18.9 kOhm.
     - Breaks transimpedance_low
     - Core gains a pfet_01v8_lvt common-source output stage with Miller
       compensation, so the input error becomes I/(g_m1 A_2).
     - transfer: gain_low_kohm, iin_error_high_mv, iin_error_low_mv at
       every corner
   * - DR-2
     - Low range at ss_hot. The pole budget gave the sense node 1/g_m1
       wrongly and reused tt figures at ss_hot, so the first-order
       bandwidth came out at 4.5 MHz against 5 MHz.
     - Risk to bandwidth_low
     - Budget re-derived for the two-stage core at every corner and at
       the slow, 125 C, low-passive crossing.
     - ac: bw_high_mhz, bw_low_mhz at every corner
   * - DR-3
     - Slow transistors, 1.62 V, 125 C, low resistors and capacitors,
       high range. A 60/1 um pair gives g_m1 near 0.44 mS there and Q of
       0.93, so a half-scale step overshoots by 13 %.
     - Breaks overshoot_high at a required crossing
     - Pair of about 200 um2 per side at high W/L, compensation sized for
       Q of 0.71 or less at that crossing.
     - core_open: gm1_ms at tt and ss_hot; step and loop at the crossing
       ss_hot_low_passives by make crossings (HOLIS crossing corners)
   * - DR-4
     - Offset rows at tt, 30 fixed-seed samples. The kit's matching
       constant for pfet_01v8_lvt gives 1.99 mV for a 60/1 um pair, and
       the total reaches 10 mV at 3 sigma.
     - Breaks offset_high and offset_low
     - Pair of 200 um2 per side, pfet_01v8 loads where headroom allows,
       budget of 6.8 mV at 3 sigma.
     - offset: high_mv, low_mv with 30 samples
   * - DR-5
     - Zero input at ss_hot (CO at 0.5 V) and full scale at ss_hot (CO at
       1.24 V). Cascodes on both sides of the core output left the sink or
       the PMOS load in triode at one end.
     - Breaks linearity and offset at ss_hot
     - Common-source output stage reaching within 0.2 V of either rail,
       folding sinks at V_DSsat of 0.2 V or less.
     - transfer: inl_high_pct, inl_low_pct swept to 1.1 times full scale
       at every corner. The same bench prints the headroom of the net
       core_out to VSS and to VDD at both ends of each range's sweep
       (core_out_vss and core_out_vdd figures). core_open prints V_DS minus
       V_DSsat of the output devices xdrive and xsinko at 0.49 V and 1.25 V
       (drive_margin and sink_margin figures) when run with --schematic.
   * - DR-6
     - ss_cold, 1.62 V, OUT near 0.93 V. Both halves of an lvt
       transmission gate are weak there, so the force switch put a pole of
       7 MHz to 14 MHz inside the loop at an input no bench visited.
     - Risk to loop_margin_high and overshoot_high
     - Force switch under 9 kOhm (high range) and 1 kOhm (low range) from
       0.5 V to 1.25 V at ss_cold and 1.62 V. The loop bench runs at two
       thirds of full scale.
     - feedback_switch: force_high_max_kohm, force_low_max_kohm at
       ss_cold; loop: phase_margin_high_deg, phase_margin_low_deg
   * - DR-7
     - The transfer bench read V_DS and V_DSsat of the core's xdrive and
       xsinko by device name. Extraction renumbers devices, so those
       vectors do not exist, a let fails and the run is void at every
       corner.
     - Breaks transimpedance_high, transimpedance_low, linearity_high and
       linearity_low once the core is drawn
     - No bench of the whole circuit reads a device of a drawn block by
       name. The transfer bench reads the core's headroom from the net
       core_out, and the output devices' margins of core and buffer stay
       in core_open and buffer_headroom, run with --schematic by
       ``make headroom``.
     - transfer at every corner on the extracted core. core_open on a copy
       with xdrive and xsinko renamed still gives all its other figures.
   * - DR-8
     - core_open instantiated holis_bias without including it. A
       configuration that lists only holis_core stops on an unknown
       subcircuit, and its row reads not measured at every corner.
     - Blocks sign-off of the core's own configuration
     - Every bench that a block's own configuration runs includes the
       blocks it instantiates, so core_open and buffer_loop include the
       bias tree.
     - The core's and the buffer's own configurations run in full, their
       rows met at every corner
   * - DR-9
     - Magic extracts n-well to substrate at about 120 aF per um2. The
       pair's well with its ring covers 1,100 um2 to 1,300 um2, so tail
       gains 100 fF to 160 fF against a budget of 25 fF.
     - The plan's own budget fails. No row is at risk, since the tail pole
       sits near 1.3 GHz.
     - Tail is budgeted at 0.2 pF of well capacitance, and the pair's
       n-well stays on tail for headroom at ss_cold.
     - make layout-caps on the drawn core: the pair's n-well, on tail,
       adds 143 fF from tail to VSS, and tail carries 252 fF in all
       (HOLIS layout, section 2.4)
   * - DR-10
     - Magic extracts cap_mim_m3_1 with the capm top plate as its first
       terminal, and LVS does not swap the plates. The feedback block's
       comment called that terminal the bottom plate, so a core drawn by it
       would put zero on metal 3 and out on capm and fail LVS.
     - Risk to LVS of the first drawn core
     - The first terminal (c0) is stated as the capm top plate. The Miller
       capacitor's zero net takes capm and out takes metal 3, and the
       feedback comment now says that iin is on the bottom plate.
     - LVS of the drawn core, with the capacitor's inner net (now fold_p)
       on capm and out on metal 3, and of the drawn feedback network, with
       fh and fl on capm and iin on metal 3
   * - DR-11
     - EN low at tt and ss_cold. With the reference diode kept on IBIAS and
       bias_p pulled to VDD, the bias_p sink xnsp still copies the 10 uA
       reference from VDD, so 10.5 uA flows in power-down.
     - Breaks standby_current and standby_leakage
     - xnsp's gate is switched from ibias to VSS in power-down, with no
       device added in series in its branch.
     - standby: supply_ua in rows standby_current (1.6 nA at tt on the
       schematic) and standby_leakage. The planted fault standby_sink
       leaves the gate on ibias and reads 10.3 uA at tt.
   * - DR-12
     - AC on VDD, 1.5 uA drawn, ss_hot. The buffer's stage1 is held by
       its ground-referenced NMOS mirror, so the rejection at 10 kHz
       equals the first stage's gain, 58 dB, flat from 100 Hz, and no
       change of compensation moves it.
     - Breaks supply_rejection_10k at ss_hot
     - The buffer's folded cascode has 3 um PMOS cascodes and 40 uA in
       each cascode branch, which lifts the first stage's gain. C_c
       returns to the source of the NMOS cascode under stage1, and a
       7.2 kOhm and 1 pF branch from stage1 to VDD damps the local loop
       that this makes. buffer_margin and offset were run again at the
       five corners.
     - supply: rejection_10k_db in row supply_rejection_10k at every
       corner; buffer_loop and offset rows; peaking: buffer_rise_db in
       row buffer_peaking
   * - DR-13
     - range_decoder and c_low patched circuits/holis_feedback.spice
       alone. Once the feedback network is drawn, every bench simulates
       the unpatched GDS, so both faults pass unseen.
     - Both fault entries fail, and the fault that moves the model is lost
     - A circuit fault in a drawn block patches the circuit file and the
       layout script together, with build = "make gds", so LVS still
       matches and the row must catch it. standby_sink, in the drawn bias
       tree, does the same.
     - The faults check of signoff/holis.toml with all four blocks drawn:
       range_decoder caught by transimpedance_high, c_low by
       bandwidth_low, standby_sink by standby_current
   * - DR-14
     - The parasitic limits counted the coupling between a MIM
       capacitor's own plates at its edge, 0.48 fF per um of perimeter in
       the core, which no layout can bring under the limits on OUT and IIN.
     - Limits that no layout meets, and C_F and the Miller capacitance
       above their budget
     - The limits count wiring only. The edge coupling is counted in C_F
       and the Miller capacitance, which the model bench fits from the
       extracted blocks.
     - ``make layout-caps`` for every drawn block, recorded in HOLIS
       layout, sections 2.4 to 5.2; ac and loop rows with the blocks
       drawn
   * - DR-15
     - EN low with 3 uA drawn by an ideal source. IIN is pulled to about
       -0.5 V through the core's output sink and the NMOS halves of the
       force switches, a state that no sense-FET replica reaches.
     - No row breaks, but the bench shows an unphysical state
     - Benches that power HOLIS down draw IIN through an NMOS replica
       mirror (benches/replica.spice), which stops near VSS.
     - standby: iin_standby_v and rows standby_out and wakeup;
       enable_toggle (outside CI) at full scale in both ranges
   * - DR-16
     - Chopped variant, CH2 between the folding nodes and the NMOS
       cascodes' sources. The cascodes' threshold mismatch returns to the
       same cascode in both phases, 105 uV to 210 uV at the input at
       3 sigma.
     - Breaks the chopped offset limit of 0.1 mV alone
     - CH2 and CH3 swap the cascode drains, so every device of a branch
       is inside a chopper, and compensation returns to a node that no
       chopper swaps.
     - chop_offset: high_uv and low_uv at every corner (signoff/holis_chop.toml,
       rows chop_offset_high and chop_offset_low); the offset breakdown of
       HOLIS (offset_breakdown, make offset-breakdown), where the core's
       folding cascodes give 110 uV to 184 uV at 1 sigma
   * - DR-17
     - One file of capacitors on plain net names cannot serve both the
       benches that reach the nets inside holis_top and loop.sp, which
       wires the leaves itself, and it loses the coupling between nets.
     - Loop rows judged on estimates, or unmeasured
     - The extracted wiring is a generated subcircuit, holis_top_wiring,
       with one port per top-level net. The benches use a bench-side top,
       holis_top_wired, and loop.sp and buffer_loop.sp instantiate the
       subcircuit on their own nets.
     - Every bench of signoff/holis.toml with benches/holis_top_wiring.spice;
       tests/test_views.py (leaf instance lines); rebuilt in
       signoff/holis_top.toml; tests/test_top_wiring.py
   * - DR-18
     - Chopped variant with a break in CH2 and CH3. Each cascode drain
       slews toward a rail and adds charge of one sign at every edge,
       about 31 uV to 53 uV at the input.
     - Uses most of the 0.1 mV budget, and the planned clock fault could
       not be caught
     - CH2 and CH3 are make-before-break with 1 ns to 3 ns of overlap, and
       CH1 stays break-before-make.
     - chop_clock: gap_min_ns, overlap_min_ns and overlap_max_ns at every
       corner (rows chop_clock_gap, chop_clock_overlap_min and
       chop_clock_overlap_max); chop_offset at every corner; the clock
       fault clock_enable, caught by chop_offset_typical
   * - DR-19
     - Chopped variant at 200 kHz. CH1's charge of one sign at both edges
       is an input current, 80 uV at OUT per femtocoulomb, 160 uV to
       240 uV for a few femtocoulombs.
     - Breaks the chopped offset at every corner
     - CHOP runs from 20 kHz to 100 kHz, and CH1's net charge per edge is
       held to 0.75 fC by complementary gates and half-size dummies.
     - chop_charge: charge_fc at every corner (row chop_charge), and
       chop_offset at 100 kHz at every corner. The complementary gates
       alone held the charge, so CH1 has no dummies.
   * - DR-20
     - The core's inn port on its left edge and the feedback network's
       iin on its right edge. Placed side by side unturned, IIN runs about
       190 um round both blocks' capacitors, about 30 fF over the leaves'
       metal against 20 fF.
     - Misses the IIN wiring limit and costs bandwidth and noise gain
     - The network is mirrored so that iin faces the core, IIN runs
       69.7 um on metal 4 over the core, between its pair ring and its
       top band, and RANGE and EN enter along the bottom edge.
     - ``make layout-caps`` on the macro, IIN 5.84 fF (HOLIS layout,
       section 6.2); macro_bandwidth_low at every corner in
       signoff/holis_top.toml
   * - S-1
     - Range settling was first estimated at 0.3 us; reworked figures are
       0.37 us at tt and up to 0.65 us at ss_hot.
     - None, inside 2 us
     - Estimate corrected.
     - range: settle_us at every corner
   * - S-2
     - An input beyond full scale drives IIN far below ground, since IIN
       has no junction.
     - Not covered by a row
     - None in this design. Over-range recovery is left to later work.
     - Not run
   * - S-3
     - The native nfet_03v3_nvt models stop at L of 0.908 um and W of
       101 um.
     - Sizing constraint
     - Buffer pair area built from fingers.
     - buffer_loop runs on the kit models
   * - S-4
     - Checked and found sound: feedback polarity, resistor corner values,
       power, native input span, off-switch leakage, floating-branch noise
       and power-up.
     - None
     - None needed.
     - transfer, power, noise
