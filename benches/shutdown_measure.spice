* ----------------------------------------------------------------------------
* shutdown_measure.spice  figures of the stack discharge
* ----------------------------------------------------------------------------
* Reads v0 to vout and the discharge time that the deck sets. Every figure
* starts at a sentinel, so a measurement that fails leaves it there and no
* figure is printed.

.control
let missing = 0

* --------------------------------------------------------------- windows ---
let t_end = vecmax(time)
if $t_discharge >= $t_stop
  echo "measure failed: discharge after the end of the run"
  let missing = missing + 1
end
if t_end < $t_stop * 0.999
  echo "measure failed: simulation ended before the last window"
  let missing = missing + 1
end

* --------------------------------------------------------- time constants ---
* Time from the discharge to 1/e of each node's starting voltage. Each meas
* has a name of its own, because a failed meas brings back its last value.
let start = vector(5)
let tau = vector(5)
let node = 0
while node < 5
  let start[node] = -1
  let tau[node] = -1
  let node = node + 1
end

let start_v0 = -1
let fall_v0 = -1
meas tran start_v0 find v(v0) at=$t_discharge
let start[0] = start_v0
let level = start_v0 / exp(1)
meas tran fall_v0 when v(v0)=$&level fall=1 td=$t_discharge
let tau[0] = fall_v0 - $t_discharge

let start_v1 = -1
let fall_v1 = -1
meas tran start_v1 find v(v1) at=$t_discharge
let start[1] = start_v1
let level = start_v1 / exp(1)
meas tran fall_v1 when v(v1)=$&level fall=1 td=$t_discharge
let tau[1] = fall_v1 - $t_discharge

let start_v2 = -1
let fall_v2 = -1
meas tran start_v2 find v(v2) at=$t_discharge
let start[2] = start_v2
let level = start_v2 / exp(1)
meas tran fall_v2 when v(v2)=$&level fall=1 td=$t_discharge
let tau[2] = fall_v2 - $t_discharge

let start_v3 = -1
let fall_v3 = -1
meas tran start_v3 find v(v3) at=$t_discharge
let start[3] = start_v3
let level = start_v3 / exp(1)
meas tran fall_v3 when v(v3)=$&level fall=1 td=$t_discharge
let tau[3] = fall_v3 - $t_discharge

let start_vout = -1
let fall_vout = -1
meas tran start_vout find v(vout) at=$t_discharge
let start[4] = start_vout
let level = start_vout / exp(1)
meas tran fall_vout when v(vout)=$&level fall=1 td=$t_discharge
let tau[4] = fall_vout - $t_discharge

let tau_mean = mean(tau)
let tau_spread_pct = 100 * (vecmax(tau) - vecmin(tau)) / tau_mean

* -------------------------------------------------------------- stage gaps ---
* largest step between neighbouring nodes while the stack falls
let gaps = vector(4)
let gap_0 = -1
let gap = v(v1) - v(v0)
meas tran gap_0 max gap from=$t_discharge to=$t_stop
let gaps[0] = gap_0
let gap_1 = -1
let gap = v(v2) - v(v1)
meas tran gap_1 max gap from=$t_discharge to=$t_stop
let gaps[1] = gap_1
let gap_2 = -1
let gap = v(v3) - v(v2)
meas tran gap_2 max gap from=$t_discharge to=$t_stop
let gaps[2] = gap_2
let gap_3 = -1
let gap = v(vout) - v(v3)
meas tran gap_3 max gap from=$t_discharge to=$t_stop
let gaps[3] = gap_3
let stage_gap_v = vecmax(gaps)

* ------------------------------------------------------------------ report ---
if vecmin(start) <= 0
  echo "measure failed: a node was not charged at the discharge"
  let missing = missing + 1
end
if vecmin(tau) <= 0
  echo "measure failed: a node did not fall to 1/e"
  let missing = missing + 1
end
if vecmin(gaps) < 0
  echo "measure failed: stage gap"
  let missing = missing + 1
end

if missing > 0
  echo "measure_failures = $&missing"
else
  let vout_start_v = start[4]
  let tau_v0_ns = tau[0] * 1e9
  let tau_v1_ns = tau[1] * 1e9
  let tau_v2_ns = tau[2] * 1e9
  let tau_v3_ns = tau[3] * 1e9
  let tau_vout_ns = tau[4] * 1e9
  echo "vout_start_v = $&vout_start_v"
  echo "tau_v0_ns = $&tau_v0_ns"
  echo "tau_v1_ns = $&tau_v1_ns"
  echo "tau_v2_ns = $&tau_v2_ns"
  echo "tau_v3_ns = $&tau_v3_ns"
  echo "tau_vout_ns = $&tau_vout_ns"
  echo "tau_spread_pct = $&tau_spread_pct"
  echo "stage_gap_v = $&stage_gap_v"
end
.endc
