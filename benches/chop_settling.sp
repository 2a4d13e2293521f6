* HOLIS-C settling after each chop edge at half scale, both ranges
* ============================================================================
* chop_settling.sp    settling after each chop edge
* ============================================================================

.include benches/chop_fixture.spice

* CHOP at 100 kHz, phase 1 first. After two periods, each of the next four
* edges is judged from 1.25 us after it to the end of its half period,
* against OUT's level over the last 50 ns of that half period.
.param range_level = 0
.param input_dc = 1.5u
iin     iin         0     dc {input_dc}
csense  iin         0     3p
rsource iin         vref  10meg
vrange  range_drive 0     dc {range_level*vdd}
ven     en_drive    0     dc {vdd}
vchop   chop_drive  0     pulse(0 {vdd} 5u 1n 1n 4.999u 10u)

.control
set num_threads=1
set settle_worst = 0

foreach level 0 1
  alterparam range_level = $level
  if $level = 0
    set name = high
    alterparam input_dc = 1.5u
  else
    set name = low
    alterparam input_dc = 15u
  end
  reset
  save v(out) v(vref)
  tran 10n 40u 0 10n

  let worst = 0
  let step_v = 0
  foreach edge 20e-6 25e-6 30e-6 35e-6
    let start = $edge + 1.25e-6
    let settled = $edge + 4.95e-6
    let stop = $edge + 5e-6
    meas tran level avg v(out) from=$&settled to=$&stop
    meas tran top max v(out) from=$&start to=$&stop
    meas tran bottom min v(out) from=$&start to=$&stop
    meas tran reference avg v(vref) from=$&settled to=$&stop
    let step_v = level - reference
    let error = top - level
    if level - bottom > error
      let error = level - bottom
    end
    if error > worst
      let worst = error
    end
  end
  let settle_pct = worst/step_v*100
  echo "settle_{$name}_pct = $&settle_pct"
  if settle_pct > $settle_worst
    set settle_worst = $&settle_pct
  end
end
echo "settle_pct = $settle_worst"
.endc
.end
