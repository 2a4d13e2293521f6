* ============================================================================
* holis_top.spice    HOLIS transimpedance amplifier, top-level wiring
* ============================================================================

.subckt holis_top vdd vss iin vref ibias range en out

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias     vdd vss ibias bias_p bias_pc bias_nc bias_n en                holis_bias
xcore     vdd vss vref  iin    core_out bias_p bias_pc bias_nc bias_n en holis_core
xfeedback vdd vss range core_out iin sense en                           holis_feedback
xbuffer   vdd vss sense out    out      bias_p bias_pc bias_nc bias_n en holis_buffer

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* Estimated routing capacitance to substrate until the top level is drawn,
* taken as about 0.1 fF per um of metal 1 or 2 over field.
cwire_iin      iin      vss  5f
cwire_core_out core_out vss  8f
cwire_sense    sense    vss  5f
cwire_out      out      vss  5f
cwire_vref     vref     vss  3f
cwire_en       en       vss  10f
cwire_bias_p   bias_p   vss  10f
cwire_bias_pc  bias_pc  vss  10f
cwire_bias_nc  bias_nc  vss  10f
cwire_bias_n   bias_n   vss  10f

.ends holis_top
