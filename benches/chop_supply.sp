* HOLIS-C supply rejection in each static phase, VDD to OUT in both ranges at 1.5 uA input
* ============================================================================
* chop_supply.sp    VDD to OUT in each static phase, both ranges
* ============================================================================

.include benches/chop_fixture.spice

.param chop_phase = 1
.param range_level = 0
iin     iin         0     dc 1.5u
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}
vchop   chop_drive  0     dc {(chop_phase-1)*vdd}

.control
set num_threads=1

* The AC source sits on VDD alone. The figures are the worst of the two
* phases and ranges, kept in variables because each run is a plot of its own.
set worst_10k = -999
set worst_1m = -999
set worst_peak = -999
foreach phase 1 2
  alterparam chop_phase = $phase
  foreach level 0 1
    alterparam range_level = $level
    reset
    alter vdd acmag=1
    save v(out)
    ac dec 40 100 100meg
    let out_db = vdb(out)
    meas ac out_10k_db  find out_db at=10k
    meas ac out_1m_db   find out_db at=1meg
    meas ac out_peak_db max  out_db from=1k to=100meg
    if out_10k_db > $worst_10k
      set worst_10k = $&out_10k_db
    end
    if out_1m_db > $worst_1m
      set worst_1m = $&out_1m_db
    end
    if out_peak_db > $worst_peak
      set worst_peak = $&out_peak_db
    end
  end
end

let rejection_10k_db = -$worst_10k
let rejection_1m_db = -$worst_1m
let gain_peak_db = $worst_peak
echo "rejection_10k_db = $&rejection_10k_db"
echo "rejection_1m_db = $&rejection_1m_db"
echo "gain_peak_db = $&gain_peak_db"
.endc
.end
