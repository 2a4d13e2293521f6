* ============================================================================
* holis_top.spice    HOLIS transimpedance amplifier, four leaf blocks
* ============================================================================

.subckt holis_top vdd vss iin vref ibias range en out

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias     vdd vss ibias bias_p bias_pc bias_nc bias_n en                holis_bias
xcore     vdd vss vref  iin    core_out bias_p bias_pc bias_nc bias_n en holis_core
xfeedback vdd vss range core_out iin sense en                           holis_feedback
xbuffer   vdd vss sense out    out      bias_p bias_pc bias_nc bias_n en holis_buffer

.ends holis_top
