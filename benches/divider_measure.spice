* ----------------------------------------------------------------------------
* divider_measure.spice  figures of the output divider taps
* ----------------------------------------------------------------------------
* Reads vout, sense and i(vout) with the select windows that the deck sets.
* Every figure starts at a sentinel, so a measurement that fails leaves it
* there and no figure is printed.
* The comparator kicks sense at every clock edge (every t_half), so sense is
* read t_lead before an edge, where the comparator samples it. Every reading
* time in the deck lies on an edge.

.control
let missing = 0

* --------------------------------------------------------------- windows ---
let t_end = vecmax(time)
if t_end < $t_stop * 0.999
  echo "measure failed: simulation ended before the last window"
  let missing = missing + 1
end
if $t_top >= $t_stop
  echo "measure failed: 9.5 V reading after the end of the run"
  let missing = missing + 1
end

* ----------------------------------------------------------------- ratios ---
* sense over vout at the end of each level, one select after another, with
* sense averaged over the last two edges of the level. Each meas has a name
* of its own, because a failed meas brings back its last value.
let ideal = vector(4)
let ideal[0] = 1.2 / 6.0
let ideal[1] = 1.2 / 6.25
let ideal[2] = 1.2 / 6.5
let ideal[3] = 1.2 / 6.75
let ratio = vector(4)
let index = 0
foreach t_read $t_ratio
  set tap = "$&index"
  let t_late = $t_read - $t_lead
  let t_early = t_late - $t_half
  let ratio_sense_$tap = -1
  let ratio_early_$tap = -1
  let ratio_vout_$tap = -1
  meas tran ratio_sense_$tap find v(sense) at=$&t_late
  meas tran ratio_early_$tap find v(sense) at=$&t_early
  meas tran ratio_vout_$tap find v(vout) at=$&t_late
  if ratio_vout_$tap > 0 & ratio_early_$tap > 0
    let ratio[index] = (ratio_sense_$tap + ratio_early_$tap) / 2 / ratio_vout_$tap
  else
    let ratio[index] = -1
  end
  let index = index + 1
end
if index <> 4
  echo "measure failed: four ratio readings expected"
  let missing = missing + 1
end
let ratio_error = abs(ratio / ideal - 1)
let ratio_error_pct = 100 * vecmax(ratio_error)

* ------------------------------------------------------------ 9.5 V budget ---
let tap_max = -1
let top_vout = -1
let t_top_read = $t_top - $t_lead
meas tran tap_max find v(sense) at=$&t_top_read
meas tran top_vout find v(vout) at=$&t_top_read
if top_vout < 9.4
  echo "measure failed: vout is not at its 9.5 V budget"
  let missing = missing + 1
end

* ---------------------------------------------------------- string current ---
let current = 0
let current_vout = -1
meas tran current find i(vout) at=$t_current
meas tran current_vout find v(vout) at=$t_current
let current_ua = -1e6 * current
if abs(current_vout - 6.75) > 0.01
  echo "measure failed: vout is not at 6.75 V for the current"
  let missing = missing + 1
end

* ----------------------------------------------------------------- settling ---
* Each step starts on an edge and is held for t_hold, an even number of half
* periods, and the sense readings at its end are the final values. The two
* edges have final values of their own, because the two comparator cores
* leave sense slightly apart. The settling time is the time from the step to
* the first edge from which every later edge reads within 1 % of the step
* from its final value. A tap that moves against vout, or not at all, fails.
let step_count = 0
foreach t_step $t_steps
  let step_count = step_count + 1
end
let settle = vector(step_count)
let ups = 0
let downs = 0
let edges = floor($t_hold / $t_half + 0.5)
let index = 0
foreach t_step $t_steps
  set step = "$&index"
  let t_before = $t_step - $t_lead
  let t_final = $t_step + $t_hold - $t_lead
  let t_final_other = t_final - $t_half
  let before_$step = -1e9
  let final_$step = -1e9
  let final_other_$step = -1e9
  let vout_before_$step = -1e9
  let vout_final_$step = -1e9
  meas tran before_$step find v(sense) at=$&t_before
  meas tran final_$step find v(sense) at=$&t_final
  meas tran final_other_$step find v(sense) at=$&t_final_other
  meas tran vout_before_$step find v(vout) at=$&t_before
  meas tran vout_final_$step find v(vout) at=$&t_final
  let rise = final_$step - before_$step
  let vout_rise = vout_final_$step - vout_before_$step
  let settle[index] = -1
  if vout_rise > 0
    let ups = ups + 1
  end
  if vout_rise < 0
    let downs = downs + 1
  end
  if rise * vout_rise > 0 & final_other_$step > -1e8 & abs(edges / 2 - floor(edges / 2)) < 0.01
    let band = 0.01 * abs(rise)
    let settle[index] = $t_hold
    let edge = edges - 1
    while edge > 0
      let t_edge = $t_step + edge * $t_half - $t_lead
      let reading = -1e9
      meas tran reading find v(sense) at=$&t_edge
      if abs(edge / 2 - floor(edge / 2)) < 0.01
        let distance = abs(reading - final_$step)
      else
        let distance = abs(reading - final_other_$step)
      end
      if distance > band | reading < -1e8
        break
      end
      let settle[index] = t_edge - $t_step
      let edge = edge - 1
    end
  else
    echo "measure failed: sense did not follow the vout step at $t_step"
    let missing = missing + 1
  end
  let index = index + 1
end
if ups < 1 | downs < 1
  echo "measure failed: an up and a down step expected"
  let missing = missing + 1
end
let settle_ns = 1e9 * vecmax(settle)

* ---------------------------------------------------------------- kickback ---
* With vout held, the largest excursion of sense from its reading before an
* edge until just before the next edge, over the edges of the t_kick window.
let kickback = -1
let kick_from = $t_kick_from
let kick_to = $t_kick_to
let edge_count = floor((kick_to - kick_from) / $t_half + 0.5)
let kick_vout_from = -1e9
let kick_vout_to = -1e9
meas tran kick_vout_from find v(vout) at=$&kick_from
meas tran kick_vout_to find v(vout) at=$&kick_to
if abs(kick_vout_to - kick_vout_from) > 1m | edge_count < 1
  echo "measure failed: vout is not held in the kickback window"
  let missing = missing + 1
else
  let edge = 0
  while edge < edge_count
    let t_edge = kick_from + edge * $t_half
    let t_pre = t_edge - $t_lead
    let t_next = t_edge + $t_half - $t_lead
    let kick_pre = -1e9
    let kick_high = -1e9
    let kick_low = 1e9
    meas tran kick_pre find v(sense) at=$&t_pre
    meas tran kick_high max v(sense) from=$&t_edge to=$&t_next
    meas tran kick_low min v(sense) from=$&t_edge to=$&t_next
    if kick_pre < -1e8 | kick_high < -1e8 | kick_low > 1e8
      let kickback = -1
      break
    end
    let kick_up = kick_high - kick_pre
    let kick_down = kick_pre - kick_low
    if kick_up > kickback
      let kickback = kick_up
    end
    if kick_down > kickback
      let kickback = kick_down
    end
    let edge = edge + 1
  end
end
let kickback_mv = 1e3 * kickback

* ------------------------------------------------------------------ report ---
if vecmin(ratio) <= 0
  echo "measure failed: ratio"
  let missing = missing + 1
end
if tap_max <= 0
  echo "measure failed: tap at 9.5 V"
  let missing = missing + 1
end
if current_ua <= 0
  echo "measure failed: string current"
  let missing = missing + 1
end
if vecmin(settle) <= 0
  echo "measure failed: a step did not settle"
  let missing = missing + 1
end
if kickback < 0
  echo "measure failed: kickback"
  let missing = missing + 1
end

if missing > 0
  echo "measure_failures = $&missing"
else
  let ratio0 = ratio[0]
  let ratio1 = ratio[1]
  let ratio2 = ratio[2]
  let ratio3 = ratio[3]
  let tap_max_v = tap_max
  echo "ratio0 = $&ratio0"
  echo "ratio1 = $&ratio1"
  echo "ratio2 = $&ratio2"
  echo "ratio3 = $&ratio3"
  echo "ratio_error_pct = $&ratio_error_pct"
  echo "tap_max_v = $&tap_max_v"
  echo "current_ua = $&current_ua"
  echo "settle_ns = $&settle_ns"
  echo "kickback_mv = $&kickback_mv"
end
.endc
