* ------------------------------------------------------------------------------------------------
* trip_search.inc              slice trip point by bisection, VX from below
* ------------------------------------------------------------------------------------------------
* Included inside .control after the deck sets search_steps (over +-20 mV) and probe_stop (the
* end of each two-cycle probe). Leaves trip, the trip point less the tap, in volts.

set low = -0.02
set high = 0.02
let step = 0
while step < $search_steps
  let middle = ($low + $high) / 2
  alterparam delta = $&middle
  alterparam history = -1
  reset
  tran 50p $probe_stop
  let half = v(avdd)[0] / 2
  meas tran q_before find v(q) at=11.5n
  let q_after = v(q)[length(v(q)) - 1]
  if q_before > half
    echo "Error: trip search: the full-scale decision at VREFB left Q high"
  end
  if abs(q_after - half) < 0.3 * half
    echo "Error: trip search: Q unresolved at the end of the probe"
  end
  if q_after > half
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  destroy all
  let step = step + 1
end
let trip = ($low + $high) / 2
if abs(trip) > 0.0195
  echo "Error: trip search: trip point outside the 20 mV search window"
end
