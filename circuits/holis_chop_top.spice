* ============================================================================
* holis_chop_top.spice    HOLIS-C chopped transimpedance amplifier
* ============================================================================

.subckt holis_chop_top vdd vss iin vref ibias range en chop out

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias     vdd vss ibias bias_p bias_pc bias_nc bias_n en holis_bias
xclock    vdd vss chop en phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_clock
xcore     vdd vss vref iin core_out bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_core
xfeedback vdd vss range core_out iin sense en holis_feedback
xbuffer   vdd vss sense out out bias_p bias_pc bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_buffer

.ends holis_chop_top
