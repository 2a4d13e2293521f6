* HOLIS supply rejection, VDD to OUT in both ranges at 1.5 uA input
* ============================================================================
* supply.sp    VDD to OUT and sense node, both ranges
* ============================================================================

.include benches/fixture.spice

.param range_level = 0
iin     iin         0     dc 1.5u
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}

.control
set wr_vecnames
set wr_singlescale
save v(out) v(iin)

* The AC source sits on VDD alone. IBIAS, VREF, RANGE and EN are bench
* sources of their own and stay quiet.
alter vdd acmag=1

* 200 kOhm range
ac dec 40 100 100meg
let out_db = vdb(out)
let sense_db = vdb(iin)
wrdata supply_high.txt out_db sense_db
meas ac out_10k_high_db   find out_db at=10k
meas ac out_1m_high_db    find out_db at=1meg
meas ac out_peak_high_db  max  out_db from=1k to=100meg
meas ac sense_1m_high_db  find sense_db at=1meg
set high_run = $curplot

* 20 kOhm range
alterparam range_level = 1
reset
alter vdd acmag=1
ac dec 40 100 100meg
let out_db = vdb(out)
let sense_db = vdb(iin)
wrdata supply_low.txt out_db sense_db
meas ac out_10k_low_db    find out_db at=10k
meas ac out_1m_low_db     find out_db at=1meg
meas ac out_peak_low_db   max  out_db from=1k to=100meg
meas ac sense_1m_low_db   find sense_db at=1meg

* worse of the two ranges
let out_10k_high_db = {$high_run}.out_10k_high_db
let out_1m_high_db = {$high_run}.out_1m_high_db
let out_peak_high_db = {$high_run}.out_peak_high_db
let rejection_10k_db = -out_10k_high_db
if out_10k_low_db > out_10k_high_db
  let rejection_10k_db = -out_10k_low_db
end
let rejection_1m_db = -out_1m_high_db
if out_1m_low_db > out_1m_high_db
  let rejection_1m_db = -out_1m_low_db
end
let gain_peak_db = out_peak_high_db
if out_peak_low_db > out_peak_high_db
  let gain_peak_db = out_peak_low_db
end
echo "rejection_10k_db = $&rejection_10k_db"
echo "rejection_1m_db = $&rejection_1m_db"
echo "gain_peak_db = $&gain_peak_db"
.endc
.end
