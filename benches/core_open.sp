* HOLIS core, open loop into 0.5 pF
* ============================================================================
* core_open.sp    open-loop gain and transconductances of the core
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* Include the bias tree here, since a configuration that lists only the core
* does not supply it. The core has its own supply source, so core_ua leaves
* out the bias tree.
.include circuits/holis_bias.spice

vdd    vdd    0      {vdd}
vcore  vcore  0      {vdd}
ibias  vdd    ibias  10u
ven    en_drive 0   {vdd}
ren    en_drive en  1k
xbias  vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias

* ----------------------------------------------------------------------------
* Core and load
* ----------------------------------------------------------------------------

xcore  vcore 0 inp inn out bias_p bias_pc bias_nc bias_n en holis_core
cload  out    0      0.5p
itest  out    0      dc 0

* ----------------------------------------------------------------------------
* DC hold
* ----------------------------------------------------------------------------

* inn follows out through a 1 TOhm, 1 F low-pass, so the loop is closed at DC
* and open above a few femtohertz. The held output sits at vref plus the
* value of vshift, which sets the swing points.
vinp   inp    0      dc {vref} ac 1
rhold  out    hold   1e12
chold  hold   0      1
vshift 0      shift  dc 0
einn   inn    shift  hold 0 1

* Replica of the compensation capacitor, read back to scale the integrator
* gain into g_m1. Keep its size equal to xcc in the core. C_c returns to
* fold_p, which the output stage's local loop holds still, so the whole
* signal current of the pair reaches C_c and the figure is g_m of one side.
vccref ccref  0      dc 0 ac 1
xccref ccref  0      sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Output device margins
* ----------------------------------------------------------------------------

* V_DS - V_DSsat of xdrive and xsinko at the ends of the output swing, from
* the last sweep below. The extracted core renumbers its devices, so these
* measures find nothing there and read none without voiding the run. The
* device measures are in the bench's may_fail, and the figures mean
* something only with --schematic.
.meas dc drive_vds_049     find @m.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds]   when v(out)=0.49
.meas dc drive_vdsat_049   find @m.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat] when v(out)=0.49
.meas dc drive_vds_125     find @m.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds]   when v(out)=1.25
.meas dc drive_vdsat_125   find @m.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat] when v(out)=1.25
.meas dc sink_vds_049      find @m.xcore.xsinko.msky130_fd_pr__nfet_01v8[vds]       when v(out)=0.49
.meas dc sink_vdsat_049    find @m.xcore.xsinko.msky130_fd_pr__nfet_01v8[vdsat]     when v(out)=0.49
.meas dc sink_vds_125      find @m.xcore.xsinko.msky130_fd_pr__nfet_01v8[vds]       when v(out)=1.25
.meas dc sink_vdsat_125    find @m.xcore.xsinko.msky130_fd_pr__nfet_01v8[vdsat]     when v(out)=1.25
.meas dc drive_margin_049_v param='abs(drive_vds_049) - abs(drive_vdsat_049)'
.meas dc drive_margin_125_v param='abs(drive_vds_125) - abs(drive_vdsat_125)'
.meas dc sink_margin_049_v  param='sink_vds_049 - sink_vdsat_049'
.meas dc sink_margin_125_v  param='sink_vds_125 - sink_vdsat_125'

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1

* operating point
op
let core_ua       = -i(vcore)*1e6
let x_v           = v(xcore.x)
let x_cascode_vsd = v(xcore.src_p) - v(xcore.x)
let vref_v        = v(inp)
set vref_v = $&vref_v
echo "core_ua = $&core_ua"
echo "x_v = $&x_v"
echo "x_cascode_vsd = $&x_cascode_vsd"

* output transconductance from a 2 uA step of output current
alter itest dc = -1u
op
let x_step = v(xcore.x)
set x_minus = $&x_step
alter itest dc = 1u
op
let x_step = v(xcore.x)
set x_plus = $&x_step
alter itest dc = 0
let gm2_ms = 2e-6/($x_minus - $x_plus)*1e3
echo "gm2_ms = $&gm2_ms"

* open-loop response
* g_m1 is read at 1 MHz, where the gain falls as g_m1/(2 pi f C_c). The
* core is not unity-gain stable, so gain_at_180_db gives the largest feedback
* factor that it tolerates.
ac dec 40 0.1 1g
let phase      = 180/pi*cph(v(out))
let cc_farad   = mag(i(vccref))/(2*pi*frequency)
let out_mag    = mag(v(out))
meas ac gain_db         find vdb(out) at=0.1
meas ac ugf_hz          when vdb(out)=0
meas ac phase_deg       find phase at=ugf_hz
meas ac phase_180_hz    when phase=-180
meas ac gain_at_180_db  find vdb(out) at=phase_180_hz
meas ac integrator_gain find out_mag at=1e6
meas ac cc_at_1meg      find cc_farad at=1e6
let ugf_mhz = ugf_hz/1e6
let gm1_ms  = integrator_gain*2*pi*1e6*cc_at_1meg*1e3
let cc_pf   = cc_at_1meg*1e12
echo "gm1_ms = $&gm1_ms"
echo "ugf_mhz = $&ugf_mhz"
echo "cc_pf = $&cc_pf"

* gain at the ends of the output swing
let shift = 0.49 - $vref_v
alter vshift dc = $&shift
op
let out_049_v = v(out)
echo "out_049_v = $&out_049_v"
ac lin 1 0.1 0.1
let gain_049_db = vdb(out)
echo "gain_049_db = $&gain_049_db"
let shift = 1.25 - $vref_v
alter vshift dc = $&shift
op
let out_125_v = v(out)
echo "out_125_v = $&out_125_v"
ac lin 1 0.1 0.1
let gain_125_db = vdb(out)
echo "gain_125_db = $&gain_125_db"

* output swing sweep
* Keep this the last analysis and end with quit. In batch mode ngspice runs
* one more operating point after the control block, evaluates the measures
* again, and then reports every param measure as failed.
let shift_start = 0.47 - $vref_v
let shift_stop  = 1.27 - $vref_v
save v(out)
save @m.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.xsinko.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xsinko.msky130_fd_pr__nfet_01v8[vdsat]
dc vshift $&shift_start $&shift_stop 0.01
quit
.endc

.end
