* HOLIS model fit, closed loop of the model or the transistors
* ============================================================================
* loop.sp    closed-loop bandwidth, input noise and swing ends
* ============================================================================

.param range_level = 0
.param input_dc = 1.5u

.include benches/supplies.spice
vrange  range_drive 0      dc {range_level*vdd}
ven     en_drive    0      dc {vdd}

* The source resistance is noiseless, so the noise is the amplifier's own
iin     iin         0      dc {input_dc} ac 1
csense  iin         0      3p
rsource iin         vref   10meg noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out)

* 200 kOhm range
ac dec 40 1k 200meg
let gain_db = vdb(out)
wrdata loop_ac_high.txt gain_db

* swing ends, from -1 to 3 times full scale
dc iin -3u 9u 0.1u
wrdata loop_swing.txt v(out)

* input noise at zero input
alterparam input_dc = 0
reset
noise v(out) iin dec 40 1k 1meg
setplot noise2
print inoise_total > loop_noise.txt

* 20 kOhm range
alterparam range_level = 1
alterparam input_dc = 15u
reset
ac dec 40 1k 200meg
let gain_db = vdb(out)
wrdata loop_ac_low.txt gain_db
quit
.endc
.end
