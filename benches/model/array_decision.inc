* ------------------------------------------------------------------------------------------------
* array_decision.inc           decision times at three overdrives
* ------------------------------------------------------------------------------------------------
* Included by the model bench at the end of the array deck's .control, once trip holds the
* fifteen trip points. Two more probes put each slice at its own overdrive beyond its trip point,
* coming from VREFB as every probe does, so each rising Q gives one point of the decision curve.
* The odd slices decide at 2 mV and then 6 mV, so each gives the slope free of its own delay
* spread, and the even ones at 6 mV and then 50 mV, on the floor. Points 1 to 15 are the first
* probe's slices, 16 to 30 the second's.

compose overdrive_mv values 2 6 2 6 2 6 2 6 2 6 2 6 2 6 2 6 50 6 50 6 50 6 50 6 50 6 50 6 50 6
save v(clk)
foreach probe 1 2
  let k = 1
  while k <= 15
    let delta = trip[k - 1] + overdrive_mv[($probe - 1) * 15 + k - 1] * 1e-3
    alterparam d$&k = $&delta
    let k = k + 1
  end
  reset
  tran 50p $probe_stop
  set decision_plot = $curplot
  let half = v(avdd)[0] / 2
  meas tran clock_edge when v(clk)=$&half rise=2
  let k = 1
  while k <= 15
    meas tran q_rise when v(q$&k)=$&half rise=1 td=11n
    let decision = (q_rise - clock_edge) * 1e9
    let point = ($probe - 1) * 15 + k
    let overdrive = overdrive_mv[point - 1]
    echo "decision_mv_$&point = $&overdrive"
    echo "decision_ns_$&point = $&decision"
    let k = k + 1
  end
  setplot const
  destroy $decision_plot
end
