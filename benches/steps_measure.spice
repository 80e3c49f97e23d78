* ----------------------------------------------------------------------------
* steps_measure.spice  plate pairs and stage voltages in each window
* ----------------------------------------------------------------------------
* Reads the window edges that the deck sets in the vector edges. Every meas
* has a name of its own, because a failed meas brings back its last value.

.control
let missing = 0
let windows = length(edges) - 1
let t_end = vecmax(time)
if t_end < edges[windows] * 0.999
  echo "measure failed: simulation ended before the last window"
  let missing = missing + 1
end
let window = 0
while window < windows
  if edges[window] >= edges[window + 1]
    echo "measure failed: window edges out of order"
    let missing = missing + 1
  end
  let window = window + 1
end

let pair1 = abs(v(xtop.xcore.xstage1_plate_a) - v(xtop.xcore.xstage1_plate_b))
let pair2 = abs(v(xtop.xcore.xstage2_plate_a) - v(xtop.xcore.xstage2_plate_b))
let pair3 = abs(v(xtop.xcore.xstage3_plate_a) - v(xtop.xcore.xstage3_plate_b))
let pair4 = abs(v(xtop.xcore.xstage4_plate_a) - v(xtop.xcore.xstage4_plate_b))
let node1 = v(xtop.v1)
let node2 = v(xtop.v2)
let node3 = v(xtop.v3)
let node4 = v(vout)

* ------------------------------------------------------------- per window ---
let plate_pair_v = vector(windows)
let window = 0
while window < windows
  let from = edges[window]
  let to = edges[window + 1]
  let pairs = vector(4)
  let stage = 0
  while stage < 4
    let number = stage + 1
    set pair_name = "pair_{$&window}_{$&number}"
    set node_name = "node_{$&window}_{$&number}"
    let $pair_name = -1
    let $node_name = -1
    meas tran $pair_name max pair{$&number} from=$&from to=$&to
    meas tran $node_name avg node{$&number} from=$&from to=$&to
    let pairs[stage] = $pair_name
    if $pair_name < 0
      echo "measure failed: $pair_name"
      let missing = missing + 1
    end
    let stage = stage + 1
  end
  let plate_pair_v[window] = vecmax(pairs)
  let window = window + 1
end

* ------------------------------------------------------------------ report ---
if missing > 0
  echo "measure_failures = $&missing"
else
  let window = 0
  while window < windows
    let pair_now = plate_pair_v[window]
    echo "window_{$&window}_plate_pair_v = $&pair_now"
    let stage = 1
    while stage < 5
      set node_name = "node_{$&window}_{$&stage}"
      let level = $node_name
      echo "window_{$&window}_node{$&stage}_v = $&level"
      let stage = stage + 1
    end
    let window = window + 1
  end
  let worst = vecmax(plate_pair_v)
  echo "plate_pair_v = $&worst"
end
.endc
