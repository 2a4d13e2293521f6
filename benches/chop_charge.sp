* HOLIS-C net charge per chop edge into IIN from the input chopper
* ============================================================================
* chop_charge.sp    input chopper's net charge per edge
* ============================================================================

* ----------------------------------------------------------------------------
* HOLIS-C wired as holis_chop_top, a meter in the core's inn lead
* ----------------------------------------------------------------------------
.include benches/holis_chop_top_wiring.spice

xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias
xclock    vdd 0 chop en phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_clock
xcore     vdd 0 vref core_inn core_out bias_nc bias_n en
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
* CHOP at 100 kHz, phase 1 first, 200 kOhm range. Two periods settle, and
* the meter's charge over the next two, four edges, is averaged. The charge
* that the gates take and give back cancels over whole periods. A 1 ns
* step and a reltol of 1e-4 hold the figure's numerical floor near 0.03 fC.
.include benches/supplies.spice

iin     iin         0     dc 0
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc 0
ven     en_drive    0     dc {vdd}
rchop   chop_drive  chop  1k
vchop   chop_drive  0     pulse(0 {vdd} 5u 1n 1n 4.999u 10u)

.options reltol=1e-4

.control
set num_threads=1
save v(out) i(vcharge)
tran 0.2n 40u 0 1n
meas tran inflow integ i(vcharge) from=20u to=40u
let charge_fc = -inflow/4*1e15
echo "charge_fc = $&charge_fc"
.endc
.end
