* HOLIS-C chopped core in the HOLIS loop, static phases: x against mirror and output peaking
* ============================================================================
* chop_core_static.sp    x - mirror at zero input, core output response to IIN
* ============================================================================

.include circuits/holis_buffer.spice
.include benches/holis_top_wiring.spice

* ----------------------------------------------------------------------------
* HOLIS loop with the chopped core
* ----------------------------------------------------------------------------

xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en                holis_bias
xcore     vdd 0 vref  iin    core_out bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar     holis_chop_core
xfeedback vdd 0 range core_out iin sense en                           holis_feedback
xbuffer   vdd 0 sense out    out      bias_p bias_pc bias_nc bias_n en holis_buffer
xwiring   vdd 0 iin vref ibias range en out bias_p bias_pc bias_nc bias_n core_out sense holis_top_wiring

* ----------------------------------------------------------------------------
* Static phase
* ----------------------------------------------------------------------------

.param phase = 1
vphi1   phi1     0  dc {vdd*(2-phase)}
vphi1b  phi1_bar 0  dc {vdd*(phase-1)}
vphi2   phi2     0  dc {vdd*(phase-1)}
vphi2b  phi2_bar 0  dc {vdd*(2-phase)}
vpsi1   psi1     0  dc {vdd*(2-phase)}
vpsi1b  psi1_bar 0  dc {vdd*(phase-1)}
vpsi2   psi2     0  dc {vdd*(phase-1)}
vpsi2b  psi2_bar 0  dc {vdd*(2-phase)}

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------

.param range_level = 0
.param input_dc = 0
vdd     vdd         0      {vdd}
vref    vref        0      {vref}
ibias   vdd         ibias  10u
iin     iin         0      dc {input_dc} ac 1
csense  iin         0      3p
rsource iin         vref   10meg
rrange  range_drive range  1k
ren     en_drive    en     1k
vrange  range_drive 0      dc {range_level*vdd}
ven     en_drive    0      dc {vdd}
cout    out         0      2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

foreach phase 1 2
  alterparam phase = $phase

* x against mirror at zero input
  alterparam range_level = 0
  alterparam input_dc = 0
  reset
  op
  let x_mirror_mv = 1000*(v(xcore.x) - v(xcore.mirror))
  echo "x_minus_mirror_phase{$phase}_mv = $&x_mirror_mv"

* Response at the core output, 1 kHz to 500 MHz, half scale in each range
  foreach name high low
    strcmp low_range $name low
    if $low_range = 0
      alterparam range_level = 1
      alterparam input_dc = 15u
    else
      alterparam range_level = 0
      alterparam input_dc = 1.5u
    end
    reset
    ac dec 100 1k 500meg
    let core_db = vdb(core_out)
    wrdata peaking_{$phase}_{$name}.txt core_db
  end
end
.endc
.end
