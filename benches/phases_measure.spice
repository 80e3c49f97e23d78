* ----------------------------------------------------------------------------
* phases_measure.spice  figures of the phases bench
* ----------------------------------------------------------------------------
* Reads v(phase1), v(phase2), v(drive1) and v(drive2) and the times t_from,
* t_to, t_half and t_stop. The window is cut into half periods that start
* at clock edges, and each one must hold exactly the edge pair of that clock
* edge. Every figure starts at a sentinel, so a measurement that fails
* leaves it there and no figure is printed.

.control
let missing = 0

* --------------------------------------------------------------- windows ---
let t_end = vecmax(time)
let from = $t_from
let to = $t_to
let half = $t_half
let last = $t_stop
let edges = floor((to - from) / half + 0.5)
if from >= to
  echo "measure failed: window times out of order"
  let missing = missing + 1
end
if to > last
  echo "measure failed: window ends after t_stop"
  let missing = missing + 1
end
if edges < 2
  echo "measure failed: window holds fewer than two edges"
  let missing = missing + 1
end
if t_end < last * 0.999
  echo "measure failed: simulation ended before the last window"
  let missing = missing + 1
end
if missing > 0
  let edges = 0
end

* ---------------------------------------------------------------- levels ---
let phase1_top = -1
let phase1_bottom = -1
let phase2_top = -1
let phase2_bottom = -1
let drive1_top = -1
let drive1_bottom = -1
let drive2_top = -1
let drive2_bottom = -1
meas tran phase1_top max v(phase1) from=$&from to=$&to
meas tran phase1_bottom min v(phase1) from=$&from to=$&to
meas tran phase2_top max v(phase2) from=$&from to=$&to
meas tran phase2_bottom min v(phase2) from=$&from to=$&to
meas tran drive1_top max v(drive1) from=$&from to=$&to
meas tran drive1_bottom min v(drive1) from=$&from to=$&to
meas tran drive2_top max v(drive2) from=$&from to=$&to
meas tran drive2_bottom min v(drive2) from=$&from to=$&to
let phase1_mid = (phase1_top + phase1_bottom) / 2
let phase2_mid = (phase2_top + phase2_bottom) / 2
let drive1_swing = drive1_top - drive1_bottom
let drive2_swing = drive2_top - drive2_bottom
let drive_top = (drive1_top + drive2_top) / 2
let drive_bottom = (drive1_bottom + drive2_bottom) / 2
let drive_swing = drive_top - drive_bottom
if phase1_top < 0
  echo "measure failed: phase1 levels"
  let missing = missing + 1
end
if phase2_top < 0
  echo "measure failed: phase2 levels"
  let missing = missing + 1
end
if drive1_top < 0
  echo "measure failed: drive1 levels"
  let missing = missing + 1
end
if drive2_top < 0
  echo "measure failed: drive2 levels"
  let missing = missing + 1
end
if drive_swing < 0.1
  echo "measure failed: drives do not swing"
  let missing = missing + 1
end
if missing > 0
  let edges = 0
end

* Elementwise minimum of the two drives
let drive_gap = v(drive1) - v(drive2)
let drive_both = (v(drive1) + v(drive2) - abs(drive_gap)) / 2

* ----------------------------------------------------------------- edges ---
let crossing_fraction = -1
let crossing_lowest = 2
let dead_time = 1
let overlap_count = 0
let rise_time = -1
let fall_time = -1
let delays = vector(4) * 0
let counts = vector(4) * 0

let edge = 0
while edge < edges
  let start = from + edge * half
  let stop = start + half
  let phase1_start = -1
  meas tran phase1_start find v(phase1) at=$&start

  * phase1 and drive1 fall at this edge when phase1 starts high
  if phase1_start > phase1_mid
    set falling = 1
    set rising  = 2
    let fall_mid = phase1_mid
    let rise_mid = phase2_mid
    let fall_bottom = drive1_bottom
    let fall_swing = drive1_swing
    let rise_bottom = drive2_bottom
    let rise_swing = drive2_swing
    let fall_slot = 2
    let rise_slot = 1
  else
    set falling = 2
    set rising  = 1
    let fall_mid = phase2_mid
    let rise_mid = phase1_mid
    let fall_bottom = drive2_bottom
    let fall_swing = drive2_swing
    let rise_bottom = drive1_bottom
    let rise_swing = drive1_swing
    let fall_slot = 3
    let rise_slot = 0
  end
  let fall_half = fall_bottom + fall_swing / 2
  let rise_half = rise_bottom + rise_swing / 2

  * 10 and 90 % of the swing reached in this half period, so that a drive
  * whose rail has not recovered by the next edge is still timed
  let edge_top = -1
  let edge_bottom = -1
  meas tran edge_top max v(drive$falling) from=$&start to=$&stop
  meas tran edge_bottom min v(drive$falling) from=$&start to=$&stop
  let fall_10 = edge_bottom + (edge_top - edge_bottom) * 0.1
  let fall_90 = edge_bottom + (edge_top - edge_bottom) * 0.9
  let edge_top = -1
  let edge_bottom = -1
  meas tran edge_top max v(drive$rising) from=$&start to=$&stop
  meas tran edge_bottom min v(drive$rising) from=$&start to=$&stop
  let rise_10 = edge_bottom + (edge_top - edge_bottom) * 0.1
  let rise_90 = edge_bottom + (edge_top - edge_bottom) * 0.9

  let t_phase_fall = -1
  let t_phase_rise = -1
  let t_drive_fall = -1
  let t_drive_rise = -1
  let t_fall_90 = -1
  let t_fall_10 = -1
  let t_rise_10 = -1
  let t_rise_90 = -1
  let t_cross = -1
  meas tran t_phase_fall when v(phase$falling)=$&fall_mid fall=1 td=$&start
  meas tran t_phase_rise when v(phase$rising)=$&rise_mid rise=1 td=$&start
  meas tran t_drive_fall when v(drive$falling)=$&fall_half fall=1 td=$&start
  meas tran t_drive_rise when v(drive$rising)=$&rise_half rise=1 td=$&start
  meas tran t_fall_90 when v(drive$falling)=$&fall_90 fall=1 td=$&start
  meas tran t_fall_10 when v(drive$falling)=$&fall_10 fall=1 td=$&start
  meas tran t_rise_10 when v(drive$rising)=$&rise_10 rise=1 td=$&start
  meas tran t_rise_90 when v(drive$rising)=$&rise_90 rise=1 td=$&start
  meas tran t_cross when drive_gap=0 cross=1 td=$&start

  * every event of this edge must lie inside its own half period
  let times = vector(9)
  let times[0] = t_phase_fall
  let times[1] = t_phase_rise
  let times[2] = t_drive_fall
  let times[3] = t_drive_rise
  let times[4] = t_fall_90
  let times[5] = t_fall_10
  let times[6] = t_rise_10
  let times[7] = t_rise_90
  let times[8] = t_cross
  if vecmin(times) < start
    echo "measure failed: edge $&edge at $&start has an event missing"
    let missing = missing + 1
  end
  if vecmax(times) > stop
    echo "measure failed: edge $&edge at $&start has an event past its half period"
    let missing = missing + 1
  end

  let cross_level = -1
  meas tran cross_level find v(drive1) at=$&t_cross
  let fraction = (cross_level - drive_bottom) / drive_swing
  if fraction > crossing_fraction
    let crossing_fraction = fraction
  end
  if fraction < crossing_lowest
    let crossing_lowest = fraction
  end

  let gap = t_phase_rise - t_phase_fall
  if gap < dead_time
    let dead_time = gap
  end

  let both_top = -1
  meas tran both_top max drive_both from=$&start to=$&stop
  if both_top > drive_bottom + drive_swing / 2
    let overlap_count = overlap_count + 1
  end

  if t_rise_90 - t_rise_10 > rise_time
    let rise_time = t_rise_90 - t_rise_10
  end
  if t_fall_10 - t_fall_90 > fall_time
    let fall_time = t_fall_10 - t_fall_90
  end

  * chain delays by slot: rise1, rise2, fall1, fall2
  let delays[rise_slot] = delays[rise_slot] + t_drive_rise - t_phase_rise
  let counts[rise_slot] = counts[rise_slot] + 1
  let delays[fall_slot] = delays[fall_slot] + t_drive_fall - t_phase_fall
  let counts[fall_slot] = counts[fall_slot] + 1

  let edge = edge + 1
end

* ------------------------------------------------------------------ skew ---
let skew = -1
if vecmin(counts) > 0
  let means = delays / counts
  let skew = abs(means[0] - means[1])
  if abs(means[2] - means[3]) > skew
    let skew = abs(means[2] - means[3])
  end
else
  echo "measure failed: a chain has no rising or no falling edge"
  let missing = missing + 1
end

* ------------------------------------------------------------------ report ---
if crossing_fraction < 0
  echo "measure failed: crossing_fraction"
  let missing = missing + 1
end
if rise_time < 0
  echo "measure failed: rise_ns"
  let missing = missing + 1
end
if fall_time < 0
  echo "measure failed: fall_ns"
  let missing = missing + 1
end

if missing > 0
  echo "measure_failures = $&missing"
else
  let dead_time_ps = dead_time * 1e12
  let skew_ps = skew * 1e12
  let rise_ns = rise_time * 1e9
  let fall_ns = fall_time * 1e9
  echo "crossing_fraction = $&crossing_fraction"
  echo "crossing_lowest = $&crossing_lowest"
  echo "dead_time_ps = $&dead_time_ps"
  echo "overlap_count = $&overlap_count"
  echo "skew_ps = $&skew_ps"
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
end
.endc
