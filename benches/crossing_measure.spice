* ----------------------------------------------------------------------------
* crossing_measure.spice  plate-drive crossing level in the whole pump
* ----------------------------------------------------------------------------
* The bench sets t_crossing_from and t_crossing_to around steady pumping.
* Each crossing of xtop.drive1 and xtop.drive2 in that window is read at
* drive1 and given as a fraction of the mean drive swing there. Vectors carry
* a crossing_ prefix, so that the include leaves the bench's own figures
* alone. A measurement that fails prints no figure.

.save v(xtop.drive1) v(xtop.drive2)

.control
let crossing_missing = 0

* --------------------------------------------------------------- window ---
let crossing_end = vecmax(time)
let crossing_from = $t_crossing_from
let crossing_to = $t_crossing_to
if crossing_from >= crossing_to
  echo "measure failed: crossing window times out of order"
  let crossing_missing = crossing_missing + 1
end
if crossing_end < crossing_to * 0.999
  echo "measure failed: simulation ended before the end of the crossing window"
  let crossing_missing = crossing_missing + 1
end

* ---------------------------------------------------------------- levels ---
let crossing_top1 = -1
let crossing_top2 = -1
let crossing_bottom1 = -1
let crossing_bottom2 = -1
meas tran crossing_top1 max v(xtop.drive1) from=$&crossing_from to=$&crossing_to
meas tran crossing_top2 max v(xtop.drive2) from=$&crossing_from to=$&crossing_to
meas tran crossing_bottom1 min v(xtop.drive1) from=$&crossing_from to=$&crossing_to
meas tran crossing_bottom2 min v(xtop.drive2) from=$&crossing_from to=$&crossing_to
let crossing_bottom = (crossing_bottom1 + crossing_bottom2) / 2
let crossing_swing = (crossing_top1 + crossing_top2) / 2 - crossing_bottom
if crossing_top1 < 0
  echo "measure failed: xtop.drive1 levels"
  let crossing_missing = crossing_missing + 1
end
if crossing_top2 < 0
  echo "measure failed: xtop.drive2 levels"
  let crossing_missing = crossing_missing + 1
end
if crossing_top1 - crossing_bottom1 < 0.1
  echo "measure failed: xtop.drive1 does not swing in the crossing window"
  let crossing_missing = crossing_missing + 1
end
if crossing_top2 - crossing_bottom2 < 0.1
  echo "measure failed: xtop.drive2 does not swing in the crossing window"
  let crossing_missing = crossing_missing + 1
end

* ------------------------------------------------------------- crossings ---
* At most one crossing per 0.1 ns of window, so that a drive that chatters
* around the other ends the loop as a failure. Each search starts 1 ns past
* the last crossing, because meas interpolates across the time step that
* holds td and, with the whole pump's coarse steps, found the same crossing
* again and ended the loop after a few crossings.
let crossing_gap = v(xtop.drive1) - v(xtop.drive2)
let crossing_highest = -1
let crossing_lowest = 2
let crossing_count = 0
let crossing_limit = (crossing_to - crossing_from) / 1e-10
let crossing_after = crossing_from
let crossing_more = 1
if crossing_missing > 0
  let crossing_more = 0
end
while crossing_more > 0
  let crossing_time = -1
  meas tran crossing_time when crossing_gap=0 cross=1 td=$&crossing_after
  if crossing_time < 0
    let crossing_more = 0
  else
    if crossing_time <= crossing_after
      echo "measure failed: a drive crossing was found again"
      let crossing_missing = crossing_missing + 1
      let crossing_more = 0
    else
      if crossing_time > crossing_to
        let crossing_more = 0
      else
        let crossing_level = -1
        meas tran crossing_level find v(xtop.drive1) at=$&crossing_time
        let crossing_fraction = (crossing_level - crossing_bottom) / crossing_swing
        if crossing_fraction > crossing_highest
          let crossing_highest = crossing_fraction
        end
        if crossing_fraction < crossing_lowest
          let crossing_lowest = crossing_fraction
        end
        let crossing_count = crossing_count + 1
        let crossing_after = crossing_time + 1e-9
      end
    end
  end
  if crossing_count > crossing_limit
    echo "measure failed: more crossings than the window can hold"
    let crossing_missing = crossing_missing + 1
    let crossing_more = 0
  end
end
if crossing_missing < 1
  if crossing_count < 2
    echo "measure failed: fewer than two drive crossings in the window"
    let crossing_missing = crossing_missing + 1
  end
end

* ---------------------------------------------------------------- report ---
if crossing_missing > 0
  echo "crossing_measure_failures = $&crossing_missing"
else
  echo "drive_crossing_fraction = $&crossing_highest"
  echo "drive_crossing_lowest = $&crossing_lowest"
  echo "drive_crossings = $&crossing_count"
end
.endc
