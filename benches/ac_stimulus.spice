* ============================================================================
* ac_stimulus.spice    half-scale bias and AC input in both ranges
* ============================================================================

.param range_level = 0
.param input_dc = 1.5u
iin     iin         0     dc {input_dc} ac 1
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}

.control
set wr_vecnames
set wr_singlescale
save v(out)

* 200 kOhm range
ac dec 40 1k 200meg
let gain_db = vdb(out)
wrdata ac_high.txt gain_db

* 20 kOhm range
alterparam range_level = 1
alterparam input_dc = 15u
reset
ac dec 40 1k 200meg
let gain_db = vdb(out)
wrdata ac_low.txt gain_db
.endc
