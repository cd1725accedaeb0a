.. ------------------------------------------------------------------------------------------------
.. design_review.rst            failing cases from the plan's reviews
.. ------------------------------------------------------------------------------------------------

UNAWIN design review
====================

1. Review of the architecture
-----------------------------

The plan was reviewed before any design work by reading and by hand arithmetic with the kit's
model parameters. Each failing case below changed the plan. The last column names the bench, row
or test that covers the case, or the part that will cover it once built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - A mux of standard-threshold gates stops conducting between about 0.85 and 1.05 V of VX at
       ss_n40C_1v62, because the body effect lifts both thresholds past the 1.62 V supply.
     - Gates of nfet_01v8_lvt and pfet_01v8_lvt, Ron under 1 kOhm over 0.68 to 1.12 V.
     - mux bench (rows mux_ron_vin, mux_ron_vtest, mux_isolation_vin, mux_isolation_vtest at
       every corner). The model's VX-dependent input pole comes with the model.
   * - DR2
     - high
     - A slice offset budget of 3 mV fails the model's DNL row in about one set of seeds in seven.
     - Slice offset sigma of 2.5 mV or less at tt_027C_1v80 and ss_n40C_1v62 (pair 1.9 mV, loads
       0.8 mV, latch 1.0 mV referred to the input).
     - offset and offset_schematic benches (rows offset_sigma and offset_sigma_schematic, 40
       samples). The slow-corner samples enter the datasheet with the model.
   * - DR3
     - high
     - No fixed output common-mode window of the preamp holds over the 1.46 to 1 spread of
       res_high_po. A fully steered side at ss_125C_1v62 would push the VX-side input device into
       triode and make the VX load jump with the code.
     - Budget of the steered swing instead: the fully steered drain stays above 1.1 V less a
       threshold at ss_125C_1v62. The latch is sized for the lowest common mode.
     - preamp bench (rows preamp_gain, preamp_pole, preamp_tail_margin, preamp_steered_margin at
       every corner) and the decision bench at every corner.
   * - DR4
     - high
     - A -0.5 dBFS sine centred on 0.900 V misses the half-LSB code 0 in about one sample in
       three, so DNL(1) is forced to zero and the test-mode DNL is wrong.
     - Histogram sine centred on 0.8875 V with 0.2 V amplitude. The measurement package refuses a
       histogram whose end codes fall short of a minimum count.
     - tests/test_histogram.py (a sine that misses an end code fails). The model's test-mode sine
       comes with the model.
   * - DR5
     - high
     - The rescaling span LVLp - LVLn - 2 of the method reads every 4-bit DNL 0.071 LSB low.
     - The span is taken from the indices used (LVLp - LVLn - 1) and the reason is written beside
       the code.
     - tests/test_histogram.py (ideal 4-bit histogram gives DNL 0 within 0.01 LSB, thresholds at
       +0.3 and -0.3 LSB recovered within 0.01 LSB).
   * - DR6
     - medium
     - A 250 Ohm ladder unit 1 um wide has a negative body length, because the kit's head
       resistance alone is 299 Ohm at that width.
     - Units of 5.73 um by 3.13 um with the head counted in the tap ratios.
     - ladder bench (row ladder_inl at every corner).
   * - DR7
     - medium
     - A count of ones over 15 bits does not fit half a clock cycle at the slow Liberty corner.
     - Capture on the falling edge, register again on the rising edge and encode over a full
       cycle, so the code of edge n is registered at edge n+2.
     - logic bench (row logic_failures, latency checked for every code). The flow's slack rows
       come with the flow.
   * - DR8
     - medium
     - The CPU time of CI left out the faults and the model's bisections.
     - Recounted with the faults. Sample rows run at the typical corner unless they name theirs.
     - The wall time of the whole CI is recorded in the README.
   * - DR9
     - medium
     - Planted faults that fail only in some draws (a load 10 % long, two swapped ladder taps).
     - Faults that fail in every draw.
     - [[fault]] entries: bubble_neighbour (logic_failures) and swapped_preamp_inputs
       (ramp_typical) now. The long load (model_dnl) and the missing via (lvs) come with the
       model and the drawn core.

The logic_failures row covers the encoder alone until the histogram engine is built.

2. Second review of the plan
----------------------------

A second reading of the plan and the specification found the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR1
     - high
     - No transistor bench converted VTEST with TEST high, so a VTEST gate wired permanently off
       (or a weak one at ss_n40C_1v62) would pass every row while the production histogram is
       wrong on every chip.
     - The ramp bench converts a second ramp through VTEST with TEST high while VIN moves the
       other way, and its errors add to code_errors. The mux bench holds both gates to Ron and
       isolation limits.
     - ramp bench (rows ramp and ramp_typical) and mux bench (rows mux_ron_vtest and
       mux_isolation_vin). The mux bench fails when VX does not cover 0.68 to 1.12 V, which a
       scratch copy with the VTEST pfet held off shows at ss_n40C_1v62.

3. Review of the first cut
--------------------------

The first cut was read against its netlists and benches, a waveform of the decision bench at
ss_125C_1v62 was taken, and seven circuit defects were planted in a copy. The cases below are those
the benches did not catch or that the drawn core needed. The last column names what covers each
now, or the part that will cover it once built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FR1
     - high
     - A systematic slice offset (a latch reset device drawn long gives 18.6 mV) passes the
       decision and offset benches, which judge a time beyond the slice's own trip point and a
       sigma about the mean. No bench judged the offset at T1, the tap with least headroom.
     - The fifteen thresholds are judged against VREFB + (k - 0.5) LSB at every tap and corner.
     - array bench, row threshold_error (0.1 LSB, every corner). A preamp load 7 % long in one
       side, planted in a scratch copy, reads 0.127 LSB at tt_027C_1v80.
   * - FR2
     - high
     - The ladder's INL is taken against the line through T1 and T15, so a wrong end unit reads
       INL 0.
     - Each tap is judged against its own reference pins as well.
     - ladder bench, row ladder_tap_error (1.25 mV, every corner). A bottom unit twice as long
       reads 8.36 mV at tt_027C_1v80 while ladder_inl stays 0.
   * - FR3
     - medium
     - No transistor bench gave DNL before the model.
     - The fifteen trip points of one mismatch draw are found at once on the real ladder.
     - array bench, row array_dnl_cold (10 samples at ss_n40C_1v62, 0.6 LSB). One ladder unit
       four times long, planted in a scratch copy, reads 0.771 LSB (design notes, 6.4).
   * - FR4
     - medium
     - The tap and VX kick at the clock edge was measured in a three-slice harness only, and what
       remained at the next sampling edge was not measured.
     - The whole converter holds its inputs and is compared with itself clock-stopped.
     - kickback bench, row kick_residual (0.05 LSB, every corner). The 8 kOhm ladder failed it
       (design notes, 6.1) and was halved.
   * - FR5
     - medium
     - The preamp gain falls to 5.9 to 6.8 where low resistance meets 125 C, outside the corners.
     - Offset and decision time run at the worst crossing.
     - Crossing runs in the design notes, section 7, retaken on the current design under CR5: at
       ss_125C_1v62_rlow and ff_125C_1v62_rlow the offset sigma is 2.56 and 2.65 mV over 20
       samples and the decision time 1.347 and 0.922 ns; preamp_gain is a row there, listed in
       signoff/pending.
   * - FR6
     - low
     - The latch energy budget was quoted from an uncommitted bench, and power was judged at
       typical alone.
     - The latch bench is committed, and power is judged at every corner.
     - row power_corners (2.4 mW, every corner). The extracted latch takes 0.32 pJ a cycle at
       ff_n40C_1v98, so the 0.25 pJ budget is no longer claimed (design notes, 6.3).
   * - FR7
     - high
     - One preamp load 50 % long moves every threshold alike and cannot move the model's DNL.
     - One ladder unit four times long.
     - Fault long_ladder_unit on model_dnl_nominal: 0.912 LSB at code 7 against 0.6 in a
       scratch run at ss_n40C_1v62 (design notes, 10.6), and caught by signoff's fault stage.
   * - FR8
     - high
     - A core schematic built from unawin_slice carries ideal wire capacitors, so its LVS always
       fails.
     - analog/unawin_core.spice is written from the preamp, the latch and the kit's resistors.
     - lvs of unawin_core passes, and the fault missing_via fails it.
   * - FR9
     - high
     - CI could pass 30 minutes once the model and its fault run.
     - Short windows around each threshold, the circuit fault on a single-run row, stage times.
     - CI wall time and stage times in the README. The thresholds bench runs 183 clock cycles
       of the whole converter in fifteen windows of 5 mV, as three parts at once (design notes,
       10.5 and 11.1), and the model bench about 1.5 CPU-minutes a draw (10.3). The ramp's
       450 s rerun under swapped_preamp_inputs put CI at 1941 s, so that fault fails the
       22-cycle row code_centres instead of ramp_typical (11.1).
   * - FR10
     - high
     - A core row on decision time passes an offset that the layout adds.
     - The trip points of both slices of the extracted core against their ideal taps.
     - signoff/unawin_core.toml, row core_trip_error (0.1 LSB, every corner). A segment of the
       old 5.73 um units in the 4 kOhm ladder reads 0.49 LSB on the schematic.
   * - FR11
     - medium
     - A kickback residual taken on the ramp measures the ramp's lag and the slew after each
       step.
     - Inputs held in both TEST states, edges after a change skipped.
     - kickback bench and the tests of benches/kickback_residual.py.
   * - FR12
     - medium
     - A trip search in a fixed window around the ideal tap crashes when a ladder fault moves the
       tap by a large part of an LSB.
     - Each search is centred on its tap's own DC voltage, and a trip outside the window is an
       error.
     - array and core_trip benches. With one ladder unit four times long in a scratch copy, the
       array search followed the moved tap and finished with no fault (design notes, 6.4). The
       model bench's array search follows it the same way, and the fault long_ladder_unit is
       caught on model_dnl_nominal by its figure, not by a crash.
   * - FR13
     - high
     - Comparing the array thresholds with the transistor converter never runs the model.
     - The model with unawin_digital is swept and compared with the transistor converter.
     - thresholds bench, row threshold_agreement. Comparator k on threshold k + 1 reads 1.02
       LSB against 0.2 in a scratch run. Offsets of flipped sign read only 0.081 LSB at the
       nominal typical draw, where the offsets are systematic and under 0.05 LSB, and are caught
       by model_dnl_error over its mismatch samples instead (0.395 and 0.405 LSB against 0.1,
       design notes, 10.6).

4. Review of the signed-off converter
-------------------------------------

The signed-off converter was read as at a design review: its netlists, layout scripts and the
extracted core, single-corner runs, and eight defects planted in copies, each against the bench
that should catch it. Each failing case below was mended, or its row is listed with its figure.
No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CR1
     - high
     - Each 11.46 um ladder unit of the core had one licon slot in each head, at a width the kit
       does not offer. Magic reads w and l from the body and LVS does not compare resistor
       bodies, so the extracted core simulated a unit whose drawn heads were many times its
       model's.
     - Each unit is two 5.73 um units in parallel, and every head carries the slot row of the
       kit's generators, 8 slots at 5.73 um (design notes, 12.1).
     - tests/test_layout_resistors.py on every built GDS, under the pending row
       unawin_core:lvs:resistor_bodies whose reason starts with 'tool:'. A scratch copy with one
       slot a head failed it on the core.
   * - CR2
     - medium
     - The preamp loads were drawn as two 14 um units in series against one 28 um unit in the
       schematic, and LVS merges series resistors. The drawn load is 3.9 % higher.
     - The schematic holds the two drawn units, each 13.43 um, with the drawn dummies (12.2).
     - The resistor test, and preamp_steered_margin at 0.047 V at ss_125C_1v62.
   * - CR3
     - medium
     - unawin_adc's wire loads were estimates for a 12 um slice pitch, where the core is drawn at
       24.6 um.
     - The converter takes each slice's wire load from the extracted core until the array is
       drawn: 121 fF on VX, 8.9 fF a tap with 2.8 fF of it to VX (12.4).
     - kick_residual at every corner, 0.0379 LSB at ss_125C_1v62 in a single-corner run.
   * - CR4
     - medium
     - benches/on_schematic.py read only ngspice's stdout, so an aborted run printed stale
       figures, and the schematic offset row ran the extracted bias.
     - stdout and stderr read together with signoff's error patterns, and the bias schematic
       included (13.1).
     - tests/test_bench_on_schematic.py with the error on stderr; six of its cases failed
       against the old script.
   * - CR5
     - medium
     - The crossing runs were of an earlier design, left out the passives against the
       transistors and the steered margin, and preamp_gain read 5.90 at a crossing.
     - All crossings retaken on the current design, with three recorded attempts to mend the
       preamp (design notes, section 7).
     - signoff/unawin_crossings.toml: preamp_gain (5.62 at worst) and preamp_steered_margin
       (-0.030 V) at the crossings where they miss, listed in signoff/pending.
   * - CR6
     - medium
     - No row compared the model's dynamics with the transistors, so a model without its VX pole
       passed every row.
     - A dynamic agreement bench on a sine near fs/2, and the model bench prints its decision
       delay beside the decision bench's.
     - dynamic bench, rows dynamic_code_difference and dynamic_differing_share; the fault
       model_without_vx_pole. See design notes, section 10.
   * - CR7
     - medium
     - The logic bench filled only bins 0 and 15 with a whole frame, so a short counter elsewhere
       passed.
     - A DC frame of 2^17 samples at every code (13.2).
     - logic_failures. Bin 8 at 17 bits in a scratch copy failed 4 checks.
   * - CR8
     - low
     - The worst-pick test passed a lost abs(), and decode_frames.py and the flow's worst-slack
       selection had no tests.
     - Both signs in both orders; the flow's figures in flow/figures.py (13.3).
     - tests/test_bench_thresholds.py, tests/test_logic_decode_frames.py and
       tests/test_flow_figures.py, each seen to fail on its planted slip.
   * - CR9
     - low
     - The noise estimate drove VX ideally and left out the ladder's and VX's noise.
     - The slice sits on the real ladder's tap, and kT/C of VX is added by hand; the whole is
       called an estimate. The kit's resistors make noise in the models that signoff simulates
       (12.5), so the loads were already counted.
     - The model bench's noise figure, which fails if the ladder makes no noise (10.4).
   * - CR10
     - low
     - The flow's two corners are timed on one nominal-RC SPEF without saying so, and the README
       called model_sndr_nyquist met without naming its draw.
     - A note in flow/run.sh and the datasheet; the README names each figure's draw and run.
     - The flow row's note and the README's results.

5. Review of the model's dynamics and of CI's CPU time
------------------------------------------------------

The converter with drawn devices true to their models was read again as a designer, with the
model and the whole transistor converter run on longer records near fs/2 at ss_n40C_1v62 and on
scratch copies of the input network. The cases of the model and of CI come first. The input
network's cases (the ladder's drag and settling, the mux's code-dependent delay, overrange
recovery) changed the converter itself and follow them, from DD1 on. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DD2
     - medium
     - The aperture delay was measured at 15 mV/ns, a slope chosen with the dynamic row in view,
       while the record slews at up to 57 mV/ns, and the 36-sample record could not tell
       apertures 40 ps apart. The drag halved or made uniform along the ladder passed.
     - A 76-sample record near fs/2 whose resolution is stated (a common timing error of 40 ps
       changes at most 8 codes). Each comparator has its own preamplifier state, limited at the
       L of a DC sweep of the slice, so one aperture holds at every slope; the deck's
       57.8 mV/ns ramps land within 2 ps of the model. VX's load has a table for each direction
       (design notes, 10.9).
     - dynamic bench, rows dynamic_code_difference and dynamic_differing_share; the aperture
       deck's steep-ramp check, printed by the model bench. The drag halved is caught at both
       corners; the drag made uniform is caught at tt_027C_1v80 and is a listed miss at
       ss_n40C_1v62 (4 of 76 codes), where its SNDR reads 0.95 dB off the converter's.
   * - DD3
     - medium
     - The model's dynamics were judged only at tt_027C_1v80; at ss_n40C_1v62, 17 of 128 codes
       differed, and the model read 0.8 dB under the transistors.
     - The same rows at ss_n40C_1v62, and the bench prints the converter's, the model's and an
       ideal quantizer's SNDR of its record.
     - rows dynamic_code_difference_cold and dynamic_differing_share_cold (5 of 76 codes at the
       nominal draw, model 22.22 dB against 22.30 dB, design notes 10.9).
   * - DD4
     - low
     - Design notes 12.1 read the kit's num_con_row as the head's contact count in its mismatch
       term and claimed a head mismatch 1.37 times the model's; the model uses num_con_row in
       neither resistance nor mismatch.
     - The note is corrected, and the resistor test prints the generators' slot row alone.
     - tests/test_layout_resistors.py and design notes 12.1.
   * - DD5
     - medium
     - Every one of the model bench's 31 draws measured the transistor dynamics again, and CI
       used 194 CPU-minutes against the 150 that a 2-core machine can spend.
     - The draws run the model without dynamics; every bench prints its own CPU; the benches
       were made cheaper without losing a row, corner, sample or fault.
     - The README's CPU table from the runs' own logs and the CPU time that .ci/run prints.
   * - PR1
     - high
     - The draws' dynamics were 26 of the model bench's 67 CPU-minutes, not the 105 counted from
       wall time, so removing them alone would leave CI near 169 CPU-minutes.
     - Each bench's CPU summed from its runs' own cpu_s figures by benches/cpu_table.py, and the
       cuts chosen from that table (design notes, section 11).
     - The README's CPU table; the clean-clone CI's CPU time.
   * - PR2
     - high
     - signoff starts every run of a bench at once, so a draw cannot take the nominal draw's
       dynamics.
     - The draws run with dynamics = 0, from their own thresholds, decision law and noise. The
       draws' own dynamics and SNDR are the make target model-draws.
     - The recorded model-draws run (design notes, 10.10): the test-mode DNL moves by at most
       0.0046 LSB on the three draws with the largest offsets and 0.0077 LSB on any draw.
   * - DD1
     - high
     - The taps are dragged by VX's slope through each preamp's input pair into the 4 kOhm
       ladder: T8 lagged 0.351 ns rising and 0.511 ns falling at tt_027C_1v80, a bow along the
       ladder rather than a common delay, and the binding model row near fs/10 lost 0.3 dB to it.
     - The ladder at 2 kOhm, four kit-width res_high_po in parallel a half-LSB unit, chosen from a
       sweep of two to five bodies (design notes, 14.1). The drawn core carries the same units.
     - The sweep table of design notes 14.1 (T8 drag 0.204 and 0.271 ns at tt_027C_1v80,
       kick_residual 0.0099 LSB at ss_125C_1v62); the before-and-after table of 14.5;
       core_trip_error on the extracted core; tests/test_layout_resistors.py.
   * - DD6
     - medium
     - No bench stepped the input by more than a few LSB between samples, and a sample near a
       threshold one clock after a full-scale step read the wrong code at both slow corners.
     - The 2 kOhm ladder of DD1. The preamplifier was not changed, because the ladder alone met
       the rows (design notes, 14.3).
     - overrange bench, row overrange_shift at ss_n40C_1v62 and ss_125C_1v62 (bisected to
       0.05 LSB), and overrange_count, row overrange_wrong_codes at tt_027C_1v80 and
       ff_n40C_1v98. The design as landed fails both; a scratch copy with 100 fF on each
       preamplifier output fails both. The datasheet's overrange recovery.
   * - DD7
     - high
     - The mux's Ron peaked at 628 Ohm mid-window into a VX load that also peaks there, so VX's
       delay depended on the code, which distorts a fast input at ss_n40C_1v62.
     - Gates about four times wider (nfet 80 um, pfet 180 um) and a select buffer scaled with
       them (design notes, 14.2).
     - mux bench, row mux_delay_spread (0.270 ns at ss_n40C_1v62 against 0.3, where the mux as
       landed reads 0.866 ns); the long record of ``make dynamic-long`` (design notes, 14.4).
   * - PR3
     - medium
     - A mux three times wider still spread (source + Ron) x C_VX over 0.3 ns at ss_n40C_1v62, and
       the mux bench loaded VX with 40 fF where unawin_adc carries 121 fF.
     - The mux bench carries unawin_adc's VX wire (79 fF to AVSS and 2.8 fF to each tap) and
       sweeps VX over 0.58 to 1.22 V. The mux was sized from the row.
     - Row mux_delay_spread; a copy three times wider reads 0.353 ns on the new bench.
   * - PR4
     - medium
     - A 1 kOhm ladder would draw 0.33 to 0.45 mA through the 20 Ohm reference sources and put T1
       0.25 to 0.34 LSB above its ideal, which threshold_error, referred to the ladder's pins,
       does not see.
     - The ladder at 2 kOhm, and 1.68 kOhm at its least (ff_n40C_1v98). The datasheet states the
       gain error per Ohm of reference source and the largest source for 0.15 LSB at T1.
     - The ladder table of design notes 14.1 (T1 0.124 to 0.174 LSB from its ideal against the
       20 Ohm sources); the datasheet, section 4.
   * - PR5
     - medium
     - The SNDR near fs/2 moves by up to 0.5 dB with the sampling phase alone on 128 samples, so
       a row on it would be decided by phase.
     - The SNDR near fs/2 on 256 samples is the make target dynamic-long, and CI gates the mux's
       spread instead.
     - The recorded ``make dynamic-long`` runs (design notes, 14.4): 24.24 dB against 21.87 dB as
       landed, with an ideal quantizer at 24.64 dB.
   * - PR6
     - low
     - Overrange recovery stated without VIN's timing, decision time without Q's load, the VX
       table as the pin's load, and datasheet section 1 from an older run.
     - Conditions named.
     - Datasheet sections 1, 3 and 4; README.
