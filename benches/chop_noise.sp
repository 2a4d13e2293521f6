* HOLIS-C input noise current, 1 kHz to 1 MHz, 200 kOhm range, each static phase
* ============================================================================
* chop_noise.sp    integrated input noise in each static phase
* ============================================================================

.include benches/chop_fixture.spice

* The source resistance is noiseless, so the figure is the amplifier's own
.param chop_phase = 1
iin     iin         0     dc 0 ac 1
csense  iin         0     3p
rsource iin         vref  10meg noisy=0
vrange  range_drive 0     dc 0
ven     en_drive    0     dc {vdd}
vchop   chop_drive  0     dc {(chop_phase-1)*vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* phase 1
alterparam chop_phase = 1
reset
noise v(out) iin dec 40 1k 1meg 1
setplot noise1
wrdata noise_density_1.txt inoise_spectrum
setplot noise2
print all > noise_totals_1.txt

* phase 2
alterparam chop_phase = 2
reset
noise v(out) iin dec 40 1k 1meg 1
setplot noise3
wrdata noise_density_2.txt inoise_spectrum
setplot noise4
print all > noise_totals_2.txt
.endc
.end
