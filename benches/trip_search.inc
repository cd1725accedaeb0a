* ------------------------------------------------------------------------------------------------
* trip_search.inc              slice trip point by bisection, VX from below
* ------------------------------------------------------------------------------------------------
* Included inside .control after the deck sets search_steps (halvings of +-20 mV) and probe_stop
* (the end of each two-cycle probe). Leaves trip, the trip point less the tap, in volts.
* The search starts on +-10 mV, one halving in, and runs again on +-20 mV only when it ends at
* the edge of +-10 mV, so trip is the same as from +-20 mV with one probe fewer.

set low = -0.01
set high = 0.01
let steps = $search_steps - 1
let pass = 1
while pass < 3
  let step = 0
  while step < steps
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

  * inside +-10 mV, or on +-20 mV already
  let pass = pass + 1
  if pass = 2
    if $low > -0.01 & $high < 0.01
      let pass = 3
    else
      echo "trip search: the trip point is at the edge of 10 mV, so the search runs on 20 mV"
      set low = -0.02
      set high = 0.02
      let steps = $search_steps
    end
  end
end
let trip = ($low + $high) / 2
if abs(trip) > 0.0195
  echo "Error: trip search: trip point outside the 20 mV search window"
end
