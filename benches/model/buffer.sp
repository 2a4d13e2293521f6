* HOLIS model fit, output buffer alone
* ============================================================================
* buffer.sp    unity-gain buffer response, input capacitance and noise
* ============================================================================

* The bias tree has a supply of its own, so buffer_a is the buffer alone and
* the bench current is fed apart.
vdd    vdd    0      {vdd}
vbias  vbias  0      {vdd}
vbench vbench 0      {vdd}
ibias  vbench ibias  10u
ven    en_drive 0   {vdd}
ren    en_drive en  1k
xbias  vbias 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias

* input at half scale, OUT into the sampling capacitor
vin    in     0      dc {vref+0.3} ac 1
xbuffer vdd 0 in out out bias_p bias_pc bias_nc bias_n en holis_buffer
cload  out    0      2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
let buffer_a = -i(vdd)
let bias_a   = -i(vbias)
print buffer_a > buffer_current.txt
print bias_a >> buffer_current.txt

noise v(out) vin dec 20 10 10meg
setplot noise1
wrdata buffer_noise.txt inoise_spectrum

ac dec 20 100 100meg
wrdata buffer_ac.txt v(out) i(vin)
quit
.endc
.end
