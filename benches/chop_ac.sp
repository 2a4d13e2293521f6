* HOLIS-C closed-loop bandwidth into 2 pF in each static phase, both ranges
* ============================================================================
* chop_ac.sp    bandwidth of both ranges in each static phase
* ============================================================================

.include benches/chop_fixture.spice

.param chop_phase = 1
.param range_level = 0
.param input_dc = 1.5u
iin     iin         0     dc {input_dc} ac 1
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}
vchop   chop_drive  0     dc {(chop_phase-1)*vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

foreach phase 1 2
  alterparam chop_phase = $phase

  * 200 kOhm range
  alterparam range_level = 0
  alterparam input_dc = 1.5u
  reset
  save v(out)
  ac dec 40 1k 200meg
  let gain_db = vdb(out)
  wrdata ac_{$phase}_high.txt gain_db

  * 20 kOhm range
  alterparam range_level = 1
  alterparam input_dc = 15u
  reset
  save v(out)
  ac dec 40 1k 200meg
  let gain_db = vdb(out)
  wrdata ac_{$phase}_low.txt gain_db
end
.endc
.end
