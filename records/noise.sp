* HOLIS output noise, 10 Hz to 100 MHz, both ranges, on the model
* ============================================================================
* noise.sp    noise-spectrum record on the model
* ============================================================================

.include holis_fitted.model
.include fixture.spice

.param range_level = 0
iin     iin         0     dc 0 ac 1
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}

.control
pre_osdi holis.osdi
set num_threads=1
set wr_vecnames
set wr_singlescale

* 200 kOhm range
noise v(out) iin dec 40 10 100meg
setplot noise1
wrdata noise_high.txt onoise_spectrum inoise_spectrum

* integrated input noise, as the sign-off noise row takes it
noise v(out) iin dec 40 1k 1meg
setplot noise4
print inoise_total > noise_total_high.txt

* 20 kOhm range
alterparam range_level = 1
reset
noise v(out) iin dec 40 10 100meg
setplot noise5
wrdata noise_low.txt onoise_spectrum inoise_spectrum
quit
.endc
.end
