* ============================================================================
* holis_chop_top_wired.spice    HOLIS-C leaves with estimated top wiring
* ============================================================================

.subckt holis_chop_top_wired vdd vss iin vref ibias range en chop out

* ----------------------------------------------------------------------------
* Blocks, as in circuits/holis_chop_top.spice
* ----------------------------------------------------------------------------
xbias     vdd vss ibias bias_p bias_pc bias_nc bias_n en holis_bias
xclock    vdd vss chop en phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_clock
xcore     vdd vss vref iin core_out bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_core
xfeedback vdd vss range core_out iin sense en holis_feedback
xbuffer   vdd vss sense out out bias_p bias_pc bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_buffer

* ----------------------------------------------------------------------------
* Top-level wiring, estimated until the macro is drawn
* ----------------------------------------------------------------------------
xwiring   vdd vss iin vref ibias range en chop out bias_p bias_pc bias_nc bias_n core_out sense
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_top_wiring

.ends holis_chop_top_wired
