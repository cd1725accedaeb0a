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
