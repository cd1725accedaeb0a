# UNAWIN

UNAWIN is a 4-bit, 100 MS/s window flash ADC on SKY130. It digitizes the output-voltage error of a
digitally controlled buck converter: the sensed node is centred on 0.900 V with a 400 mV window,
so 1 LSB is 25 mV. The ladder is mid-tread, so code 8 is centred on 0.900 V and a zero voltage
error lands inside one code. A production test mode routes a tester's sine from VTEST through the
same comparators, a histogram engine counts 2^17 codes and returns sixteen bins on a serial port,
and the product's own Python package turns them into DNL and INL by the sine-histogram method.
The datasheet is doc/datasheet.rst.

## 1. Block diagram

The converter is fifteen comparator slices on one input node, a resistor ladder, a bias mirror and
a test-input mux, followed by the logic. Two adjacent slices with the ladder segment between their
taps are drawn as the core (`unawin_core`), the pair that the array repeats. A real-number model
of the analog array stands in for it where a transistor run would be too long, and drives the
same logic RTL.

```
VIN ──┐                                                      ┌──────────── unawin_digital ─────────────┐
      ├─ unawin_mux ── VX ──┬─ slice 1 ── Q1 ──┐             │ unawin_encoder: negedge capture,        │
VTEST ┘   (TEST)            ├─ slice 2 ── Q2 ──┼────────────▶│ majority-of-three bubble correction,    │──▶ D[3:0]
                            ⋮                  ⋮             │ count of ones → code (n + 2)            │
                            └─ slice 15 ─ Q15 ─┘             │ unawin_histogram: 2^17 codes into 16    │──▶ SDO, SDO_VALID,
VREFT ─ unawin_ladder (T1..T15) ─ VREFB                      │ bins of 18 bits, 288-bit shift-out      │    DONE
IBIAS ─ unawin_bias ─ NBIAS → 15 preamp tails                └──────▲──────────────────────────────────┘
slice k = unawin_preamp (VX against Tk) + unawin_latch              │ CLK, RST_N, TEST, START

model bench:  array deck, mux, VX load, .noise ──▶ model.params ──▶ unawin_adc_model ──▶ unawin_digital
              (transistors, same corner and draw)                   (Icarus, real ports)   (test mode: SDO →
                                                                                            unawin dnl; normal
                                                                                            mode: codes → SNDR)

drawn core, unawin_core (two slices mirrored about their shared edge):
   ┌──────────────────────── guard ring ────────────────────────┐
   │  latch k                      │  latch k+1                 │
   │  preamp k: loads, ABBA pair,  │  preamp k+1: loads, ABBA   │
   │  tail row with dummies        │  pair, tail row            │
   │  dummy · join · LSB/2 · LSB/2 · join · dummy  (ladder row) │
   └────────────────────────────────────────────────────────────┘
```

The blocks are hand-written SPICE subcircuits on the kit's devices, one a file in `analog/`, the
drawn cells are gdstk scripts in `layout/`, and the logic is synthesisable SystemVerilog in `rtl/`.

| Block | File | Contents |
|---|---|---|
| unawin_ladder | analog/unawin_ladder.spice, analog/ladder_netlist.py | 32 units of half an LSB, each four res_high_po of 5.73 um by 3.13 um in parallel (62.5 Ohm, 2 kOhm in all), taps at VREFB + (k - 0.5) LSB; written by its generator |
| unawin_mux | analog/unawin_mux.spice | two low-threshold transmission gates (nfet 80 um, pfet 180 um) and their select buffer |
| unawin_bias | analog/unawin_bias.spice, layout/bias.py | diode at the 20 uA bench bias, filtered and decoupled NBIAS |
| unawin_preamp | analog/unawin_preamp.spice, layout/preamp.py | nfet_01v8_lvt pair, loads of two res_high_po units in series each, mirrored tail |
| unawin_latch | analog/unawin_latch.spice, layout/latch.py | clock buffer, StrongARM, set-reset latch, output buffer |
| unawin_slice | analog/unawin_slice.spice | preamp into latch, with the wire loads read from the extracted core |
| unawin_adc | analog/unawin_adc.spice | the analog array, with the wire loads of the drawn core's 24.6 um pitch |
| unawin_core | analog/unawin_core.spice, layout/unawin_core.py | two slices and their ladder segment with dummies, the drawn core |
| unawin_encoder | rtl/unawin_encoder.sv | capture, bubble correction and count of ones |
| unawin_histogram | rtl/unawin_histogram.sv | 17-bit sample counter, 16 bins of 18 bits, shift-out as one 288-bit chain |
| unawin_digital | rtl/unawin_digital.sv, flow/ | encoder and histogram engine; the stock OpenROAD flow on sky130_fd_sc_hd at 10 ns |
| unawin_adc_model | model/unawin_adc_model.sv | real-number model of the analog array: thresholds, VX pole with a load for each direction, a limited preamplifier state for each comparator, aperture delay, the taps' drag by VX's slope, decision time, noise estimate |
| unawin | unawin/ | sine-histogram DNL and INL, coherent SNDR and ENOB, the serial stream's decoding, the `unawin` command |

## 2. Results

The tables below are taken from spec/table.md and spec/values.csv of the `signoff run` of each
configuration that `.ci/run` made in a fresh clone with an empty HOME on 2026-12-25 at commit
206b343 (section 4). signoff/unawin.toml and signoff/unawin_core.toml ended `SIGNOFF PASS`, and
signoff/unawin_crossings.toml ended `SIGNOFF OPEN` with its two rows on the pending list. The
column "From" says which netlist each figure comes from:

- *extracted*: the preamp, latch and bias are the netlists that Magic extracted from the drawn
  cells (capacitance only), and the bench holds nothing else of the converter;
- *extracted slices*: the same extracted preamps, latches and bias, with the ladder, the mux and
  the slice wires from the SPICE schematic and the wire loads of the drawn core's pitch, as the
  ladder and the mux are not drawn (signoff lists these as "met on the schematic" for that
  reason);
- *schematic*: the SPICE schematic alone;
- *extracted core*: the whole of unawin_core as drawn;
- *model*: the real-number model with the logic RTL, its parameters simulated on the extracted
  slices at the same corner and mismatch draw.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| ramp: missing codes plus reversals, VIN and VTEST ramps | 0 codes | 0 | all four corners | extracted slices |
| ramp_typical | 0 codes | 0 | tt_027C_1v80 | extracted slices |
| decision_time at 1 mV beyond the trip point, Q loaded by one dfxtp_1 and no wire | 3.5 ns | 1.3315 ns | ss_125C_1v62 | extracted |
| decision_time_stretch, the same load | 2 ns | 1.3315 ns | ss_125C_1v62 | extracted |
| offset_sigma | 4 mV | 2.316 mV | tt_027C_1v80, 40 samples | extracted |
| offset_sigma_schematic | 4 mV | 2.270 mV | tt_027C_1v80, 40 samples | schematic |
| model_dnl, test mode and the sine-histogram method | 0.6 LSB | 0.3134 LSB | ss_n40C_1v62, sample 27 of 30 | model, draws without dynamics |
| model_dnl_error, against the DNL of the model's thresholds | 0.1 LSB | 0.00315 LSB | ss_n40C_1v62, sample 3 of 30 | model, draws without dynamics |
| model_sndr, -0.5 dBFS at 9.985 MHz | 23.5 dB | 24.357 dB | ss_n40C_1v62, nominal draw | model |
| model_sndr_nyquist (stretch), -0.5 dBFS at 49.78 MHz | 22 dB | 24.08 dB | ss_n40C_1v62, nominal draw | model |
| power, AVDD at 100 MS/s | 2.4 mW | 1.9279 mW | tt_027C_1v80 | extracted slices |
| threshold_agreement, model against the whole converter | 0.2 LSB | 0.0204 LSB | tt_027C_1v80 | model and extracted slices |
| logic_failures | 0 checks | 0 | RTL | Icarus and Verilator |
| flow_period | 10 ns | 10 ns | slow and fast Liberty | flow |
| flow_setup_slack, routed, 5 % derate | 0 ns | 0.62 ns | slow (ss_100C_1v60) | flow |
| flow_hold_slack, routed, 5 % derate | 0 ns | 0.1327 ns | fast (ff_n40C_1v95) | flow |
| flow_violations: routing DRC, antenna, slew, capacitance, fanout | 0 | 0 | both | flow |

The decision time, with Q loaded by one dfxtp_1 and no wire to the logic, is 0.849, 1.277, 1.331 and
0.605 ns at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98. The thirty samples of
model_dnl give 0.111 to 0.313 LSB, and the nominal draw 0.0063 LSB. The mismatch draws run the model
with their own thresholds, decision law and noise but without its dynamics, which move their
test-mode DNL by at most 0.008 LSB (design notes, 10.10). The SNDR rows run at the nominal draw
alone; `make model-draws` on the same commit gave 23.99 to 24.44 dB near fs/10 and 23.12 to 24.07 dB
near fs/2 over the thirty draws (design notes, 14.5). The stretch row model_sndr_nyquist, which
gates nothing, reads 24.08 dB and is met since the ladder went to 2 kOhm and the mux four times
wider (design notes, section 14). On the dynamic bench's 76-sample record near fs/2 at ss_n40C_1v62
the transistor converter reads 24.47 dB, the model 23.96 dB and an ideal 4-bit quantizer 24.70 dB,
and on 256 samples (`make dynamic-long` on the same commit) 24.24, 24.24 and 24.64 dB. The flow
times both Liberty corners on the one SPEF that it extracts at nominal RC. The logic is 2836 cells
(23241 um2 at 45 % utilisation) after the flow.

The project's own rows hold the review's budgets of the blocks and the whole array.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| code_centres, VIN at the centre of each code | 0 codes | 0 | all four corners | extracted slices |
| model_dnl_nominal | 0.6 LSB | 0.0063 LSB | ss_n40C_1v62, nominal draw | model |
| dynamic_code_difference, sine near fs/2 | 1 code | 1 code | tt_027C_1v80, 76 samples | model and extracted slices |
| dynamic_differing_share | 0.1 | 0.0526 | tt_027C_1v80, 4 of 76 samples | model and extracted slices |
| dynamic_code_difference_cold | 1 code | 1 code | ss_n40C_1v62, 76 samples | model and extracted slices |
| dynamic_differing_share_cold | 0.1 | 0.0526 | ss_n40C_1v62, 4 of 76 samples | model and extracted slices |
| offset_sigma_cold | 4 mV | 2.088 mV | ss_n40C_1v62, 40 samples | extracted |
| power_corners, AVDD at 100 MS/s, the datasheet's maximum | 2.4 mW | 2.149 mW | ff_n40C_1v98 | extracted slices |
| threshold_error, fifteen thresholds on the real ladder | 0.1 LSB | 0.0448 LSB | ff_n40C_1v98 | extracted slices |
| array_dnl_cold, ten mismatch samples | 0.6 LSB | 0.289 LSB | ss_n40C_1v62, sample 10 | extracted slices |
| kick_residual, VX and taps at the sampling edge | 0.05 LSB | 0.0138 LSB | ss_125C_1v62 | extracted slices |
| overrange_shift, first decision after an overrange sample, VIN moving at the falling clock edge, half a period before it | 0.1 LSB | 0.100 LSB | both slow corners | extracted slices |
| overrange_wrong_codes, 0.1 LSB either side of each trip point, the same timing | 0 codes | 0 | tt_027C_1v80 and ff_n40C_1v98 | extracted slices |
| core_trip_error, both slices of the drawn core | 0.1 LSB | 0.0552 LSB | ff_n40C_1v98 | extracted core |
| mux_ron_vin, mux_ron_vtest over VX 0.68 to 1.12 V | 1 kOhm | 0.145 kOhm | ss_n40C_1v62 | schematic |
| mux_delay_spread, (source + Ron) x C_VX over VX 0.68 to 1.12 V | 0.3 ns | 0.270 ns | ss_n40C_1v62 | schematic mux and ladder, extracted preamps |
| mux_isolation_vin, mux_isolation_vtest at 10 MHz | 40 dB | 113.9 dB | ss_125C_1v62 | schematic, no wire coupling |
| ladder_inl | 0.05 LSB | 0 | all four corners | schematic |
| ladder_tap_error, each tap against its own reference pins | 1.25 mV | 0 | all four corners | schematic |
| ladder_inl_sigma, tap T8 | 0.05 LSB | 0.0057 LSB | tt_027C_1v80, 20 samples | schematic |
| preamp_gain | 7 | 7.277 | ss_125C_1v62 | schematic |
| preamp_pole, latch load in reset | 200 MHz | 239.7 MHz | ss_125C_1v62 | schematic |
| preamp_tail_margin at INP = INN = T1 | 0.05 V | 0.0620 V | ss_n40C_1v62 | schematic |
| preamp_steered_margin | 0 V | 0.0514 V | ss_125C_1v62 | schematic |
| preamp_gain at five crossings (signoff/unawin_crossings.toml) | 7 | 5.620, missed | ss_125C_1v62_rlow | schematic |
| preamp_steered_margin at a crossing (signoff/unawin_crossings.toml) | 0 V | -0.030 V, missed | ff_125C_1v62_rhigh | schematic |

Per corner, in the order tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62, ff_n40C_1v98: threshold_error
0.032, 0.007, 0.019 and 0.045 LSB; kick_residual 0.0043, 0.0097, 0.0138 and 0.0010 LSB (two kept
edges a level, design notes 11.4); core_trip_error 0.0390, 0.0135, 0.0119 and 0.0552 LSB; power
1.928, 1.629, 1.722 and 2.149 mW. The ten samples of array_dnl_cold give 0.09 to 0.29 LSB. The
overrange shift is bisected to 0.05 LSB, so 0.100 LSB means a shift between 0.050 and 0.100 LSB: the
worst are slice 4 approached from above at ss_n40C_1v62 and slices 3 from above and 7 from below at
ss_125C_1v62 (design notes, 14.3). The offset sigma at tt_027C_1v80 reads 2.316 mV against 2.04 mV
in the CI run at commit 2e24c2c, inside the 2.5 mV budget of the first design review; each preamp
load now has four heads where it had two, and a sigma over 40 samples has a standard error of about
11 %.

The preamp bench runs on the schematics of the bias, preamp and latch (benches/on_schematic.py),
because it reads device operating points by name. It also prints the overrange state: at VX =
1.20 V the fully steered input device stays 41.3 mV clear of triode at ss_125C_1v62, and its
output takes 2.68 ns to reach its new sign after a step from there to 0.1 LSB beyond T15, against
1.75 ns from 1 LSB away. The mux isolation is that of the schematic, whose gates sit on AC-grounded
rails and which has no coupling between the input and VX wires, so it will fall once the mux is
drawn.

The five planted faults are caught: one slice's preamp inputs swapped in unawin_adc fails
code_centres, all four bodies of one ladder unit drawn four times long fail model_dnl_nominal, the
bubble majority taking the wrong neighbour fails logic_failures, the model without its VX pole fails
dynamic_differing_share, and a via dropped from the core fails its LVS. In the run of section 4 they
read 4 wrong codes at tt_027C_1v80, 0.914 LSB, 105 failed checks and 31 of 76 samples differing
(0.408).

## 3. Drawn core

![unawin_core as drawn](doc/plots/unawin_core.png)

The plot is drawn from build/gds/unawin_core.gds by layout/plot_core.py (`make layout-plot`).
The core is 49.4 um by 82.9 um to the outer edge of its guard ring (4098 um2 by signoff's
measure of the cell): slice k and slice k + 1 mirrored about their shared edge, 1 um apart, each a
latch over its preamp, above one row of ladder units. Its ports are VX, CLK,
NBIAS, LADLO, TAPLO, TAPHI, LADHI, QLO, QBLO, QHI, QBHI, AVDD and AVSS. The leaf cells are
unawin_preamp (766 um2), unawin_latch (292 um2) and unawin_bias (1967 um2).

The offset sets the matching:

- the preamp pair is interdigitated common-centroid (ABBA), every finger with the same current
  direction, with a dummy finger at each end;
- the two load resistors lie side by side with a dummy unit at each end;
- the latch's input pair and its cross-coupled pairs are symmetric about the slice's axis;
- the preamp tail lies in its own row with a dummy finger at each end; the bias diode is drawn in
  unawin_bias, with a dummy finger at each end, and not in the tails' row (design notes,
  section 8.8);
- the ladder segment (a joining unit, the two units of the LSB, a joining unit) lies in one row
  with a dummy unit at each end.

Every drawn resistor is the device that is simulated. Each half-LSB ladder unit is four
res_high_po of 5.73 um by 3.13 um in parallel, because the kit offers res_high_po only at
w = 0.35, 0.69, 1.41, 2.85 and 5.73 um, and each preamp load is the two 13.43 um units in series
that are drawn. Every head carries the slot row of the kit's generators, floor((w + 0.1) / 0.71)
slots of 0.19 um by 2.0 um (8 at 5.73 um, 1 at 0.69 um). signoff's LVS merges series resistors and
does not compare resistor bodies, so tests/test_layout_resistors.py compares every drawn body
and head in the built GDS with its schematic device and that row; the pending row
unawin_core:lvs:resistor_bodies, whose reason starts with 'tool:', names it.

`signoff run signoff/unawin_core.toml` checks the core and the three leaf cells: DRC is clean in
the kit's KLayout deck and in Magic's full rules, LVS matches against analog/unawin_core.spice and
the leaf schematics, and the extracted core's two trip points lie within 0.055 LSB of
VREFB + (k - 0.5) LSB and VREFB + (k + 0.5) LSB at every corner (row core_trip_error). Its fault,
a via dropped from the core by a patch to layout/unawin_core.py, fails LVS as it should. The
wire loads between preamp and latch in unawin_slice are the values read from the extracted core.

## 4. Getting started

The project needs these tools on the PATH: `signoff` (the project's sign-off, installed with the
machine image), ngspice 45 with d_cosim and its Icarus bridge, Icarus Verilog 13, Verilator, Yosys
and OpenROAD with the stock OpenROAD flow in `$FLOW_HOME`, Python 3 with NumPy and gdstk, and the
SKY130 kit under `$PDK_ROOT`. `signoff run` ends in one verdict line, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do the whole set-up on a fresh machine. The first simulates the converter on a ramp
at the typical corner and prints its codes (about 7 minutes). The second runs the tests: the Python
tests, `make layout` (the GDS of the leaf cells and the core into build/gds/), then `signoff run`
on each configuration in `signoff/` (signoff/unawin.toml for the converter, signoff/unawin_core.toml
for the drawn core, signoff/unawin_crossings.toml for the preamp at crossings of the ranges), then
prints `signoff/pending`.

```
make ramp
make test
```

While designing, `make model` runs the model bench at the nominal draw of ss_n40C_1v62 (about
3.5 minutes), `make model-draws` its 30 mismatch draws there with each draw's own dynamics and
both SNDR records, which CI leaves out (about 110 CPU-minutes, design notes 10.10), `make
thresholds` the thresholds bench at typical (about 5 minutes, with five cores for the converter's
parts and the model's decks), `make dynamic` the dynamic agreement bench at typical and
ss_n40C_1v62 (about 4 minutes each on three cores), `make dynamic-long` the same bench on a
256-sample record at ss_n40C_1v62 (about 3 minutes on five cores, 700 CPU-seconds, which CI
leaves out), `make logic` the logic bench, `make flow`
the stock flow (about 8 minutes), and `make plots` draws the datasheet's curves from the last
`signoff run`.

`.ci/run` installs what CI uses, calls `make test` in a clean build, then `make cpu-table`, and
prints its own user CPU time and wall time. CI's budget is CPU time, because a machine of this
project may have only 2 cores against CI's limit of 120 minutes: at most 150 CPU-minutes of user
time, and under 30 minutes of wall time on 8 cores. It ran in a fresh clone with an empty HOME on
2026-12-25, on this machine's 8 cores with nothing else running, at commit 206b343, the run whose
figures section 2 gives. It exited 0 in 1070 s of wall time and 116.3 CPU-minutes of user time.
Its stages took the times below, beside those of the run at ba6846f, before the input network
was resized and the overrange benches were added (design notes, section 14).

| Stage | ba6846f | 206b343 |
|---|---|---|
| whole of `.ci/run` (wall time) | 1212 s | 1070 s |
| whole of `.ci/run` (user CPU time) | 139.6 min | 116.3 min |
| signoff/unawin.toml, spec | 1020 s (37 rows) | 833 s (40 rows) |
| signoff/unawin.toml, faults | 150 s (4 faults) | 184 s (4 faults) |
| signoff/unawin_core.toml, pex, lvs, drc, spec and faults | 21 s | 27 s |
| signoff/unawin_crossings.toml, spec | 3 s | 6 s |
| Python tests | 7 s (444 tests) | 11 s (476 tests) |

Every run of a bench prints its own `cpu_s`, and `make cpu-table` (benches/cpu_table.py) sums them
from the run folders of the last `make test`. The table below is the one that run printed. The
runs add up to 117.0 CPU-minutes, a little more than the user time, because cpu_s counts system
time too. The two overrange benches take 15.5 CPU-minutes of it.

| Configuration | Bench | Runs | Spec (CPU-min) | Faults (CPU-min) | Total (CPU-min) |
|---|---|---:|---:|---:|---:|
| unawin | array | 14 | 5.4 | 0.0 | 5.4 |
| unawin | centres | 8 | 2.7 | 2.4 | 5.1 |
| unawin | decision | 4 | 0.9 | 0.0 | 0.9 |
| unawin | dynamic | 3 | 9.7 | 4.0 | 13.7 |
| unawin | flow | 1 | 8.9 | 0.0 | 8.9 |
| unawin | kickback | 4 | 2.0 | 0.0 | 2.0 |
| unawin | ladder | 24 | 0.1 | 0.0 | 0.1 |
| unawin | logic | 2 | 0.2 | 0.2 | 0.5 |
| unawin | model | 32 | 21.5 | 3.0 | 24.4 |
| unawin | mux | 4 | 4.8 | 0.0 | 4.8 |
| unawin | offset | 80 | 9.0 | 0.0 | 9.0 |
| unawin | offset_schematic | 40 | 3.0 | 0.0 | 3.0 |
| unawin | overrange | 2 | 7.8 | 0.0 | 7.8 |
| unawin | overrange_count | 2 | 7.7 | 0.0 | 7.7 |
| unawin | power | 4 | 2.2 | 0.0 | 2.2 |
| unawin | preamp | 4 | 0.2 | 0.0 | 0.2 |
| unawin | ramp | 4 | 12.2 | 0.0 | 12.2 |
| unawin | thresholds | 1 | 7.6 | 0.0 | 7.6 |
| unawin_core | core_trip | 4 | 1.0 | 0.0 | 1.0 |
| unawin_crossings | preamp | 6 | 0.4 | 0.0 | 0.4 |
| all | all | 243 | 107.3 | 9.7 | 117.0 |

It ran again at d78833c, after the documents and a docstring, and exited 0 in 1102 s and 122.0
CPU-minutes (122.6 in the runs' cpu_s), with every figure of signoff/unawin.toml the same as at
206b343, and at aa22b8a, after comments, in 1088 s and 119.0 CPU-minutes with the same figures. The
same benches at f98a78f, with the machine less quiet, summed to 142.9 CPU-minutes, which shows how
far the CPU of a run rises with the machine's load: the same array deck took 61 CPU-seconds alone
and 93 at a load average of 18. Before the overrange benches came in, the capture flops of the
converter and array decks became the loads of their pins (design notes, 11.4), which took the
converter's decks down by about a third, and the array and offset searches took seven halvings. At
206b343 that left about 30 CPU-minutes of the 150 for the benches that the drawn macro and the
five-bit variant add.

At 6487ea9, after documents alone, `.ci/run` in a fresh clone with an empty HOME exited 0 in 1613 s
but took 182.1 CPU-minutes (183.4 in the runs' cpu_s), over the 150, on 8 cores with nothing else
running. It made the same 243 runs with every figure of signoff/unawin.toml the same as at 206b343,
and each bench took 0.8 to 2.1 times its CPU there. Run alone on that machine afterwards, the array
deck at tt_027C_1v80 took 38.8 CPU-seconds against 39.0 within the CI run, and the ramp deck there
218.9 against 268.9. At e1bb613, after documents alone again, it exited 0 in 1363 s and 151.4
CPU-minutes (152.3 in the runs' cpu_s) on the same machine, with the same figures. The same work
thus took 116.3 to 182.1 CPU-minutes from run to run, and the row ci_cpu_time in signoff/pending
stands until the runs keep under 150 CPU-minutes.

## 5. Open items

The file `signoff/pending` lists every row of the specification that is not met yet and every part
that is not built yet; CI prints it. It holds:

- `unawin_core:lvs:resistor_bodies`, open for the tool: signoff's LVS does not compare resistor
  bodies, and tests/test_layout_resistors.py stands in for it;
- `unawin_crossings:spec:preamp_gain`: 5.62 at ss_125C_1v62_rlow and under 7 at four more
  crossings of low resistance or high temperature at 1.62 V, after three recorded attempts with
  a swing clamp (design notes, section 7);
- `unawin_crossings:spec:preamp_steered_margin`: -0.030 V at ff_125C_1v62_rhigh, after the same
  attempts.
- `ci_cpu_time`: 182.1 and 151.4 CPU-minutes of user time in the clean-clone runs at 6487ea9 and
  e1bb613 against 150 (section 4).

At the crossings where the gain falls short, the offset sigma is 2.56 and 2.65 mV over 20 samples
and the decision time 1.35 and 0.92 ns with Q loaded by one dfxtp_1 and no wire, so the converter
still decides there. The ladder and the mux are not drawn, so the whole-array rows run on extracted
slices with the schematic ladder and mux and the wire loads read from the extracted core. The latch
energy budget of 0.25 pJ a cycle is no longer claimed, as the extracted latch takes 0.320 pJ at
ff_n40C_1v98; power is judged at every corner instead (design notes, section 6.3).

overrange_shift reads 0.100 LSB at both slow corners, which the bisection's 0.05 LSB brackets
place between 0.050 and 0.100 LSB, so its margin is not known to be more than nothing. At those
corners the bench approaches each trip point from the far side alone, where the history pushes a
slice towards the wrong code; the near side is counted at tt_027C_1v80 and ff_n40C_1v98 only
(design notes, 14.3). The bench runs at the nominal draw, with no mismatch samples. Both
overrange benches move VIN at the falling clock edge with a 0.1 ns edge, half a period before the
sample, so both rows hold only for an input that has settled for half a period: in a run of the
whole transistor converter at ss_125C_1v62 with VIN moving later in the period the shift exceeded
0.1 LSB, which fails, and no bench moves VIN later.

The threshold_agreement row runs at the nominal typical draw, where the slices' offsets are only
systematic (under 0.05 LSB). A model whose offsets had the wrong sign passes it (0.081 LSB in a
scratch run against the extracted slices) and fails model_dnl_error over its mismatch samples
instead (0.395 and 0.405 LSB on the model at ss_n40C_1v62, design notes, 10.6).

One test case of the measurement package is a listed miss, marked `xfail` in
`tests/test_spectrum.py`: the ideal 4-bit quantizer does not come within 0.2 dB of
6.02 N + 1.76 - 0.5 dB for the -0.5 dBFS sine centred on 0.900 V. At 4 bits the quantization error
of a sine is not uniform noise, and that sine also overloads code 15 by 0.05 LSB, so it gives
24.70 dB, 0.64 dB under the formula. The SNDR code agrees with a direct integral over the sine's
phase within 0.05 dB in the test beside it.

## 6. Documents

| File | Contents |
|---|---|
| doc/datasheet.rst | the converter's datasheet: pins, electrical characteristics over the corners, transfer function, curves, test mode and its serial format, the drawn core, the model |
| doc/design_review.rst | failing cases found in the reviews, with their fixes and the rows or runs that cover them (section 3: the corners-and-mismatch review, FR1 to FR13; section 4: the review of the signed-off converter, CR1 to CR10; section 5: the model's dynamics, CI's CPU and the input network, DD1 to DD7 and PR1 to PR6) |
| doc/design_notes.rst | design failures met while building, with cause and fix; the whole array (section 6), the crossings (section 7), the drawn core (section 8), the logic (section 9), the model (section 10), CI time (section 11), the drawn devices and wire loads (section 12), bench repairs (section 13) and the input network (section 14) |
| doc/plots/ | the datasheet's curves (`make plots`, doc/plot_datasheet.py), gm/ID tables and the StrongARM decision time (`make tables`), the drawn core (`make layout-plot`) |
| tables/ | the swept tables that the device comments cite, with their generators |
| layout/ | gdstk scripts of the drawn cells: device shapes, preamp, latch, bias and the core |
