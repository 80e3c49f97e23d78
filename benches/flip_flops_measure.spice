* ----------------------------------------------------------------------------
* flip_flops_measure.spice  logic check of the surveyed flip-flops
* ----------------------------------------------------------------------------
* Reads the lists flip_flops and inverted and the vectors check_at and
* check_level that the deck sets. Each cell X drives q_X, and qn_X when it is
* listed as inverted. A cell whose outputs could not all be read prints no
* figure, so a dead or missing cell never shows as a cell without errors.

.control
let half = vecmax(v(vdd)) / 2
let checks = length(check_at)
let samples = length(time)
let broken = checks ne length(check_level)
if broken
  echo "measure failed: check_at and check_level differ in length"
  let checks = 0
end

* ---------------------------------------------------------------- Q levels ---
* Each level is the first time point at or after its check, so no meas line
* is printed for it.
foreach cell $flip_flops
  let errors = 0
  let unread = 0
  let k = 0
  while k < checks
    let index = floor(mean(time lt check_at[k]) * samples + 0.5)
    let level = -1
    if index < samples
      let level = v(q_{$cell})[index]
    end
    if level < -0.5
      let unread = unread + 1
    else
      if (level gt half) ne check_level[k]
        let errors = errors + 1
      end
    end
    let k = k + 1
  end
  if unread + broken > 0
    echo "measure failed: q_{$cell} unread at $&unread times"
  else
    echo "q_errors_x{$cell} = $&errors"
  end
end

* --------------------------------------------------------- inverted levels ---
foreach cell $inverted
  let errors = 0
  let unread = 0
  let k = 0
  while k < checks
    let index = floor(mean(time lt check_at[k]) * samples + 0.5)
    let level = -1
    if index < samples
      let level = v(qn_{$cell})[index]
    end
    if level < -0.5
      let unread = unread + 1
    else
      if (level gt half) eq check_level[k]
        let errors = errors + 1
      end
    end
    let k = k + 1
  end
  if unread + broken > 0
    echo "measure failed: qn_{$cell} unread at $&unread times"
  else
    echo "qn_errors_x{$cell} = $&errors"
  end
end
.endc
