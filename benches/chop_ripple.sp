* HOLIS-C output over four chop periods at zero input and at half scale, 200 kOhm range
* ============================================================================
* chop_ripple.sp    output ripple at zero input and half scale
* ============================================================================

.include benches/chop_fixture.spice

.param input_dc = 0
iin     iin         0       dc {input_dc}
csense  iin         0       3p
rsource iin         vref    10meg
vrange  range_drive 0       dc 0
ven     en_drive    0       dc {vdd}
vchop   chop_drive  0       pulse(0 {vdd} 5u 1n 1n 4.999u 10u)

.options reltol=1e-4 vntol=1e-8

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* zero input
save v(out) v(vref) v(chop)
tran 10n 40u 0 10n
wrdata ripple_zero.txt v(out) v(vref) v(chop)
meas tran out_zero avg v(out) from=20u to=40u
echo "out_zero_v = $&out_zero"

* half scale
alterparam input_dc = 1.5u
reset
save v(out) v(vref) v(chop)
tran 10n 40u 0 10n
wrdata ripple_half.txt v(out) v(vref) v(chop)
meas tran out_half avg v(out) from=20u to=40u
echo "out_half_v = $&out_half"
.endc
.end
