* HOLIS local-loop peaking at the core output and across the buffer
* ============================================================================
* peaking.sp    wide-band response of both ranges, 1 kHz to 500 MHz
* ============================================================================

* Both amplifiers return their compensation capacitor to a cascode source,
* so each has a local loop through C_c, the cascode and its driver that
* closes far above the loops that the loop and buffer_loop benches probe:
* in earlier cuts the core's rang at 70 MHz and the buffer's near 100 MHz. A local loop that rings shows as a rise of the response
* with frequency: at the core output, and in the buffer's own gain from the
* feedback node to OUT. benches/post.py takes the largest rise of each,
* in each range. 100 points a decade resolve a peak of Q up to about 20.
* The sweep stops at 500 MHz. Near 1 GHz the signal at the feedback node is
* 30 dB down, and OUT there carries coupling that does not pass through the
* buffer's input, which the ratio would read as a rise of the buffer's gain.

.include benches/fixture.spice

.param range_level = 0
.param input_dc = 1.5u
iin     iin         0     dc {input_dc} ac 1
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xtop.core_out) v(xtop.sense) v(out)

* 200 kOhm range
ac dec 100 1k 500meg
let core_db = vdb(xtop.core_out)
let buffer_db = vdb(out) - vdb(xtop.sense)
wrdata peaking_high.txt core_db buffer_db

* 20 kOhm range
alterparam range_level = 1
alterparam input_dc = 15u
reset
ac dec 100 1k 500meg
let core_db = vdb(xtop.core_out)
let buffer_db = vdb(out) - vdb(xtop.sense)
wrdata peaking_low.txt core_db buffer_db
.endc
.end
