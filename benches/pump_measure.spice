* ----------------------------------------------------------------------------
* pump_measure.spice  figures of the whole-pump bench
* ----------------------------------------------------------------------------
* Reads the vectors that benches/pump.sp saves and the window times that it
* sets. Every figure starts at a sentinel, so a measurement that fails leaves
* it there and no figure is printed.

.control
let missing = 0
let half = vecmax(v(vdd_pin)) / 2

* --------------------------------------------------------------- windows ---
* meas averages an empty window to zero, so the windows are checked first
let t_end = vecmax(time)
let windows = vector(7)
let windows[0] = $t_enable
let windows[1] = $t_loaded_from
let windows[2] = $t_loaded_to
let windows[3] = $t_noload_from
let windows[4] = $t_disable
let windows[5] = $t_idle_from
let windows[6] = $t_stop
let step = 0
while step < 6
  if windows[step] >= windows[step + 1]
    echo "measure failed: window times out of order"
    let missing = missing + 1
  end
  let step = step + 1
end
if t_end < windows[6] * 0.999
  echo "measure failed: simulation ended before the last window"
  let missing = missing + 1
end

* ------------------------------------------------------------------ events ---
let t_enabled = -1
let t_disabled = -1
meas tran t_enabled when v(enable)=$&half rise=1
meas tran t_disabled when v(enable)=$&half fall=1

* ------------------------------------------------------------ loaded output ---
let vout_v = -1
let vout_top = -1
let vout_bottom = -1
meas tran vout_v avg v(vout) from=$t_loaded_from to=$t_loaded_to
meas tran vout_top max v(vout) from=$t_loaded_from to=$t_loaded_to
meas tran vout_bottom min v(vout) from=$t_loaded_from to=$t_loaded_to
let ripple_window_mv = (vout_top - vout_bottom) * 1000

* ------------------------------------------------------- ripple per period ---
* Largest peak-to-peak within one clock period, periods counted from the
* start of the loaded window, so the drift of the output stays out of it
let period = -1
if $?t_period
  let period = $t_period
end
let periods = 0
if period > 0
  let periods = floor(($t_loaded_to - $t_loaded_from) / period * (1 + 1e-9))
  if periods < 1
    echo "measure failed: loaded window shorter than one clock period"
    let missing = missing + 1
  end
else
  echo "measure failed: t_period missing or not above zero"
  let missing = missing + 1
end
let ripple_mv = -1
let index = 0
while index < periods
  let period_from = $t_loaded_from + index * period
  let period_to = period_from + period
  let period_top = -1
  let period_bottom = -1
  meas tran period_top max v(vout) from=$&period_from to=$&period_to
  meas tran period_bottom min v(vout) from=$&period_from to=$&period_to
  if period_top < 0
    echo "measure failed: period_top"
    let missing = missing + 1
  end
  if period_bottom < 0
    echo "measure failed: period_bottom"
    let missing = missing + 1
  end
  if (period_top - period_bottom) * 1000 > ripple_mv
    let ripple_mv = (period_top - period_bottom) * 1000
  end
  let index = index + 1
end

* Drift across the loaded window, from the averages of its first and last
* fifths, shows that the output had settled.
let fifth = ($t_loaded_to - $t_loaded_from) / 5
let early_to = $t_loaded_from + fifth
let late_from = $t_loaded_to - fifth
let vout_early = -1
let vout_late = -1
meas tran vout_early avg v(vout) from=$t_loaded_from to=$&early_to
meas tran vout_late avg v(vout) from=$&late_from to=$t_loaded_to
let vout_drift_mv = abs(vout_late - vout_early) * 1000

* ------------------------------------------------------------------- power ---
let supply_power = v(vdd_pin) * (0 - i(vsupply))
let output_power = v(vout) * i(vload)
let supply_w = -1
let output_w = -1
meas tran supply_w avg supply_power from=$t_loaded_from to=$t_loaded_to
meas tran output_w avg output_power from=$t_loaded_from to=$t_loaded_to
let supply_mw = supply_w * 1000
let efficiency_pct = 100 * output_w / supply_w

* ---------------------------------------------------------------- start-up ---
let level_90 = 0.9 * vout_v
let t_90 = -1
meas tran t_90 when v(vout)=$&level_90 rise=1
let startup_ns = (t_90 - t_enabled) * 1e9

* ------------------------------------------------------------- plate pairs ---
let plate_pair_v = -1
let pair_1 = -1
let pair_2 = -1
let pair_3 = -1
let pair_4 = -1
let pair = abs(v(xtop.xcore.xstage1_plate_a) - v(xtop.xcore.xstage1_plate_b))
meas tran pair_1 max pair from=$t_loaded_from to=$t_loaded_to
let pair = abs(v(xtop.xcore.xstage2_plate_a) - v(xtop.xcore.xstage2_plate_b))
meas tran pair_2 max pair from=$t_loaded_from to=$t_loaded_to
let pair = abs(v(xtop.xcore.xstage3_plate_a) - v(xtop.xcore.xstage3_plate_b))
meas tran pair_3 max pair from=$t_loaded_from to=$t_loaded_to
let pair = abs(v(xtop.xcore.xstage4_plate_a) - v(xtop.xcore.xstage4_plate_b))
meas tran pair_4 max pair from=$t_loaded_from to=$t_loaded_to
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

* Plate pairs after disable, from the no-load output, as the phases park
let plate_pair_off_v = -1
let off_1 = -1
let off_2 = -1
let off_3 = -1
let off_4 = -1
let pair = abs(v(xtop.xcore.xstage1_plate_a) - v(xtop.xcore.xstage1_plate_b))
meas tran off_1 max pair from=$t_disable to=$t_stop
let pair = abs(v(xtop.xcore.xstage2_plate_a) - v(xtop.xcore.xstage2_plate_b))
meas tran off_2 max pair from=$t_disable to=$t_stop
let pair = abs(v(xtop.xcore.xstage3_plate_a) - v(xtop.xcore.xstage3_plate_b))
meas tran off_3 max pair from=$t_disable to=$t_stop
let pair = abs(v(xtop.xcore.xstage4_plate_a) - v(xtop.xcore.xstage4_plate_b))
meas tran off_4 max pair from=$t_disable to=$t_stop
let plate_pair_off_v = off_1
if off_2 > plate_pair_off_v
  let plate_pair_off_v = off_2
end
if off_3 > plate_pair_off_v
  let plate_pair_off_v = off_3
end
if off_4 > plate_pair_off_v
  let plate_pair_off_v = off_4
end

* ---------------------------------------------------------- no load, disable ---
let vout_noload_v = -1
meas tran vout_noload_v avg v(vout) from=$t_noload_from to=$t_disable
let level_10 = 0.1 * vout_noload_v
let t_10 = -1
meas tran t_10 when v(vout)=$&level_10 fall=1 td=$t_disable
let discharge_ns = (t_10 - t_disabled) * 1e9
let supply_idle = 1
meas tran supply_idle avg i(vsupply) from=$t_idle_from to=$t_stop
let shutdown_ua = -supply_idle * 1e6

* ------------------------------------------------------------------ report ---
if t_enabled < 0
  echo "measure failed: t_enabled"
  let missing = missing + 1
end
if t_disabled < 0
  echo "measure failed: t_disabled"
  let missing = missing + 1
end
if vout_v < 0
  echo "measure failed: vout_v"
  let missing = missing + 1
end
if vout_bottom < 0
  echo "measure failed: vout_bottom"
  let missing = missing + 1
end
if ripple_mv < 0
  echo "measure failed: ripple_mv"
  let missing = missing + 1
end
if vout_early < 0
  echo "measure failed: vout_early"
  let missing = missing + 1
end
if vout_late < 0
  echo "measure failed: vout_late"
  let missing = missing + 1
end
if supply_w < 0
  echo "measure failed: supply_w"
  let missing = missing + 1
end
if output_w < 0
  echo "measure failed: output_w"
  let missing = missing + 1
end
if t_90 < 0
  echo "measure failed: t_90"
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
if off_4 < 0
  echo "measure failed: off_4"
  let missing = missing + 1
end
if pair_4 < 0
  echo "measure failed: pair_4"
  let missing = missing + 1
end
if vout_noload_v < 0
  echo "measure failed: vout_noload_v"
  let missing = missing + 1
end
if t_10 < 0
  echo "measure failed: t_10"
  let missing = missing + 1
end
if supply_idle > 0
  echo "measure failed: idle supply current flows backwards"
  let missing = missing + 1
end
if t_10 < t_disabled
  echo "measure failed: output below 10 % before disable"
  let missing = missing + 1
end

if missing > 0
  echo "measure_failures = $&missing"
else
  echo "vout_v = $&vout_v"
  echo "startup_ns = $&startup_ns"
  echo "ripple_mv = $&ripple_mv"
  echo "ripple_window_mv = $&ripple_window_mv"
  echo "vout_drift_mv = $&vout_drift_mv"
  echo "supply_mw = $&supply_mw"
  echo "efficiency_pct = $&efficiency_pct"
  echo "plate_pair_v = $&plate_pair_v"
  echo "plate_pair_off_v = $&plate_pair_off_v"
  echo "vout_noload_v = $&vout_noload_v"
  echo "discharge_ns = $&discharge_ns"
  echo "shutdown_ua = $&shutdown_ua"
end
.endc
