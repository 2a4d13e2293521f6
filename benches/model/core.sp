* HOLIS model fit, core open loop
* ============================================================================
* core.sp    core small-signal, input capacitance, swing and noise
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vcore  vcore  0      {vdd}
ibias  vdd    ibias  10u
ven    en_drive 0   {vdd}
ren    en_drive en  1k
xbias  vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias

* ----------------------------------------------------------------------------
* Core and DC hold
* ----------------------------------------------------------------------------

* inn follows out through a 1 TOhm, 1 F low-pass, so the loop is closed at DC
* only. vshift puts out at half scale, 0.3 V above vref.
xcore  vcore 0 inp inn out bias_p bias_pc bias_nc bias_n en holis_core
vinp   inp    0      dc {vref} ac 1
rhold  out    hold   1e12
chold  hold   0      1
vshift 0      shift  dc 0.3
einn   inn_dc shift  hold 0 1
vinn   inn_dc inn    dc 0 ac 0

* probes of X and OUT, and an AC short of OUT for the input capacitance
ix     0      xcore.x dc 0 ac 0
iout   0      out    dc 0 ac 0
cshort out    0      1e-18

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* supply current
op
let core_a = -i(vcore)
print core_a > core_current.txt
let shift_start = -v(inp)
let shift_stop  = v(vdd) - v(inp)
set shift_start = $&shift_start
set shift_stop  = $&shift_stop

* input-referred noise
noise v(out) vinp dec 20 10 10meg
setplot noise1
wrdata core_noise.txt inoise_spectrum

* input voltage, then currents into X and OUT
ac dec 20 100 100meg
wrdata core_input.txt v(xcore.x) v(out)
alter vinp acmag = 0
alter ix acmag = 1
ac dec 20 100 100meg
wrdata core_x.txt v(xcore.x) v(out)
alter ix acmag = 0
alter iout acmag = 1
ac dec 20 100 100meg
wrdata core_out.txt v(xcore.x) v(out)

* inn against a held out
alter iout acmag = 0
alter vinn acmag = 1
alter cshort c = 1
ac dec 20 100 100meg
wrdata core_inn.txt i(vinn)

* swing, with out asked for 0 V to vdd
dc vshift $shift_start $shift_stop 0.02
wrdata core_swing.txt v(out)
quit
.endc
.end
