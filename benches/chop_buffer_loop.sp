* HOLIS-C chopped buffer, unity-gain loop into 2 pF in each static phase
* ============================================================================
* chop_buffer_loop.sp    buffer phase margin by double injection
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

.include circuits/holis_bias.spice
.include benches/holis_top_wiring.spice

vdd       vdd         0        {vdd}
vbuffer   vdd_buffer  0        {vdd}
ibias     vdd         ibias    10u
ven       en_drive    0        dc {vdd}
ren       en_drive    en       1k
xbias     vdd 0 ibias bias_p bias_pc bias_nc bias_n en holis_bias

* ----------------------------------------------------------------------------
* Static phase
* ----------------------------------------------------------------------------

.param phase_one = 1
vphi1     phi1        0        dc {phase_one*vdd}
vphi1b    phi1_bar    0        dc {(1-phase_one)*vdd}
vphi2     phi2        0        dc {(1-phase_one)*vdd}
vphi2b    phi2_bar    0        dc {phase_one*vdd}
vpsi1     psi1        0        dc {phase_one*vdd}
vpsi1b    psi1_bar    0        dc {(1-phase_one)*vdd}
vpsi2     psi2        0        dc {(1-phase_one)*vdd}
vpsi2b    psi2_bar    0        dc {phase_one*vdd}

* ----------------------------------------------------------------------------
* Buffer in unity gain
* ----------------------------------------------------------------------------

* sense node through a transmission gate
.param input_dc = 0.5
vin       sense_drive 0        dc {input_dc}
rgate     sense_drive inp      5k

xbuffer   vdd_buffer 0 inp inn out bias_p bias_pc bias_nc bias_n en
+         phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar holis_chop_buffer

* sampling capacitor and the macro's extracted wiring of holis_top
csample   out         0        2p
xwiring   vdd 0 0 0 ibias 0 en out bias_p bias_pc bias_nc bias_n 0 inp holis_top_wiring

* Tian probe between out and inn, current injected at the driving side
vinject   inn         out      dc 0 ac 1
iinject   0           out      dc 0 ac 0

* ----------------------------------------------------------------------------
* Loop gain in each phase at both ends of the input range
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

foreach phase_one 1 0
  foreach input 0.5 1.25
    alterparam phase_one = $phase_one
    alterparam input_dc = $input
    if $phase_one = 1
      set phase = 1
      set left_node = mirror
      set right_node = stage1
    else
      set phase = 2
      set left_node = stage1
      set right_node = mirror
    end
    if $input < 1
      set level = low
    else
      set level = high
    end
    reset

    * operating point
    op
    let buffer_ua = -i(vbuffer)*1e6
    let stage1_mirror_mv = (v(xbuffer.stage1) - v(xbuffer.mirror))*1e3
    echo "buffer_ua_{$phase}_$level = $&buffer_ua"
    echo "stage1_mirror_{$phase}_{$level}_mv = $&stage1_mirror_mv"

    * largest drop across the closed load-chopper switches
    let switch_drop_mv = abs(v(xbuffer.pdrain_left) - v(xbuffer.$left_node))*1e3
    let drop_mv = abs(v(xbuffer.pdrain_right) - v(xbuffer.$right_node))*1e3
    if drop_mv > switch_drop_mv
      let switch_drop_mv = drop_mv
    end
    let drop_mv = abs(v(xbuffer.ndrain_left) - v(xbuffer.$left_node))*1e3
    if drop_mv > switch_drop_mv
      let switch_drop_mv = drop_mv
    end
    let drop_mv = abs(v(xbuffer.ndrain_right) - v(xbuffer.$right_node))*1e3
    if drop_mv > switch_drop_mv
      let switch_drop_mv = drop_mv
    end
    echo "switch_drop_{$phase}_{$level}_mv = $&switch_drop_mv"

    * the two injections
    alter iinject acmag=0
    alter vinject acmag=1
    ac dec 40 10 10g
    set voltage_run = $curplot
    alter iinject acmag=1
    alter vinject acmag=0
    ac dec 40 10 10g
    let voltage_v_re = real({$voltage_run}.v(out))
    let voltage_v_im = imag({$voltage_run}.v(out))
    let voltage_i_re = real(-{$voltage_run}.i(vinject))
    let voltage_i_im = imag(-{$voltage_run}.i(vinject))
    let current_v_re = real(v(out))
    let current_v_im = imag(v(out))
    let current_i_re = real(-i(vinject))
    let current_i_im = imag(-i(vinject))
    wrdata buffer_loop_{$phase}_{$level}.txt voltage_v_re voltage_v_im voltage_i_re voltage_i_im current_v_re current_v_im current_i_re current_i_im
    destroy all
  end
end

* power-down, resting in phase 1
alterparam phase_one = 1
alterparam input_dc = 0.8
reset
alter ven dc=0
op
let standby_ua = -i(vbuffer)*1e6
let standby_out_mv = v(out)*1e3
echo "standby_ua = $&standby_ua"
echo "standby_out_mv = $&standby_out_mv"
.endc
.end
