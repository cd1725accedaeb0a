UNAWIN array: fifteen slice thresholds on the real ladder
* ------------------------------------------------------------------------------------------------
* array.sp                     fifteen trip points found at once
* ------------------------------------------------------------------------------------------------
* Every slice has its own VX source, so all fifteen trip points are bisected in the same
* transients. Each search is centred on its tap's own DC voltage, so a ladder error moves the
* window with the tap, and a trip point that leaves the window is an error.

.include analog/unawin_slice.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.option klu

* Every operating point of the array converges only through gmin stepping, so noopiter skips the
* direct attempt. Each probe decides VREFB before its own decision, so the latches' state at the
* operating point leaves no trace in a threshold.
.option noopiter

* ---- supplies, references and bias -------------------------------------------------------------
Vavdd     avdd        0  {vdd}
Vdvdd     dvdd        0  {dvdd}
Vreft     vreft_src   0  {vreft}
Vrefb     vrefb_src   0  {vrefb}
Rreft     vreft_src   vreft  20
Rrefb     vrefb_src   vrefb  20
Vbsup     bias_supply 0  {vdd}
Ibias     bias_supply ibias {ibias}
Xbias     ibias nbias avdd 0                                unawin_bias
Cwire_nb  nbias 0  30f

* ---- ladder --------------------------------------------------------------------------------------
Xladder   vreft vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0  unawin_ladder
Cwire_t1  t1  0  3f
Cwire_t2  t2  0  3f
Cwire_t3  t3  0  3f
Cwire_t4  t4  0  3f
Cwire_t5  t5  0  3f
Cwire_t6  t6  0  3f
Cwire_t7  t7  0  3f
Cwire_t8  t8  0  3f
Cwire_t9  t9  0  3f
Cwire_t10 t10 0  3f
Cwire_t11 t11 0  3f
Cwire_t12 t12 0  3f
Cwire_t13 t13 0  3f
Cwire_t14 t14 0  3f
Cwire_t15 t15 0  3f

* ---- clock through kit inverters ---------------------------------------------------------------
Vclk      clk_src 0  pulse(0 {dvdd} 2n 100p 100p 4.9n 10n)
Xclk1     clk_src 0 0 dvdd dvdd clk_b    sky130_fd_sc_hd__inv_2
Xclk2     clk_b   0 0 dvdd dvdd clk      sky130_fd_sc_hd__inv_8
Xclk3     clk     0 0 dvdd dvdd clk_n    sky130_fd_sc_hd__inv_2
Cwire_clk clk     0  40f

* ---- VX of each slice --------------------------------------------------------------------------
* Each slice sees 1 kOhm, the largest on-resistance of the mux, and a fifteenth of the VX wire.
* The first cycle decides VX at VREFB, the second VX = centre + delta.
.param c1  = 0.9  c2  = 0.9  c3  = 0.9  c4  = 0.9  c5  = 0.9
.param c6  = 0.9  c7  = 0.9  c8  = 0.9  c9  = 0.9  c10 = 0.9
.param c11 = 0.9  c12 = 0.9  c13 = 0.9  c14 = 0.9  c15 = 0.9
.param d1  = 0    d2  = 0    d3  = 0    d4  = 0    d5  = 0
.param d6  = 0    d7  = 0    d8  = 0    d9  = 0    d10 = 0
.param d11 = 0    d12 = 0    d13 = 0    d14 = 0    d15 = 0

Vvx1   vs1  0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c1 + d1})
Vvx2   vs2  0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c2 + d2})
Vvx3   vs3  0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c3 + d3})
Vvx4   vs4  0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c4 + d4})
Vvx5   vs5  0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c5 + d5})
Vvx6   vs6  0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c6 + d6})
Vvx7   vs7  0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c7 + d7})
Vvx8   vs8  0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c8 + d8})
Vvx9   vs9  0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c9 + d9})
Vvx10  vs10 0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c10 + d10})
Vvx11  vs11 0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c11 + d11})
Vvx12  vs12 0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c12 + d12})
Vvx13  vs13 0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c13 + d13})
Vvx14  vs14 0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c14 + d14})
Vvx15  vs15 0 pwl(0 {vrefb} 4.5n {vrefb} 4.7n {c15 + d15})

Rvx1   vs1  vx1  1k
Rvx2   vs2  vx2  1k
Rvx3   vs3  vx3  1k
Rvx4   vs4  vx4  1k
Rvx5   vs5  vx5  1k
Rvx6   vs6  vx6  1k
Rvx7   vs7  vx7  1k
Rvx8   vs8  vx8  1k
Rvx9   vs9  vx9  1k
Rvx10  vs10 vx10 1k
Rvx11  vs11 vx11 1k
Rvx12  vs12 vx12 1k
Rvx13  vs13 vx13 1k
Rvx14  vs14 vx14 1k
Rvx15  vs15 vx15 1k

Cvx1   vx1  0 3f
Cvx2   vx2  0 3f
Cvx3   vx3  0 3f
Cvx4   vx4  0 3f
Cvx5   vx5  0 3f
Cvx6   vx6  0 3f
Cvx7   vx7  0 3f
Cvx8   vx8  0 3f
Cvx9   vx9  0 3f
Cvx10  vx10 0 3f
Cvx11  vx11 0 3f
Cvx12  vx12 0 3f
Cvx13  vx13 0 3f
Cvx14  vx14 0 3f
Cvx15  vx15 0 3f

* ---- slices ------------------------------------------------------------------------------------
Xslice1  vx1  t1  clk nbias q1  qb1  avdd 0 unawin_slice
Xslice2  vx2  t2  clk nbias q2  qb2  avdd 0 unawin_slice
Xslice3  vx3  t3  clk nbias q3  qb3  avdd 0 unawin_slice
Xslice4  vx4  t4  clk nbias q4  qb4  avdd 0 unawin_slice
Xslice5  vx5  t5  clk nbias q5  qb5  avdd 0 unawin_slice
Xslice6  vx6  t6  clk nbias q6  qb6  avdd 0 unawin_slice
Xslice7  vx7  t7  clk nbias q7  qb7  avdd 0 unawin_slice
Xslice8  vx8  t8  clk nbias q8  qb8  avdd 0 unawin_slice
Xslice9  vx9  t9  clk nbias q9  qb9  avdd 0 unawin_slice
Xslice10 vx10 t10 clk nbias q10 qb10 avdd 0 unawin_slice
Xslice11 vx11 t11 clk nbias q11 qb11 avdd 0 unawin_slice
Xslice12 vx12 t12 clk nbias q12 qb12 avdd 0 unawin_slice
Xslice13 vx13 t13 clk nbias q13 qb13 avdd 0 unawin_slice
Xslice14 vx14 t14 clk nbias q14 qb14 avdd 0 unawin_slice
Xslice15 vx15 t15 clk nbias q15 qb15 avdd 0 unawin_slice

* ---- capture flop inputs, as the kit's Liberty gives their pins (D 1.678 fF, CLK 1.794 fF) -----
Cflop1   q1   0 1.678f
Cflop2   q2   0 1.678f
Cflop3   q3   0 1.678f
Cflop4   q4   0 1.678f
Cflop5   q5   0 1.678f
Cflop6   q6   0 1.678f
Cflop7   q7   0 1.678f
Cflop8   q8   0 1.678f
Cflop9   q9   0 1.678f
Cflop10  q10  0 1.678f
Cflop11  q11  0 1.678f
Cflop12  q12  0 1.678f
Cflop13  q13  0 1.678f
Cflop14  q14  0 1.678f
Cflop15  q15  0 1.678f
Cflop_clk clk_n 0 26.91f

.control
set num_threads=1
set search_steps = 7
set probe_stop = 14.5n
set probe_long = 16.5n
save v(avdd) v(vreft) v(vrefb) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10)
+ v(t11) v(t12) v(t13) v(t14) v(t15) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* ---- tap voltages with the clock low -----------------------------------------------------------
op
set dc = $curplot
setplot const
let taps = vector(15)
let k = 1
while k <= 15
  let taps[k - 1] = {$dc}.v(t$&k)
  let centre = taps[k - 1]
  alterparam c$&k = $&centre
  let k = k + 1
end
let vrefb_pin = {$dc}.v(vrefb)
let vreft_pin = {$dc}.v(vreft)
destroy $dc

* ---- bisection of all fifteen ------------------------------------------------------------------
* search_steps halvings of +-20 mV, seven of them leaving 0.31 mV. The search starts on +-10 mV,
* one halving in, and runs again on +-20 mV only when a slice ends at the edge of +-10 mV, so every
* threshold is the same as from +-20 mV with one probe fewer.
let low = unitvec(15) * -0.01
let high = unitvec(15) * 0.01
let steps = $search_steps - 1
let faults = 0
let pass = 1
while pass < 3
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    let k = 1
    while k <= 15
      let delta = middle[k - 1]
      alterparam d$&k = $&delta
      let k = k + 1
    end
    reset
    tran 50p $probe_stop
    set probe = $curplot
    setplot const
    let half = {$probe}.v(avdd)[0] / 2
    let last = length({$probe}.v(avdd)) - 1

    * A probe within microvolts of a trip point can leave its latch undecided at the end at
    * ss_n40C_1v62, so such a probe runs again to probe_long before a slice counts as a fault.
    let undecided = 0
    let k = 1
    while k <= 15
      let q_now = {$probe}.v(q$&k)[last]
      if abs(q_now - half) < 0.3 * half
        let undecided = undecided + 1
      end
      let k = k + 1
    end
    if undecided > 0
      echo "array: a slice is undecided at the end of the probe, so the probe runs again longer"
      destroy $probe
      reset
      tran 50p $probe_long
      set probe = $curplot
      setplot const
      let last = length({$probe}.v(avdd)) - 1
    end
    let k = 1
    while k <= 15
      let q_end = {$probe}.v(q$&k)[last]
      let mask = unitvec(15) * 0
      let mask[k - 1] = 1
      if abs(q_end - half) < 0.3 * half
        echo "Error: array: slice $&k unresolved at the end of the probe"
        let faults = faults + 1
      end
      if q_end > half
        let high = high - mask * (high - middle)
      else
        let low = low - mask * (low - middle)
      end
      let k = k + 1
    end
    destroy $probe
    let step = step + 1
  end

  * inside +-10 mV, or on +-20 mV already
  let pass = pass + 1
  if pass = 2
    if vecmin(low) > -0.01 & vecmax(high) < 0.01
      let pass = 3
    else
      echo "array: a slice is at the edge of 10 mV, so the search runs on 20 mV"
      let low = unitvec(15) * -0.02
      let high = unitvec(15) * 0.02
      let steps = $search_steps
    end
  end
end

* ---- thresholds --------------------------------------------------------------------------------
let trip = (low + high) / 2
let thresholds = taps + trip
let k = 1
while k <= 15
  let value = thresholds[k - 1]
  if abs(trip[k - 1]) > 0.0195
    echo "Error: array: slice $&k trips outside the 20 mV window around its tap"
    let faults = faults + 1
  end
  echo "threshold_$&k = $&value"
  let k = k + 1
end
echo "vrefb_pin = $&vrefb_pin"
echo "vreft_pin = $&vreft_pin"
echo "search_faults = $&faults"
.include benches/cpu.inc
.endc
.end
