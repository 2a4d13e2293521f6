* HOLIS output buffer, output-device headroom over the output range
* ============================================================================
* buffer_headroom.sp    V_DS margin of the buffer's output devices
* ============================================================================

* The output devices are read by name, which the extracted buffer renumbers,
* so this bench is run with --schematic (make headroom).

.include circuits/holis_bias.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd       vdd         0        {vdd}
ibias     vdd         ibias    10u
ven       en_drive    0        dc {vdd}
ren       en_drive    en       1k
xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias

* ----------------------------------------------------------------------------
* Buffer in unity gain
* ----------------------------------------------------------------------------

vin       inp         0        dc 0.5
xbuffer   vdd 0 inp out out bias_p bias_pc bias_nc bias_n en holis_buffer
csample   out         0        2p

* ----------------------------------------------------------------------------
* V_DS minus V_DSsat at both ends of the output range
* ----------------------------------------------------------------------------

.meas dc drive_vds_050    find @m.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds]   at=0.5
.meas dc drive_vdsat_050  find @m.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=0.5
.meas dc drive_vds_125    find @m.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds]   at=1.25
.meas dc drive_vdsat_125  find @m.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=1.25
.meas dc sink_vds_050     find @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds]        at=0.5
.meas dc sink_vdsat_050   find @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat]      at=0.5
.meas dc sink_vds_125     find @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds]        at=1.25
.meas dc sink_vdsat_125   find @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat]      at=1.25
.meas dc drive_margin_050_v param='abs(drive_vds_050) - abs(drive_vdsat_050)'
.meas dc drive_margin_125_v param='abs(drive_vds_125) - abs(drive_vdsat_125)'
.meas dc sink_margin_050_v  param='sink_vds_050 - sink_vdsat_050'
.meas dc sink_margin_125_v  param='sink_vds_125 - sink_vdsat_125'

.control
set num_threads=1
save v(out) @m.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xbuffer.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xbuffer.xsink.msky130_fd_pr__nfet_01v8[vdsat]
dc vin 0.5 1.25 0.01
.endc
.end
