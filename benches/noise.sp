* HOLIS input noise current, 1 kHz to 1 MHz, 200 kOhm range
* ============================================================================
* noise.sp    integrated input noise current, 200 kOhm range
* ============================================================================

.include benches/fixture.spice

* The source resistance is noiseless, so the figure is the amplifier's own
iin     iin         0     dc 0 ac 1
csense  iin         0     3p
rsource iin         vref  10meg noisy=0
vrange  range_drive 0     dc 0
ven     en_drive    0     dc {vdd}

.control
set wr_vecnames
set wr_singlescale
noise v(out) iin dec 40 1k 1meg 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
print all > noise_totals.txt
.endc
.end
