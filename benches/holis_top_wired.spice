* ============================================================================
* holis_top_wired.spice    HOLIS leaves with the macro's extracted wiring
* ============================================================================

.subckt holis_top_wired vdd vss iin vref ibias range en out

* ----------------------------------------------------------------------------
* Blocks, as in circuits/holis_top.spice
* ----------------------------------------------------------------------------
xbias     vdd vss ibias bias_p bias_pc bias_nc bias_n en                holis_bias
xcore     vdd vss vref  iin    core_out bias_p bias_pc bias_nc bias_n en holis_core
xfeedback vdd vss range core_out iin sense en                           holis_feedback
xbuffer   vdd vss sense out    out      bias_p bias_pc bias_nc bias_n en holis_buffer

* ----------------------------------------------------------------------------
* Top-level wiring
* ----------------------------------------------------------------------------
xwiring   vdd vss iin vref ibias range en out bias_p bias_pc bias_nc bias_n core_out sense holis_top_wiring

.ends holis_top_wired
