* ----------------------------------------------------------------------------
* comparator_measure.spice  offset, decision time and idle current figures
* ----------------------------------------------------------------------------
* Reads clock, sense, vref, above, vdd and i(vsupply), and the window times
* that the deck sets. Every figure starts at a sentinel and has its own count
* of failures, so a figure that cannot be measured is not printed while the
* others still are.

.control
let missing = 0
let offset_missing = 0
let decision_missing = 0
let idle_missing = 0

* --------------------------------------------------------------- windows ---
let t_end = vecmax(time)
if $t_up_start >= $t_up_stop | $t_up_stop > $t_down_start | $t_down_start >= $t_down_stop
  echo "measure failed: ramp windows out of order"
  let missing = missing + 1
end
if $t_down_stop > $t_decision_start | $t_decision_start >= $t_decision_stop
  echo "measure failed: decision window out of order"
  let missing = missing + 1
end
if $t_decision_stop > $t_high_from | $t_high_from >= $t_high_to | $t_high_to > $t_low_from
  echo "measure failed: idle windows out of order"
  let missing = missing + 1
end
if $t_low_from >= $t_low_to | $t_low_to > $t_stop
  echo "measure failed: idle windows out of order"
  let missing = missing + 1
end
if t_end < $t_stop * 0.999
  echo "measure failed: simulation ended before the last window"
  let missing = missing + 1
end

* ---------------------------------------------------------------- inputs ---
let seen_clock = -1e3
let seen_sense = -1e3
let seen_vref = -1e3
let seen_above = -1e3
let seen_supply = -1e3
meas tran seen_clock max v(clock)
meas tran seen_sense max v(sense)
meas tran seen_vref max v(vref)
meas tran seen_above max v(above)
meas tran seen_supply max i(vsupply)
if seen_clock < -999 | seen_sense < -999 | seen_vref < -999 | seen_above < -999 | seen_supply < -999
  echo "measure failed: an input vector is missing"
  let missing = missing + 1
end

* ----------------------------------------------------------- logic level ---
let vdd_level = -1
meas tran vdd_level avg v(vdd) from=$t_up_start to=$t_up_stop
let half = vdd_level / 2
if vdd_level <= 0
  echo "measure failed: no supply level"
  let missing = missing + 1
end

* ---------------------------------------------------------------- offset ---
* Each clock edge in a ramp is one decision of its edge path, read from above
* at 0.9 of the interval to the next edge and paired with sense - vref at the
* edge. The trip of a path is the midpoint of the two neighbouring decisions
* that differ. Exactly one change is accepted, in the direction of the ramp.
* Index 0 is the rising-edge path, 1 the falling-edge path.
let trips = 0 * vector(4)
let ramp = 0
while ramp < 2 & missing = 0
  if ramp = 0
    let t_from = $t_up_start
    let t_to = $t_up_stop
  else
    let t_from = $t_down_start
    let t_to = $t_down_stop
  end
  let seen = 0 * vector(2)
  let changes = 0 * vector(2)
  let wrong = 0 * vector(2)
  let last_decision = 0 * vector(2)
  let last_difference = 0 * vector(2)

  let edge_time = -1
  meas tran edge_time when v(clock)=$&half cross=1 td=$&t_from
  if edge_time < 0
    let offset_missing = offset_missing + 1
  end
  while edge_time > 0 & edge_time < t_to
    let next_time = -1
    let search_from = edge_time + 10p
    meas tran next_time when v(clock)=$&half cross=1 td=$&search_from
    if next_time <= edge_time
      let offset_missing = offset_missing + 1
      break
    end
    let phase_time = edge_time + 0.5 * (next_time - edge_time)
    let read_time = edge_time + 0.9 * (next_time - edge_time)
    let clock_phase = -1
    let above_read = -1
    let sense_edge = -1
    let vref_edge = -1
    meas tran clock_phase find v(clock) at=$&phase_time
    meas tran above_read find v(above) at=$&read_time
    meas tran sense_edge find v(sense) at=$&edge_time
    meas tran vref_edge find v(vref) at=$&edge_time
    if clock_phase < -0.5 | above_read < -0.5 | sense_edge < -0.5 | vref_edge < -0.5
      let offset_missing = offset_missing + 1
      break
    end

    let path = 1
    if clock_phase > half
      let path = 0
    end
    let decision = 0
    if above_read > half
      let decision = 1
    end
    let difference = sense_edge - vref_edge
    if seen[path] > 0 & decision <> last_decision[path]
      let changes[path] = changes[path] + 1
      let trips[2 * ramp + path] = 0.5 * (difference + last_difference[path])
      if decision = ramp
        let wrong[path] = wrong[path] + 1
      end
    end
    let seen[path] = seen[path] + 1
    let last_decision[path] = decision
    let last_difference[path] = difference
    let edge_time = next_time
  end

  let path = 0
  while path < 2
    if seen[path] < 2
      echo "measure failed: too few clock edges in a ramp"
      let offset_missing = offset_missing + 1
    else
      if changes[path] <> 1
        echo "measure failed: an edge path did not change its decision exactly once in a ramp"
        let offset_missing = offset_missing + 1
      end
      if wrong[path] > 0
        echo "measure failed: a decision moved against the ramp"
        let offset_missing = offset_missing + 1
      end
    end
    let path = path + 1
  end
  let ramp = ramp + 1
end
if offset_missing > 0
  echo "measure failed: offset"
end

* --------------------------------------------------------- decision time ---
* Each crossing of sense through vref in the window is one swap. Its delay
* runs from the next clock edge to above crossing half the supply. The state
* of above is checked at the swap, at the edge and one edge later, so that no
* meas is started that can fail. A late answer to the edge before the swap
* then counts as a failure to follow. Index: 2 x
* (falling edge) + (swap down).
let swing = v(sense) - v(vref)
let delays = 0 * vector(4)
let combination_seen = 0 * vector(4)
let swap_count = 0
let swap_time = 0
let search_from = $t_decision_start
while swap_time >= 0 & missing = 0
  let swing_top = 0
  let swing_bottom = 0
  meas tran swing_top max swing from=$&search_from to=$t_decision_stop
  meas tran swing_bottom min swing from=$&search_from to=$t_decision_stop
  if swing_top <= 0 | swing_bottom >= 0
    break
  end
  let swap_time = -1
  meas tran swap_time when swing=0 cross=1 td=$&search_from
  if swap_time < 0 | swap_time > $t_decision_stop
    break
  end
  let swap_count = swap_count + 1

  let edge_time = -1
  let next_time = -1
  let after_swap = swap_time + 10p
  meas tran edge_time when v(clock)=$&half cross=1 td=$&after_swap
  let after_edge = edge_time + 10p
  meas tran next_time when v(clock)=$&half cross=1 td=$&after_edge
  if edge_time < 0 | next_time <= edge_time
    echo "measure failed: no clock edge after a swap"
    let decision_missing = decision_missing + 1
    break
  end
  let phase_time = edge_time + 0.5 * (next_time - edge_time)
  let settle_time = swap_time + 0.5 * (edge_time - swap_time)
  let clock_phase = -1
  let swing_after = 0
  let above_before = -1
  let above_at_edge = -1
  let above_after = -1
  meas tran clock_phase find v(clock) at=$&phase_time
  meas tran swing_after find swing at=$&settle_time
  meas tran above_before find v(above) at=$&swap_time
  meas tran above_at_edge find v(above) at=$&edge_time
  meas tran above_after find v(above) at=$&next_time

  let edge_kind = 1
  if clock_phase > half
    let edge_kind = 0
  end
  if swing_after > 0
    let swap_kind = 0
    let followed = above_before lt half & above_at_edge lt half & above_after gt half
  else
    let swap_kind = 1
    let followed = above_before gt half & above_at_edge gt half & above_after lt half
  end
  if clock_phase < -0.5 | above_before < -0.5 | above_at_edge < -0.5 | above_after < -0.5
    let followed = 0
  end
  if followed = 0
    echo "measure failed: above did not follow a swap within one half period"
    let decision_missing = decision_missing + 1
  else
    let answer_time = -1
    if swap_kind = 0
      meas tran answer_time when v(above)=$&half rise=1 td=$&edge_time
    else
      meas tran answer_time when v(above)=$&half fall=1 td=$&edge_time
    end
    if answer_time < edge_time
      let decision_missing = decision_missing + 1
    else
      let index = 2 * edge_kind + swap_kind
      let combination_seen[index] = combination_seen[index] + 1
      if answer_time - edge_time > delays[index]
        let delays[index] = answer_time - edge_time
      end
    end
  end
  let search_from = swap_time + 10p
end
if vecmin(combination_seen) < 1
  echo "measure failed: decision window lacks a swap up or down before a rising or a falling edge"
  let decision_missing = decision_missing + 1
end

* ------------------------------------------------------------ idle current ---
* Supply current with the clock stopped high, then low. Each window must see
* the clock at the level it names at both ends.
let clock_high_from = -1
let clock_high_to = -1
let clock_low_from = -1
let clock_low_to = -1
meas tran clock_high_from find v(clock) at=$t_high_from
meas tran clock_high_to find v(clock) at=$t_high_to
meas tran clock_low_from find v(clock) at=$t_low_from
meas tran clock_low_to find v(clock) at=$t_low_to
if clock_high_from < half | clock_high_to < half
  echo "measure failed: clock not stopped high in its window"
  let idle_missing = idle_missing + 1
end
if clock_low_from > half | clock_low_to > half | clock_low_from < -0.5 | clock_low_to < -0.5
  echo "measure failed: clock not stopped low in its window"
  let idle_missing = idle_missing + 1
end
let supply_high = 1
let supply_low = 1
meas tran supply_high avg i(vsupply) from=$t_high_from to=$t_high_to
meas tran supply_low avg i(vsupply) from=$t_low_from to=$t_low_to
if supply_high > 0 | supply_low > 0
  echo "measure failed: supply current"
  let idle_missing = idle_missing + 1
end

* ------------------------------------------------------------------ report ---
if missing > 0
  echo "measure_failures = $&missing"
else
  if offset_missing = 0
    let offset_mv = 1000 * vecmax(abs(trips))
    echo "offset_mv = $&offset_mv"
  else
    echo "offset_failures = $&offset_missing"
  end
  if decision_missing = 0
    let decision_ns = 1e9 * vecmax(delays)
    echo "decision_ns = $&decision_ns"
  else
    echo "decision_failures = $&decision_missing"
  end
  if idle_missing = 0
    let idle_high_na = -1e9 * supply_high
    let idle_low_na = -1e9 * supply_low
    let idle_na = idle_high_na
    if idle_low_na > idle_na
      let idle_na = idle_low_na
    end
    echo "idle_na = $&idle_na"
  else
    echo "idle_failures = $&idle_missing"
  end
end
.endc
