* HOLIS feedback network, switch resistance and range overlap
* ============================================================================
* feedback_switch.sp    switch resistance, range overlap, idle current
* ============================================================================
* Every copy of the network is driven at its own ports only, so the bench
* still holds once the block is extracted.

* Every copy is enabled from one drive.
venable   en_drive        0                 {vdd}
renable   en_drive        en                1k

* ----------------------------------------------------------------------------
* Force switches
* ----------------------------------------------------------------------------
* One tenth of full scale is forced into each range, which puts the far node
* 60 mV above iin. The sense port is open, so the force drop is read there.

vsweep    sweep           0                 0.43

vddfh     vdd_fh          0                 {vdd}
vrangefh  range_drive_fh  0                 0
rrangefh  range_drive_fh  range_fh          1k
iforceh   0               core_out_fh       0.3u
xforceh   vdd_fh 0 range_fh core_out_fh sweep sense_fh en holis_feedback

vddfl     vdd_fl          0                 {vdd}
vrangefl  range_drive_fl  0                 {vdd}
rrangefl  range_drive_fl  range_fl          1k
iforcel   0               core_out_fl       3u
xforcel   vdd_fl 0 range_fl core_out_fl sweep sense_fl en holis_feedback

* ----------------------------------------------------------------------------
* Sense switches
* ----------------------------------------------------------------------------
* core_out and iin are tied, so the far node sits at the same voltage as in
* the force copies and a small current is pulled out through the sense switch.

voffset   held            sweep             0.06

vddsh     vdd_sh          0                 {vdd}
vrangesh  range_drive_sh  0                 0
rrangesh  range_drive_sh  range_sh          1k
vtiesh    held            iin_sh            0
isenseh   sense_sh        0                 0.3u
xsenseh   vdd_sh 0 range_sh held iin_sh sense_sh en holis_feedback

vddsl     vdd_sl          0                 {vdd}
vrangesl  range_drive_sl  0                 {vdd}
rrangesl  range_drive_sl  range_sl          1k
vtiesl    held            iin_sl            0
isensel   sense_sl        0                 0.3u
xsensel   vdd_sl 0 range_sl held iin_sl sense_sl en holis_feedback

* ----------------------------------------------------------------------------
* Range change
* ----------------------------------------------------------------------------
* Three copies share one core_out ramp of 20 mV/ns that starts with each
* range edge, with range toggled, held low and held high. The ramp charges
* every far node whose switch is closed, and a newly closed node starts
* close to core_out, so it draws no large step of current. A fourth copy
* toggles with core_out held at iin, so that its core_out current is only the
* charge that the switch gates kick out, which is taken off the first.

vcore     core_ramp       0                 pwl(0 {vref} 20n {vref} 40n {vref+0.4} 60n {vref+0.4} 120n {vref}
+                                               500n {vref} 520n {vref+0.4} 540n {vref+0.4})
viin      iin_ramp        0                 {vref}

vddtt     vdd_tt          0                 {vdd}
vrangett  range_drive_tt  0                 pwl(0 0 20n 0 21n {vdd} 500n {vdd} 501n 0)
rrangett  range_drive_tt  range_tt          1k
vcorett   core_ramp       core_out_tt       0
rsensett  sense_tt        0                 1g
xtoggled  vdd_tt 0 range_tt core_out_tt iin_ramp sense_tt en holis_feedback

vddth     vdd_th          0                 {vdd}
rrangeth  0               range_th          1k
vcoreth   core_ramp       core_out_th       0
rsenseth  sense_th        0                 1g
xheldhigh vdd_th 0 range_th core_out_th iin_ramp sense_th en holis_feedback

vddtl     vdd_tl          0                 {vdd}
rrangetl  vdd_tl          range_tl          1k
vcoretl   core_ramp       core_out_tl       0
rsensetl  sense_tl        0                 1g
xheldlow  vdd_tl 0 range_tl core_out_tl iin_ramp sense_tl en holis_feedback

vddtk     vdd_tk          0                 {vdd}
vrangetk  range_drive_tk  0                 pwl(0 0 20n 0 21n {vdd} 500n {vdd} 501n 0)
rrangetk  range_drive_tk  range_tk          1k
vcoretk   iin_ramp        core_out_tk       0
rsensetk  sense_tk        0                 1g
xkick     vdd_tk 0 range_tk core_out_tk iin_ramp sense_tk en holis_feedback

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Switch resistance sweep
* ----------------------------------------------------------------------------
* The tight tolerance is needed because the high-range force drop is below
* a millivolt.

option reltol=1e-6 vntol=1e-10 abstol=1e-15
dc vsweep 0.43 1.20 0.01

let force_high = (v(core_out_fh) - v(sense_fh)) / 0.3u
let force_low = (v(core_out_fl) - v(sense_fl)) / 3u
let resistor_high = (v(sense_fh) - v(sweep)) / 0.3u
let resistor_low = (v(sense_fl) - v(sweep)) / 3u

* The sense current also crosses the force switch in parallel with the
* resistor, so that share is taken off.
let path_high = force_high * resistor_high / (force_high + resistor_high)
let path_low = force_low * resistor_low / (force_low + resistor_low)
let sense_high = (v(held) - v(sense_sh)) / 0.3u - path_high
let sense_low = (v(held) - v(sense_sl)) / 0.3u - path_low

let force_high_max_kohm = vecmax(force_high) / 1e3
let force_low_max_kohm = vecmax(force_low) / 1e3
let sense_high_max_kohm = vecmax(sense_high) / 1e3
let sense_low_max_kohm = vecmax(sense_low) / 1e3
let r_high_kohm = resistor_high[1] / 1e3
let r_low_kohm = resistor_low[1] / 1e3
let resistor_node = v(sense_fh)[1]
let node_first = v(sense_fh)[0]
let node_last = v(sense_fh)[77]

echo "sweep_from_v = $&node_first"
echo "sweep_to_v = $&node_last"
echo "force_high_max_kohm = $&force_high_max_kohm"
echo "force_low_max_kohm = $&force_low_max_kohm"
echo "sense_high_max_kohm = $&sense_high_max_kohm"
echo "sense_low_max_kohm = $&sense_low_max_kohm"
echo "r_high_kohm = $&r_high_kohm"
echo "r_low_kohm = $&r_low_kohm"
echo "r_node_v = $&resistor_node"

* ----------------------------------------------------------------------------
* Range change transient
* ----------------------------------------------------------------------------
* With both ends of every branch driven, branch currents add. The low branch
* counts as closed while core_out carries more than half of the two held
* currents together, and the high branch while what is left carries more
* than half of its held current. This relies on the low branch always drawing
* more than the high one. Overlap is the time with both closed less the time
* with neither, over 15 ns from the range pin crossing half supply.

* Trapezoidal integration leaves a ringing current of several uA in a switch
* that has just opened, which reads as a late open, so Gear is used.
option reltol=1e-3 vntol=1e-6 abstol=1e-12 method=gear
tran 10p 540n 0 50p

let toggled = i(vcorett) - i(vcoretk)
let high_held = i(vcoreth)
let low_held = i(vcoretl)
let low_closed = toggled gt 0.5 * (high_held + low_held)
let high_closed = (toggled - low_closed * low_held) gt 0.5 * high_held
let both_closed = low_closed * high_closed
let none_closed = (1 - low_closed) * (1 - high_closed)
let half_supply = 0.5 * v(vdd_tt)[0]

meas tran range_rises when v(range_tt)=$&half_supply rise=1 from=10n to=60n
meas tran range_falls when v(range_tt)=$&half_supply fall=1 from=490n to=540n
let rise_end = range_rises + 15n
let fall_end = range_falls + 15n
meas tran both_to_low integ both_closed from=$&range_rises to=$&rise_end
meas tran none_to_low integ none_closed from=$&range_rises to=$&rise_end
meas tran both_to_high integ both_closed from=$&range_falls to=$&fall_end
meas tran none_to_high integ none_closed from=$&range_falls to=$&fall_end
meas tran idle_high_range avg i(vddtt) from=5n to=19n
meas tran idle_low_range avg i(vddtt) from=400n to=499n

let overlap_to_low_ns = (both_to_low - none_to_low) * 1e9
let overlap_to_high_ns = (both_to_high - none_to_high) * 1e9
let supply_ua = -1e6 * idle_high_range
if -idle_low_range * 1e6 > supply_ua
  let supply_ua = -1e6 * idle_low_range
end

echo "overlap_to_low_ns = $&overlap_to_low_ns"
echo "overlap_to_high_ns = $&overlap_to_high_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
