* HOLIS-C offset averaged over whole chop periods and CH1's charge, both ranges
* ============================================================================
* chop_offset.sp    chopped offset and input-chopper charge
* ============================================================================

* ----------------------------------------------------------------------------
* HOLIS-C wired as holis_chop_top, a meter in the core's inn lead
* ----------------------------------------------------------------------------
.include benches/holis_chop_top_wiring.spice

xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias
xclock    vdd 0 chop en phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_clock
xcore     vdd 0 vref core_inn core_out bias_p bias_pc bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_core
xfeedback vdd 0 range core_out iin sense en holis_feedback
xbuffer   vdd 0 sense out out bias_p bias_pc bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_buffer
xwiring   vdd 0 iin vref ibias range en chop out bias_p bias_pc bias_nc bias_n core_out sense
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_top_wiring

vcharge   iin         core_inn  dc 0

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
* CHOP at 100 kHz, phase 1 first. Two periods settle, and the next two are
* averaged, which takes whole periods of the square wave that the offset
* makes at OUT.
.include benches/supplies.spice

.param range_level = 0
iin     iin         0     dc 0
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}
rchop   chop_drive  chop  1k
vchop   chop_drive  0     pulse(0 {vdd} 5u 1n 1n 4.999u 10u)

.control
set num_threads=1

* 200 kOhm range
save v(out) v(vref) i(vcharge)
tran 10n 40u 0 10n
meas tran out_high    avg v(out)     from=20u to=40u
meas tran vref_high   avg v(vref)    from=20u to=40u
meas tran top_high    max v(out)     from=20u to=40u
meas tran bottom_high min v(out)     from=20u to=40u
meas tran inflow_high integ i(vcharge) from=20u to=40u
let high_uv = (out_high - vref_high)*1e6
let ripple_high_mv = (top_high - bottom_high)*1e3
let charge_high_fc = -inflow_high/4*1e15
echo "high_uv = $&high_uv"
echo "ripple_high_mv = $&ripple_high_mv"
echo "charge_high_fc = $&charge_high_fc"
set charge_high = $&charge_high_fc

* 20 kOhm range
alterparam range_level = 1
reset
save v(out) v(vref) i(vcharge)
tran 10n 40u 0 10n
meas tran out_low    avg v(out)     from=20u to=40u
meas tran vref_low   avg v(vref)    from=20u to=40u
meas tran top_low    max v(out)     from=20u to=40u
meas tran bottom_low min v(out)     from=20u to=40u
meas tran inflow_low integ i(vcharge) from=20u to=40u
let low_uv = (out_low - vref_low)*1e6
let ripple_low_mv = (top_low - bottom_low)*1e3
let charge_low_fc = -inflow_low/4*1e15
echo "low_uv = $&low_uv"
echo "ripple_low_mv = $&ripple_low_mv"
echo "charge_low_fc = $&charge_low_fc"

* the larger charge of the two ranges, with its sign
let charge_fc = $charge_high
if abs(charge_low_fc) > abs(charge_fc)
  let charge_fc = charge_low_fc
end
echo "charge_fc = $&charge_fc"
.endc
.end
