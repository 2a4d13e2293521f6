* HOLIS-C chopped buffer, VDD to OUT in unity gain in each static phase
* ============================================================================
* chop_buffer_supply.sp    supply rejection of the buffer and its bias tree
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

.include circuits/holis_bias.spice
.include benches/holis_top_wiring.spice

* The AC source sits on VDD alone, which feeds the bias tree and the buffer.
vdd       vdd         0        {vdd} ac 1
ibias     vdd         ibias    10u
ven       en_drive    0        dc {vdd}
ren       en_drive    en       1k
xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias

* ----------------------------------------------------------------------------
* Static phase
* ----------------------------------------------------------------------------

.param phase_one = 1
vphi1     phi1        0        dc {phase_one*vdd}
vphi1b    phi1_bar    0        dc {(1-phase_one)*vdd}
vphi2     phi2        0        dc {(1-phase_one)*vdd}
vphi2b    phi2_bar    0        dc {phase_one*vdd}
vpsi1     psi1        0        dc {phase_one*vdd}
vpsi1b    psi1_bar    0        dc {(1-phase_one)*vdd}
vpsi2     psi2        0        dc {(1-phase_one)*vdd}
vpsi2b    psi2_bar    0        dc {phase_one*vdd}

* ----------------------------------------------------------------------------
* Buffer in unity gain
* ----------------------------------------------------------------------------

vin       sense_drive 0        dc 0.8
rgate     sense_drive inp      5k

xbuffer   vdd 0 inp out out bias_p bias_pc bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_buffer

csample   out         0        2p
xwiring   vdd 0 0 0 ibias 0 en out bias_p bias_pc bias_nc bias_n 0 inp holis_top_wiring

* ----------------------------------------------------------------------------
* Rejection in each phase
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(out)

foreach phase_one 1 0
  alterparam phase_one = $phase_one
  if $phase_one = 1
    set phase = 1
  else
    set phase = 2
  end
  reset
  ac dec 40 100 100meg
  let out_db = vdb(out)
  meas ac out_10k_db  find out_db at=10k
  meas ac out_1m_db   find out_db at=1meg
  meas ac out_peak_db max  out_db from=1k to=100meg
  let rejection_10k_db = -out_10k_db
  let rejection_1m_db = -out_1m_db
  echo "rejection_10k_{$phase}_db = $&rejection_10k_db"
  echo "rejection_1m_{$phase}_db = $&rejection_1m_db"
  echo "gain_peak_{$phase}_db = $&out_peak_db"
  destroy all
end
.endc
.end
