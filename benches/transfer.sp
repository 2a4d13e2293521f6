* HOLIS transfer, input current swept to 1.1 times full scale in both ranges
* ============================================================================
* transfer.sp    transimpedance, linearity and output-stage headroom
* ============================================================================

.include benches/fixture.spice

.param range_level = 0
iin     iin         0     dc 0
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}

.control
set wr_vecnames
set wr_singlescale

* Read the core's headroom from core_out, a net of holis_top, because
* extracted blocks renumber their devices. The buffer's output devices are
* read in buffer_headroom, run with --schematic.
save v(out) v(iin) v(vref) v(vdd) v(xtop.core_out)

* 200 kOhm range
dc iin 0 3.3u 0.03u
wrdata transfer_high.txt v(out) v(iin) v(vref)
let core_out_vss = v(xtop.core_out)
let core_out_vdd = v(vdd) - v(xtop.core_out)
meas dc core_out_vss_high_zero_v  find core_out_vss at=0
meas dc core_out_vss_high_top_v   find core_out_vss at=3.3u
meas dc core_out_vdd_high_zero_v  find core_out_vdd at=0
meas dc core_out_vdd_high_top_v   find core_out_vdd at=3.3u

* 20 kOhm range
alterparam range_level = 1
reset
save v(out) v(iin) v(vref) v(vdd) v(xtop.core_out)
dc iin 0 33u 0.3u
wrdata transfer_low.txt v(out) v(iin) v(vref)
let core_out_vss = v(xtop.core_out)
let core_out_vdd = v(vdd) - v(xtop.core_out)
meas dc core_out_vss_low_zero_v   find core_out_vss at=0
meas dc core_out_vss_low_top_v    find core_out_vss at=33u
meas dc core_out_vdd_low_zero_v   find core_out_vdd at=0
meas dc core_out_vdd_low_top_v    find core_out_vdd at=33u
.endc
.end
