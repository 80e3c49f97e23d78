* ----------------------------------------------------------------------------
* core_measure.spice  figures of the core bench
* ----------------------------------------------------------------------------
* Reads the vectors that benches/core.sp saves and the window times that it
* sets. Every figure starts at a sentinel, so a measurement that fails leaves
* it there and no figure is printed.

.control
let missing = 0

* --------------------------------------------------------------- windows ---
* meas averages an empty window to zero, so the windows are checked first
let t_end = vecmax(time)
let t_from = -1
let t_to = -1
let t_last = -1
let t_from = $t_loaded_from
let t_to = $t_loaded_to
let t_last = $t_stop
if t_from < 0
  echo "measure failed: window times missing"
  let missing = missing + 1
end
if t_from >= t_to
  echo "measure failed: window times out of order"
  let missing = missing + 1
end
if t_to > t_last
  echo "measure failed: window ends after the run"
  let missing = missing + 1
end
if t_end < t_last * 0.999
  echo "measure failed: simulation ended before the last window"
  let missing = missing + 1
end

* Drift compares the first and last quarters of the window, whose centres
* lie three quarters of the window apart.
let quarter = (t_to - t_from) / 4
let t_first_to = t_from + quarter
let t_last_from = t_to - quarter

* ------------------------------------------------------------ loaded output ---
let vout_v = -1
let vout_top = -1
let vout_bottom = -1
let vout_first = -1
let vout_last = -1
meas tran vout_v avg v(vout) from=$&t_from to=$&t_to
meas tran vout_top max v(vout) from=$&t_from to=$&t_to
meas tran vout_bottom min v(vout) from=$&t_from to=$&t_to
meas tran vout_first avg v(vout) from=$&t_from to=$&t_first_to
meas tran vout_last avg v(vout) from=$&t_last_from to=$&t_to
let ripple_mv = (vout_top - vout_bottom) * 1000
let vout_drift_mv = abs(vout_last - vout_first) * 1000

* ------------------------------------------------------------ stage nodes ---
let v1_v = -1
let v2_v = -1
let v3_v = -1
meas tran v1_v avg v(v1) from=$&t_from to=$&t_to
meas tran v2_v avg v(v2) from=$&t_from to=$&t_to
meas tran v3_v avg v(v3) from=$&t_from to=$&t_to

* ------------------------------------------------------------- plate pairs ---
* pair is dropped before each stage, so a stage whose plates are missing
* fails its measure and does not reuse the previous stage's values
let plate_pair_v = -1
let pair_1 = -1
let pair_2 = -1
let pair_3 = -1
let pair_4 = -1
let pair = abs(v(xcore.xstage1.plate_a) - v(xcore.xstage1.plate_b))
meas tran pair_1 max pair from=$&t_from to=$&t_to
unlet pair
let pair = abs(v(xcore.xstage2.plate_a) - v(xcore.xstage2.plate_b))
meas tran pair_2 max pair from=$&t_from to=$&t_to
unlet pair
let pair = abs(v(xcore.xstage3.plate_a) - v(xcore.xstage3.plate_b))
meas tran pair_3 max pair from=$&t_from to=$&t_to
unlet pair
let pair = abs(v(xcore.xstage4.plate_a) - v(xcore.xstage4.plate_b))
meas tran pair_4 max pair from=$&t_from to=$&t_to
let plate_pair_v = pair_1
if pair_2 > plate_pair_v
  let plate_pair_v = pair_2
end
if pair_3 > plate_pair_v
  let plate_pair_v = pair_3
end
if pair_4 > plate_pair_v
  let plate_pair_v = pair_4
end

* ------------------------------------------------------------------ report ---
if vout_v < 0
  echo "measure failed: vout_v"
  let missing = missing + 1
end
if vout_bottom < 0
  echo "measure failed: vout_bottom"
  let missing = missing + 1
end
if vout_first < 0
  echo "measure failed: vout_first"
  let missing = missing + 1
end
if vout_last < 0
  echo "measure failed: vout_last"
  let missing = missing + 1
end
if v1_v < 0
  echo "measure failed: v1_v"
  let missing = missing + 1
end
if v2_v < 0
  echo "measure failed: v2_v"
  let missing = missing + 1
end
if v3_v < 0
  echo "measure failed: v3_v"
  let missing = missing + 1
end
if pair_1 < 0
  echo "measure failed: pair_1"
  let missing = missing + 1
end
if pair_2 < 0
  echo "measure failed: pair_2"
  let missing = missing + 1
end
if pair_3 < 0
  echo "measure failed: pair_3"
  let missing = missing + 1
end
if pair_4 < 0
  echo "measure failed: pair_4"
  let missing = missing + 1
end

if missing > 0
  echo "measure_failures = $&missing"
else
  echo "vout_v = $&vout_v"
  echo "vout_drift_mv = $&vout_drift_mv"
  echo "ripple_mv = $&ripple_mv"
  echo "plate_pair_v = $&plate_pair_v"
  echo "v1_v = $&v1_v"
  echo "v2_v = $&v2_v"
  echo "v3_v = $&v3_v"
end
.endc
