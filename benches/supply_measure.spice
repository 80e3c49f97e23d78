* ----------------------------------------------------------------------------
* supply_measure.spice  figures of the driver-supply bench
* ----------------------------------------------------------------------------
* Reads v(vdd), v(vdrive) and i(vheader), the current into the supply block,
* and the window times t_first_from, t_first_to (first segment alone),
* t_all_from, t_all_to (every segment on) and t_stop. Every figure starts at
* a sentinel, so a measurement that fails leaves it there and no figure is
* printed.

.control
let missing = 0

* --------------------------------------------------------------- windows ---
* meas averages an empty window to zero, so the windows are checked first
let t_end = vecmax(time)
let windows = vector(5)
let windows[0] = $t_first_from
let windows[1] = $t_first_to
let windows[2] = $t_all_from
let windows[3] = $t_all_to
let windows[4] = $t_stop
if windows[0] >= windows[1]
  echo "measure failed: window times out of order"
  let missing = missing + 1
end
if windows[1] > windows[2]
  echo "measure failed: window times out of order"
  let missing = missing + 1
end
if windows[2] >= windows[3]
  echo "measure failed: window times out of order"
  let missing = missing + 1
end
if windows[3] > windows[4]
  echo "measure failed: window times out of order"
  let missing = missing + 1
end
if t_end < windows[4] * 0.999
  echo "measure failed: simulation ended before the last window"
  let missing = missing + 1
end

* ------------------------------------------------------ every segment on ---
let vdrive_v = -1
let vdrive_top = -1
let vdrive_bottom = -1
let vdd_v = -1
meas tran vdrive_v avg v(vdrive) from=$t_all_from to=$t_all_to
meas tran vdrive_top max v(vdrive) from=$t_all_from to=$t_all_to
meas tran vdrive_bottom min v(vdrive) from=$t_all_from to=$t_all_to
meas tran vdd_v avg v(vdd) from=$t_all_from to=$t_all_to
let drop_pct = 100 * (vdd_v - vdrive_v) / vdd_v
let vdrive_ripple_mv = (vdrive_top - vdrive_bottom) * 1000

* ---------------------------------------------------- first segment alone ---
let first_segment = -1
meas tran first_segment avg i(vheader) from=$t_first_from to=$t_first_to
let first_segment_ma = first_segment * 1000

* ------------------------------------------------------------------ report ---
if vdrive_v <= 0
  echo "measure failed: vdrive_v"
  let missing = missing + 1
end
if vdrive_bottom <= 0
  echo "measure failed: vdrive_bottom"
  let missing = missing + 1
end
if vdd_v <= 0
  echo "measure failed: vdd_v"
  let missing = missing + 1
end
if first_segment <= 0
  echo "measure failed: first_segment_ma"
  let missing = missing + 1
end

if missing > 0
  echo "measure_failures = $&missing"
else
  echo "vdrive_v = $&vdrive_v"
  echo "drop_pct = $&drop_pct"
  echo "vdrive_ripple_mv = $&vdrive_ripple_mv"
  echo "first_segment_ma = $&first_segment_ma"
end
.endc
