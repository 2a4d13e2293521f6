* HOLIS-C chop clock, phase timing, edges and supply current
* ============================================================================
* chop_clock.sp    phase gaps, overlaps, edges, skew and current
* ============================================================================

* ----------------------------------------------------------------------------
* Drives
* ----------------------------------------------------------------------------
* CHOP runs at 100 kHz throughout. EN falls at 42 us, so the edges from 20 us
* to 35 us are measured enabled and the two periods from 44 us disabled.
vsupply   vdd         0           {vdd}
vchop     chop_drive  0           pulse(0 {vdd} 5u 1n 1n 4.999u 10u)
rchop     chop_drive  chop        1k
ven       en_drive    0           pwl(0 {vdd} 42u {vdd} 42.001u 0)
ren       en_drive    en          1k

* ----------------------------------------------------------------------------
* Clock at the switch load
* ----------------------------------------------------------------------------
vheavy    vdd         vdd_heavy   dc 0
xheavy    vdd_heavy 0 chop en phi1_heavy phi1_bar_heavy phi2_heavy phi2_bar_heavy
+         psi1_heavy psi1_bar_heavy psi2_heavy psi2_bar_heavy holis_clock
cphi1h    phi1_heavy      0  0.25p
cphi1bh   phi1_bar_heavy  0  0.25p
cphi2h    phi2_heavy      0  0.25p
cphi2bh   phi2_bar_heavy  0  0.25p
cpsi1h    psi1_heavy      0  0.25p
cpsi1bh   psi1_bar_heavy  0  0.25p
cpsi2h    psi2_heavy      0  0.25p
cpsi2bh   psi2_bar_heavy  0  0.25p

* ----------------------------------------------------------------------------
* Clock at a light load
* ----------------------------------------------------------------------------
vlight    vdd         vdd_light   dc 0
xlight    vdd_light 0 chop en phi1_light phi1_bar_light phi2_light phi2_bar_light
+         psi1_light psi1_bar_light psi2_light psi2_bar_light holis_clock
cphi1l    phi1_light      0  0.1p
cphi1bl   phi1_bar_light  0  0.1p
cphi2l    phi2_light      0  0.1p
cphi2bl   phi2_bar_light  0  0.1p
cpsi1l    psi1_light      0  0.1p
cpsi1bl   psi1_bar_light  0  0.1p
cpsi2l    psi2_light      0  0.1p
cpsi2bl   psi2_bar_light  0  0.1p

.control
set num_threads=1
save v(vdd) v(chop) v(en) i(vheavy)
+    v(phi1_heavy) v(phi1_bar_heavy) v(phi2_heavy) v(phi2_bar_heavy)
+    v(psi1_heavy) v(psi1_bar_heavy) v(psi2_heavy) v(psi2_bar_heavy)
+    v(phi1_light) v(phi1_bar_light) v(phi2_light) v(phi2_bar_light)
+    v(psi1_light) v(psi1_bar_light) v(psi2_light) v(psi2_bar_light)
tran 10p 64u 0 5n

meas tran supply_v avg v(vdd) from=1u to=2u
let half = 0.5*supply_v
let low = 0.1*supply_v
let high = 0.9*supply_v

* ----------------------------------------------------------------------------
* Phase timing
* ----------------------------------------------------------------------------
* Crossings are taken at half supply, and each figure is the worst of both
* loads. The sign makes a gap or an overlap negative if its two edges come in
* the wrong order.
let gap_rise_min = 1
let gap_rise_max = -1
let gap_fall_min = 1
let gap_fall_max = -1
let overlap_rise_min = 1
let overlap_rise_max = -1
let overlap_fall_min = 1
let overlap_fall_max = -1
let centre_max = 0
let skew_max = 0

foreach load heavy light
  foreach start 20u 25u 30u 35u
    let t_phi1 = 1
    let t_phi1_bar = 1
    let t_phi2 = 1
    let t_phi2_bar = 1
    let t_psi1 = 1
    let t_psi1_bar = 1
    let t_psi2 = 1
    let t_psi2_bar = 1
    meas tran t_phi1     when v(phi1_{$load})=$&half     cross=1 td={$start}
    meas tran t_phi1_bar when v(phi1_bar_{$load})=$&half cross=1 td={$start}
    meas tran t_phi2     when v(phi2_{$load})=$&half     cross=1 td={$start}
    meas tran t_phi2_bar when v(phi2_bar_{$load})=$&half cross=1 td={$start}
    meas tran t_psi1     when v(psi1_{$load})=$&half     cross=1 td={$start}
    meas tran t_psi1_bar when v(psi1_bar_{$load})=$&half cross=1 td={$start}
    meas tran t_psi2     when v(psi2_{$load})=$&half     cross=1 td={$start}
    meas tran t_psi2_bar when v(psi2_bar_{$load})=$&half cross=1 td={$start}
    meas tran chop_level find v(chop) at={$start}
    let rising = chop_level lt half
    let sign = 2*rising - 1
    let gap = sign*(t_phi2 - t_phi1)
    let overlap = sign*(t_psi1 - t_psi2)
    if rising
      let gap_rise_min = (gap_rise_min + gap - abs(gap_rise_min - gap))/2
      let gap_rise_max = (gap_rise_max + gap + abs(gap_rise_max - gap))/2
      let overlap_rise_min = (overlap_rise_min + overlap - abs(overlap_rise_min - overlap))/2
      let overlap_rise_max = (overlap_rise_max + overlap + abs(overlap_rise_max - overlap))/2
    else
      let gap_fall_min = (gap_fall_min + gap - abs(gap_fall_min - gap))/2
      let gap_fall_max = (gap_fall_max + gap + abs(gap_fall_max - gap))/2
      let overlap_fall_min = (overlap_fall_min + overlap - abs(overlap_fall_min - overlap))/2
      let overlap_fall_max = (overlap_fall_max + overlap + abs(overlap_fall_max - overlap))/2
    end
    let centre = abs(t_phi1 + t_phi2 - t_psi1 - t_psi2)/2
    let centre_max = (centre_max + centre + abs(centre_max - centre))/2
    let skew = abs(t_phi1 - t_phi1_bar)
    let skew_max = (skew_max + skew + abs(skew_max - skew))/2
    let skew = abs(t_phi2 - t_phi2_bar)
    let skew_max = (skew_max + skew + abs(skew_max - skew))/2
    let skew = abs(t_psi1 - t_psi1_bar)
    let skew_max = (skew_max + skew + abs(skew_max - skew))/2
    let skew = abs(t_psi2 - t_psi2_bar)
    let skew_max = (skew_max + skew + abs(skew_max - skew))/2
  end
end

* ----------------------------------------------------------------------------
* Edges, 10 % to 90 %
* ----------------------------------------------------------------------------
let edge_heavy = 0
foreach line phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar
  foreach start 20u 25u
    let edge = 1
    meas tran edge trig v({$line}_heavy) val=$&low cross=1 td={$start} targ v({$line}_heavy) val=$&high cross=1 td={$start}
    let edge = abs(edge)
    let edge_heavy = (edge_heavy + edge + abs(edge_heavy - edge))/2
  end
end

let edge_light = 0
foreach line phi1 phi1_bar phi2 phi2_bar psi1 psi1_bar psi2 psi2_bar
  foreach start 20u 25u
    let edge = 1
    meas tran edge trig v({$line}_light) val=$&low cross=1 td={$start} targ v({$line}_light) val=$&high cross=1 td={$start}
    let edge = abs(edge)
    let edge_light = (edge_light + edge + abs(edge_light - edge))/2
  end
end

* ----------------------------------------------------------------------------
* Supply current and rest state
* ----------------------------------------------------------------------------
meas tran active_a  avg i(vheavy) from=20u to=40u
meas tran standby_a avg i(vheavy) from=44u to=64u

let rest = 1
foreach load heavy light
  meas tran level min v(phi1_{$load}) from=44u to=64u
  let rest = rest*(level gt high)
  meas tran level max v(phi1_bar_{$load}) from=44u to=64u
  let rest = rest*(level lt low)
  meas tran level max v(phi2_{$load}) from=44u to=64u
  let rest = rest*(level lt low)
  meas tran level min v(phi2_bar_{$load}) from=44u to=64u
  let rest = rest*(level gt high)
  meas tran level min v(psi1_{$load}) from=44u to=64u
  let rest = rest*(level gt high)
  meas tran level max v(psi1_bar_{$load}) from=44u to=64u
  let rest = rest*(level lt low)
  meas tran level max v(psi2_{$load}) from=44u to=64u
  let rest = rest*(level lt low)
  meas tran level min v(psi2_bar_{$load}) from=44u to=64u
  let rest = rest*(level gt high)
end

let phi_gap_rise_min_ns = gap_rise_min*1e9
let phi_gap_rise_max_ns = gap_rise_max*1e9
let phi_gap_fall_min_ns = gap_fall_min*1e9
let phi_gap_fall_max_ns = gap_fall_max*1e9
let psi_overlap_rise_min_ns = overlap_rise_min*1e9
let psi_overlap_rise_max_ns = overlap_rise_max*1e9
let psi_overlap_fall_min_ns = overlap_fall_min*1e9
let psi_overlap_fall_max_ns = overlap_fall_max*1e9
let centre_offset_ns = centre_max*1e9
let skew_ns = skew_max*1e9
let edge_ns = edge_heavy*1e9
let edge_light_ns = edge_light*1e9
let supply_ua = active_a*1e6
let standby_na = standby_a*1e9
echo "phi_gap_rise_min_ns = $&phi_gap_rise_min_ns"
echo "phi_gap_rise_max_ns = $&phi_gap_rise_max_ns"
echo "phi_gap_fall_min_ns = $&phi_gap_fall_min_ns"
echo "phi_gap_fall_max_ns = $&phi_gap_fall_max_ns"
echo "psi_overlap_rise_min_ns = $&psi_overlap_rise_min_ns"
echo "psi_overlap_rise_max_ns = $&psi_overlap_rise_max_ns"
echo "psi_overlap_fall_min_ns = $&psi_overlap_fall_min_ns"
echo "psi_overlap_fall_max_ns = $&psi_overlap_fall_max_ns"
echo "centre_offset_ns = $&centre_offset_ns"
echo "skew_ns = $&skew_ns"
echo "edge_ns = $&edge_ns"
echo "edge_light_ns = $&edge_light_ns"
echo "supply_ua = $&supply_ua"
echo "standby_na = $&standby_na"
echo "rest_phase1 = $&rest"

* both kinds of edge together, for the rows
let gap_min_ns = phi_gap_rise_min_ns
if phi_gap_fall_min_ns < gap_min_ns
  let gap_min_ns = phi_gap_fall_min_ns
end
let overlap_min_ns = psi_overlap_rise_min_ns
if psi_overlap_fall_min_ns < overlap_min_ns
  let overlap_min_ns = psi_overlap_fall_min_ns
end
let overlap_max_ns = psi_overlap_rise_max_ns
if psi_overlap_fall_max_ns > overlap_max_ns
  let overlap_max_ns = psi_overlap_fall_max_ns
end
echo "gap_min_ns = $&gap_min_ns"
echo "overlap_min_ns = $&overlap_min_ns"
echo "overlap_max_ns = $&overlap_max_ns"
.endc
.end
