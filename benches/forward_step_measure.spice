* ----------------------------------------------------------------------------
* forward_step_measure.spice  largest forward step of the stage tubs
* ----------------------------------------------------------------------------
* The p-well of a stage sits on its input and the deep n-well on its output,
* so a positive v_k - v_k+1 at any time of the run forward-biases the junction.

.control
let forward = vector(4)
let forward[0] = -1e9
let forward[1] = -1e9
let forward[2] = -1e9
let forward[3] = -1e9
let forward[0] = vecmax(v(xtop.v0) - v(xtop.v1))
let forward[1] = vecmax(v(xtop.v1) - v(xtop.v2))
let forward[2] = vecmax(v(xtop.v2) - v(xtop.v3))
let forward[3] = vecmax(v(xtop.v3) - v(vout))

* the sentinel lies below any step, because a step can be negative
let forward_step_v = forward[0]
let forward_step_stage = 1
let stage = 1
while stage < 4
  if forward[stage] > forward_step_v
    let forward_step_v = forward[stage]
    let forward_step_stage = stage + 1
  end
  let stage = stage + 1
end

if vecmin(forward) < -1e6
  echo "measure failed: forward step"
  echo "forward_step_failures = 1"
else
  echo "forward_step_v = $&forward_step_v"
  echo "forward_step_stage = $&forward_step_stage"
end
.endc
