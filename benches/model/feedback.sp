* HOLIS model fit, feedback network in one range
* ============================================================================
* feedback.sp    feedback network admittances with CO, IIN and SENSE driven
* ============================================================================

.param range_level = 0

vdd    vdd    0      {vdd}
vrange range  0      {range_level*vdd}

* CO at half scale, IIN held at vref, SENSE open but for a probe
vco    co     0      dc {vref+0.3} ac 1
viin   iin    0      dc {vref}     ac 0
isense 0      sense  dc 0          ac 0
ven    en_drive 0     {vdd}
ren    en_drive en    1k
xfeedback vdd 0 range co iin sense en holis_feedback

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

ac dec 20 100 100meg
wrdata feedback_co.txt i(vco) i(viin) v(xfeedback.fh) v(xfeedback.fl)
alter vco acmag = 0
alter viin acmag = 1
ac dec 20 100 100meg
wrdata feedback_iin.txt i(vco) i(viin) v(xfeedback.fh) v(xfeedback.fl)
alter viin acmag = 0
alter isense acmag = 1
ac dec 20 100 100meg
wrdata feedback_sense.txt v(sense) v(xfeedback.fh)
quit
.endc
.end
