# UNAWIN

UNAWIN is a 4-bit, 100 MS/s window flash ADC on SKY130. It digitizes the output-voltage error of a
digitally controlled buck converter: the sensed node is centred on 0.900 V with a 400 mV window,
so 1 LSB is 25 mV. The ladder is mid-tread, so code 8 is centred on 0.900 V and a zero voltage
error lands inside one code. A production test mode routes a tester's sine from VTEST through the
same comparators, and the product's own Python package turns the code histogram into DNL and INL
by the sine-histogram method.

## 1. Block diagram

The converter is fifteen comparator slices on one input node, a resistor ladder, a bias mirror and
a test-input mux, followed by the logic.

```
VIN ──┐                                                     ┌──────────── logic ────────────┐
      ├─ unawin_mux ── VX ──┬─ slice 1 ── Q1 ──┐             │ negedge capture, majority-of- │
VTEST ┘   (TEST)            ├─ slice 2 ── Q2 ──┼────────────▶│ three bubble correction,      │
                            ⋮                  ⋮             │ count of ones → code (n + 2)  │
                            └─ slice 15 ─ Q15 ─┘             └───────────────────────────────┘
VREFT ─ unawin_ladder (T1..T15) ─ VREFB     slice k = unawin_preamp (VX against Tk) + unawin_latch
IBIAS ─ unawin_bias ─ NBIAS → 15 preamp tails
```

The blocks are hand-written SPICE subcircuits on the kit's devices, one a file in `analog/`.

| Block | File | Contents |
|---|---|---|
| unawin_ladder | analog/unawin_ladder.spice | 32 res_high_po units of half an LSB, taps at VREFB + (k - 0.5) LSB |
| unawin_mux | analog/unawin_mux.spice | two low-threshold transmission gates and their select buffer |
| unawin_bias | analog/unawin_bias.spice | diode at the 20 uA bench bias, filtered and decoupled NBIAS |
| unawin_preamp | analog/unawin_preamp.spice | nfet_01v8_lvt pair, res_high_po loads, mirrored tail |
| unawin_latch | analog/unawin_latch.spice | clock buffer, StrongARM, set-reset latch, output buffer |
| unawin_slice | analog/unawin_slice.spice | preamp into latch, with estimated wire loads |
| unawin_adc | analog/unawin_adc.spice | the analog array, with estimated wire loads |
| unawin_encoder | rtl/unawin_encoder.sv | capture, bubble correction and count of ones |

## 2. Results

The table below is taken from spec/table.md of the `signoff run signoff/unawin.toml` that
`.ci/run` made in a fresh clone on 2026-12-24. Every transistor figure comes from the SPICE
schematic with estimated wire loads; nothing is drawn or extracted yet, and the model rows wait
for the real-number model.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| ramp: missing codes plus reversals, VIN and VTEST ramps | 0 codes | 0 | all four corners | schematic |
| ramp_typical | 0 codes | 0 | tt_027C_1v80 | schematic |
| decision_time at 1 mV beyond the trip point | 3.5 ns | 0.925 ns | ss_125C_1v62 | schematic |
| decision_time_stretch | 2 ns | 0.925 ns | ss_125C_1v62 | schematic |
| offset_sigma (to be judged extracted) | 4 mV | 2.07 mV | tt_027C_1v80, 40 samples | schematic |
| offset_sigma_schematic | 4 mV | 2.07 mV | tt_027C_1v80, 40 samples | schematic |
| offset_sigma_cold (own row) | 4 mV | 1.99 mV | ss_n40C_1v62, 40 samples | schematic |
| power, AVDD at 100 MS/s | 2.4 mW | 1.84 mW | tt_027C_1v80 | schematic |
| logic_failures (encoder only) | 0 checks | 0 | RTL | Icarus |
| model_dnl, model_dnl_error, model_sndr, model_sndr_nyquist | 0.6 LSB, 0.1 LSB, 23.5 dB, 22 dB | not measured | ss_n40C_1v62 | model, not built |
| threshold_agreement | 0.2 LSB | not measured | tt_027C_1v80 | model, not built |
| flow_period, flow_setup_slack, flow_hold_slack, flow_violations | 10 ns, 0 ns, 0 ns, 0 | not measured | slow and fast Liberty | flow, not built |

The project's own rows hold the review's budgets of the blocks.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| mux_ron_vin, mux_ron_vtest over VX 0.68 to 1.12 V | 1 kOhm | 0.629 kOhm | ss_n40C_1v62 | schematic |
| mux_isolation_vin, mux_isolation_vtest at 10 MHz | 40 dB | 120.5 dB | ss_125C_1v62 | schematic, no wire coupling |
| ladder_inl | 0.05 LSB | 0 | all four corners | schematic |
| ladder_inl_sigma, tap T8 | 0.05 LSB | 0.0089 LSB | tt_027C_1v80, 20 samples | schematic |
| preamp_gain | 7 | 7.29 | ss_125C_1v62 | schematic |
| preamp_pole, latch load in reset | 200 MHz | 238 MHz | ss_125C_1v62 | schematic |
| preamp_tail_margin at INP = INN = T1 | 0.05 V | 0.062 V | ss_n40C_1v62 | schematic |
| preamp_steered_margin | 0 V | 0.049 V | ss_125C_1v62 | schematic |

The isolation is that of the schematic, whose gates sit on AC-grounded rails and which has no
coupling between the input and VX wires, so it will fall once the mux is drawn.

## 3. Getting started

The project needs these tools on the PATH: `signoff` (the project's sign-off, installed with the
machine image), ngspice 45 with d_cosim and its Icarus bridge, Icarus Verilog, Python 3 with NumPy,
and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends in one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do the whole set-up on a fresh machine. The first simulates the converter on a ramp
at the typical corner and prints its codes (about 7 minutes). The second runs the tests: the Python
tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`.

```
make ramp
make test
```

`.ci/run` installs what CI uses and calls `make test` in a clean build. In a fresh clone with an
empty HOME it took 853 s of wall time on this machine's 8 cores (2026-12-24), most of it the four
ramp corners and the swapped-input fault rerunning ramp_typical.

## 4. Open items

The file `signoff/pending` lists every row of the specification that is not met yet, with its
figure and reason, and every part that is not built yet (the real-number model, the histogram
engine, the logic flow, the drawn core and the faults that come with them). CI prints it. It also
lists a case found outside the four corners: the preamp gain falls to 5.9 to 6.8 where low
resistance meets 125 C (tt at 125 C, ff at 27 C and 125 C), which the corners do not hold.

One test case of the measurement package is a listed miss, marked `xfail` in
`tests/test_spectrum.py`: the ideal 4-bit quantizer does not come within 0.2 dB of
6.02 N + 1.76 - 0.5 dB for the -0.5 dBFS sine centred on 0.900 V. At 4 bits the quantization error
of a sine is not uniform noise, and that sine also overloads code 15 by 0.05 LSB, so it gives
24.70 dB, 0.64 dB under the formula. The SNDR code agrees with a direct integral over the sine's
phase within 0.05 dB in the test beside it.

## 5. Documents

| File | Contents |
|---|---|
| doc/design_review.rst | failing cases found in the reviews of the plan, with their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met while building, with cause and fix |
| doc/plots/ | gm/ID tables and the StrongARM decision time, from `make tables` |
| tables/ | the swept tables that the device comments cite, with their generators |
