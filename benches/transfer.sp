* HOLIS transfer, input current swept to 1.1 times full scale in both ranges
.include benches/fixture.spice

.param range_level = 0
iin     iin         0     dc 0
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}

.control
set wr_vecnames
set wr_singlescale
save v(out) v(iin) v(vref)
save @m.xtop.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtop.xcore.xsinko.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xcore.xsinko.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xtop.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtop.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat]

* 200 kOhm range
dc iin 0 3.3u 0.03u
wrdata transfer_high.txt v(out) v(iin) v(vref)
let core_drive  = abs(@m.xtop.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let core_sink   = @m.xtop.xcore.xsinko.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xcore.xsinko.msky130_fd_pr__nfet_01v8[vdsat]
let buffer_drive = abs(@m.xtop.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let buffer_sink = @m.xtop.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat]
meas dc core_drive_high_zero_v   find core_drive   at=0
meas dc core_drive_high_top_v    find core_drive   at=3.3u
meas dc core_sink_high_zero_v    find core_sink    at=0
meas dc core_sink_high_top_v     find core_sink    at=3.3u
meas dc buffer_drive_high_zero_v find buffer_drive at=0
meas dc buffer_drive_high_top_v  find buffer_drive at=3.3u
meas dc buffer_sink_high_zero_v  find buffer_sink  at=0
meas dc buffer_sink_high_top_v   find buffer_sink  at=3.3u

* 20 kOhm range
alterparam range_level = 1
reset
save v(out) v(iin) v(vref)
save @m.xtop.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtop.xcore.xsinko.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xcore.xsinko.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xtop.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtop.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xtop.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xtop.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat]
dc iin 0 33u 0.3u
wrdata transfer_low.txt v(out) v(iin) v(vref)
let core_drive  = abs(@m.xtop.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let core_sink   = @m.xtop.xcore.xsinko.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xcore.xsinko.msky130_fd_pr__nfet_01v8[vdsat]
let buffer_drive = abs(@m.xtop.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtop.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let buffer_sink = @m.xtop.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xtop.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat]
meas dc core_drive_low_zero_v   find core_drive   at=0
meas dc core_drive_low_top_v    find core_drive   at=33u
meas dc core_sink_low_zero_v    find core_sink    at=0
meas dc core_sink_low_top_v     find core_sink    at=33u
meas dc buffer_drive_low_zero_v find buffer_drive at=0
meas dc buffer_drive_low_top_v  find buffer_drive at=33u
meas dc buffer_sink_low_zero_v  find buffer_sink  at=0
meas dc buffer_sink_low_top_v   find buffer_sink  at=33u
.endc
.end
