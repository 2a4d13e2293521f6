* HOLIS offset at OUT for a 1 mV gate offset of one device at a time
* ============================================================================
* offset_breakdown.sp    offset at OUT per matched device
* ============================================================================

* ----------------------------------------------------------------------------
* HOLIS wired as holis_top, with a source in series with each pair's gate
* ----------------------------------------------------------------------------
.include benches/holis_top_wiring.spice

.param core_gate = 0
.param buffer_gate = 0
vcore     vref        core_inp  dc {core_gate}
vbuffer   sense       buffer_inp dc {buffer_gate}

xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en                    holis_bias
xcore     vdd 0 core_inp   iin core_out bias_p bias_pc bias_nc bias_n en  holis_core
xfeedback vdd 0 range core_out iin sense en                               holis_feedback
xbuffer   vdd 0 buffer_inp out out      bias_p bias_pc bias_nc bias_n en  holis_buffer
xwiring   vdd 0 iin vref ibias range en out bias_p bias_pc bias_nc bias_n core_out sense holis_top_wiring

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
.include benches/supplies.spice

iin     iin         0     dc 0
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc 0
ven     en_drive    0     dc {vdd}

* ----------------------------------------------------------------------------
* One gate at a time
* ----------------------------------------------------------------------------
* The pairs' gates take the bench sources. Every other device has 1 mV
* added to its threshold shift (delvto), which is a source in series with
* its gate, so the bench reads device names and runs with --schematic. The
* kit sets delvto for the corner and draws its mismatch there, so the shift
* is added to the instance's own value and that value put back after.
* benches/breakdown.py weighs each shift by the kit's sigma for the area.

.control
set num_threads=1
save v(out) v(vref)
op
let offset = v(out) - v(vref)
echo "none $&offset" > breakdown.txt

alterparam core_gate = 1m
reset
op
let offset = v(out) - v(vref)
echo "core_gate $&offset" >> breakdown.txt
alterparam core_gate = 0

alterparam buffer_gate = 1m
reset
op
let offset = v(out) - v(vref)
echo "buffer_gate $&offset" >> breakdown.txt
alterparam buffer_gate = 0
reset

set devices = ( @m.xcore.xinp.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xcore.xsinkp.msky130_fd_pr__nfet_01v8[delvto] )
set devices = ( $devices @m.xcore.xcasnp.msky130_fd_pr__nfet_01v8[delvto] @m.xcore.xmirp.msky130_fd_pr__pfet_01v8_lvt[delvto] )
set devices = ( $devices @m.xcore.xcaspp.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[delvto] )
set devices = ( $devices @m.xcore.xsinko.msky130_fd_pr__nfet_01v8[delvto] @m.xcore.xtail.msky130_fd_pr__pfet_01v8[delvto] )
set devices = ( $devices @m.xbuffer.xsrcr.msky130_fd_pr__pfet_01v8[delvto] @m.xbuffer.xcpr.msky130_fd_pr__pfet_01v8_lvt[delvto] )
set devices = ( $devices @m.xbuffer.xcnr.msky130_fd_pr__nfet_01v8[delvto] @m.xbuffer.xsnr.msky130_fd_pr__nfet_01v8[delvto] )
set devices = ( $devices @m.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[delvto] )
set devices = ( $devices @m.xbuffer.xtail.msky130_fd_pr__nfet_01v8[delvto] )

foreach device $devices
  let corner_shift = $device
  set restore = $&corner_shift
  let shifted = corner_shift + 1m
  alter $device = $&shifted
  op
  let offset = v(out) - v(vref)
  echo "$device $&offset" >> breakdown.txt
  alter $device = $restore
end

op
let offset = v(out) - v(vref)
echo "restored $&offset" >> breakdown.txt
.endc
.end
