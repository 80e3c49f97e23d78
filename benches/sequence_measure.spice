* ----------------------------------------------------------------------------
* sequence_measure.spice  figures of the mode-change bench
* ----------------------------------------------------------------------------
* Reads the vectors that benches/sequence.sp saves and the event times that
* it sets. Every figure starts at a sentinel, so a measurement that fails
* leaves it there and no figure is printed.

.control
let missing = 0

* --------------------------------------------------------------- windows ---
let t_end = vecmax(time)
let events = vector(6)
let events[0] = $t_disable
let events[1] = $t_reenable
let events[2] = $t_clock_stop
let events[3] = $t_stop_off
let events[4] = $t_left_from
let events[5] = $t_stop
let step = 0
while step < 5
  if events[step] >= events[step + 1]
    echo "measure failed: event times out of order"
    let missing = missing + 1
  end
  let step = step + 1
end
if t_end < events[5] * 0.999
  echo "measure failed: simulation ended before the last window"
  let missing = missing + 1
end

* ------------------------------------------------------- output at events ---
let vout_disable_v = -1
let vout_reenable_v = -1
let vout_stop_v = -1
meas tran vout_disable_v find v(vout) at=$t_disable
meas tran vout_reenable_v find v(vout) at=$t_reenable
meas tran vout_stop_v find v(vout) at=$t_clock_stop
let reenable_fraction = vout_reenable_v / vout_disable_v

* ------------------------------------------------------------- plate pairs ---
* Largest pair of any stage from the re-enable to the clock stop, and from
* the clock stop to the end. Each meas has a name of its own, because a
* failed meas brings back its last value.
let pair_reenable = vector(4)
let pair_stop = vector(4)
let stage = 0
while stage < 4
  let pair_reenable[stage] = -1
  let pair_stop[stage] = -1
  let stage = stage + 1
end
let pair = abs(v(xtop.xcore.xstage1_plate_a) - v(xtop.xcore.xstage1_plate_b))
let reenable_1 = -1
meas tran reenable_1 max pair from=$t_reenable to=$t_clock_stop
let pair_reenable[0] = reenable_1
let stop_1 = -1
meas tran stop_1 max pair from=$t_clock_stop to=$t_stop
let pair_stop[0] = stop_1
let pair = abs(v(xtop.xcore.xstage2_plate_a) - v(xtop.xcore.xstage2_plate_b))
let reenable_2 = -1
meas tran reenable_2 max pair from=$t_reenable to=$t_clock_stop
let pair_reenable[1] = reenable_2
let stop_2 = -1
meas tran stop_2 max pair from=$t_clock_stop to=$t_stop
let pair_stop[1] = stop_2
let pair = abs(v(xtop.xcore.xstage3_plate_a) - v(xtop.xcore.xstage3_plate_b))
let reenable_3 = -1
meas tran reenable_3 max pair from=$t_reenable to=$t_clock_stop
let pair_reenable[2] = reenable_3
let stop_3 = -1
meas tran stop_3 max pair from=$t_clock_stop to=$t_stop
let pair_stop[2] = stop_3
let pair = abs(v(xtop.xcore.xstage4_plate_a) - v(xtop.xcore.xstage4_plate_b))
let reenable_4 = -1
meas tran reenable_4 max pair from=$t_reenable to=$t_clock_stop
let pair_reenable[3] = reenable_4
let stop_4 = -1
meas tran stop_4 max pair from=$t_clock_stop to=$t_stop
let pair_stop[3] = stop_4
let plate_pair_reenable_v = vecmax(pair_reenable)
let plate_pair_stop_v = vecmax(pair_stop)
if vecmin(pair_reenable) < 0
  echo "measure failed: plate pair after re-enable"
  let missing = missing + 1
end
if vecmin(pair_stop) < 0
  echo "measure failed: plate pair after the clock stop"
  let missing = missing + 1
end

* --------------------------------------------------------- stack left over ---
* highest stage node at the end, after the disable with the clock stopped
let left = vector(4)
let left[0] = -1
let left[1] = -1
let left[2] = -1
let left[3] = -1
let left_0 = -1
meas tran left_0 max v(xtop.v1) from=$t_left_from to=$t_stop
let left[0] = left_0
let left_1 = -1
meas tran left_1 max v(xtop.v2) from=$t_left_from to=$t_stop
let left[1] = left_1
let left_2 = -1
meas tran left_2 max v(xtop.v3) from=$t_left_from to=$t_stop
let left[2] = left_2
let left_3 = -1
meas tran left_3 max v(vout) from=$t_left_from to=$t_stop
let left[3] = left_3
let stack_left_v = vecmax(left)

* run must have fallen without a clock edge
let run_left_v = -1
meas tran run_left_v max v(xtop.run) from=$t_left_from to=$t_stop

* ------------------------------------------------------------------ report ---
if vout_disable_v <= 0
  echo "measure failed: vout_disable_v"
  let missing = missing + 1
end
if vout_reenable_v < 0
  echo "measure failed: vout_reenable_v"
  let missing = missing + 1
end
if vout_stop_v < 0
  echo "measure failed: vout_stop_v"
  let missing = missing + 1
end
if vecmin(left) < -0.5
  echo "measure failed: stack left over"
  let missing = missing + 1
end
if run_left_v < -0.5
  echo "measure failed: run_left_v"
  let missing = missing + 1
end

if missing > 0
  echo "measure_failures = $&missing"
else
  echo "vout_disable_v = $&vout_disable_v"
  echo "vout_reenable_v = $&vout_reenable_v"
  echo "reenable_fraction = $&reenable_fraction"
  echo "vout_stop_v = $&vout_stop_v"
  echo "plate_pair_reenable_v = $&plate_pair_reenable_v"
  echo "plate_pair_stop_v = $&plate_pair_stop_v"
  echo "stack_left_v = $&stack_left_v"
  echo "run_left_v = $&run_left_v"
end
.endc
