.. ------------------------------------------------------------------------------------------------
.. design_notes.rst             design failures met, with cause and fix
.. ------------------------------------------------------------------------------------------------

UNAWIN design notes
===================

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.
Figures are from the schematic, in single-corner ngspice runs of the block's bench (mux, preamp,
decision, ramp) or, for the latch, of an uncommitted bench of the latch alone, on the version of
the block that the entry describes. The figures before a fix cannot be reproduced from the files
that are committed now.

1. Test-input mux
-----------------

1.1 Gates too narrow at ss_n40C_1v62
   Low-threshold gates of 10 um each, wells on the rails, gave 2.1 kOhm near VX = 0.9 V at
   ss_n40C_1v62. The body effect leaves the nfet about 7 uS/um and the pfet 40 uS/um there, so
   most of the width went to the pfet (nfet 20 um, pfet 40 um). Ron now peaks at 630 Ohm, and wells
   that follow VX were not needed.

1.2 Internal node named like a port
   The select buffer's inner node was first named ``test``, which SPICE reads as the port TEST
   (node names are not case-sensitive). The second inverter then drove the TEST input and VTEST
   was never selected. The gate phases are now ``sel`` and ``selb``.

1.3 Mux load
   A 2.2 pF MOS capacitor in place of the VX load made the ss_n40C_1v62 delay read 0.73 ns. The
   fifteen preamp pairs load VX with 0.95 to 1.56 pF only, because each pair's source follows VX,
   so the mux bench now loads VX with the real preamps and bias (0.39 ns).

1.4 A dead gate that the Ron measure would have passed
   The mux bench took the worst Ron over the sweep points whose VX lay inside 0.68 to 1.12 V. A
   gate that never conducts leaves VX outside that range, and with no point inside the worst
   read 0 Ohm. A gate that conducts over part of the range alone had only that part judged. The
   bench now fails when VX does not cover the whole range in either mode. A scratch copy with the
   VTEST pfet's gate tied to AVDD, the case of the second review, fails so at ss_n40C_1v62.

2. Preamplifier and bias
------------------------

2.1 Tail current at the bottom tap
   An 11:4 mirror gave only 47.6 uA at ss_n40C_1v62 with both inputs at T1, because the tail drain
   sits about 0.12 V above AVSS while the diode's drain sits at 0.58 V. Twelve fingers against the
   diode's four give 52 to 57 uA at T1 over the corners.

2.2 Gain held by the steered swing
   The gain is (gm/ID) I R / 2, and I R is capped by the steered-swing budget at ss_125C_1v62, so
   a longer load cannot add gain. A longer pair (L 0.5 um) did not help either, because gm/ID fell
   as much as the output conductance improved. The gain is 7.3 to 8.9 at the four corners, and
   falls to 5.9 to 6.8 at crossings of low resistance with high temperature that the corners do
   not hold. That case is listed in signoff/pending.

2.3 A measure that ngspice cannot evaluate
   ``meas ... when vdiff=threshold[0]`` fails in ngspice, so the pole was never measured. The level
   is now passed as ``$&threshold``, every measure is preset to -1, and the figures are withheld
   when a measure fails, so a stale value cannot be printed.

2.4 Stand-in load of the pole
   While the latch was unfinished, each preamp output was loaded by an nfet gate of 2 um by
   0.5 um in inversion, which gave a worst pole of 224 MHz at ss_125C_1v62. The bench now loads
   the outputs with unawin_latch held in reset, its state while the preamp settles, and the
   worst pole reads 238 MHz. The bench also fails when OUTP - OUTN is not positive with VX above
   the tap, a check that was printed before but judged nowhere.

3. StrongARM latch
------------------

3.1 Hysteresis from the set-reset latch
   With the NAND latch driven straight from the StrongARM outputs, the trip point moved by 3.2 mV
   either way with the previous decision, because the NAND's gate load depends on the state it
   holds. Two isolation inverters on each side make the load state-independent, and the
   hysteresis fell below 0.01 mV.

3.2 Slow decisions below 2 mV
   With pfet_01v8 in the cross-coupled pair, both StrongARM outputs fell past the buffer threshold
   below about 2 mV of input before the pfets (threshold magnitude near 1 V at ss and 1.62 V)
   began to regenerate. Set and reset were then asserted together, and Q waited about 0.3 ns for the losing
   side to recover (1.39 ns at 1 mV at ss_125C_1v62). Cross-coupled pfet_01v8_lvt removed the kink
   (1.15 ns at 1 mV) and left the latch offset at 3.7 mV.

3.3 Print step that caps the time step
   In ngspice the print step of ``tran`` also caps the time step, so a 10 ps print step made each
   two-cycle probe take 5 s. A 50 ps step gives the same decision time within 2 ps in a fifth of
   the time. The whole-converter decks use 200 ps for the same reason.

4. Logic
--------

4.1 Bubble expectation of the encoder testbench
   The testbench first expected every single bubble to be removed exactly. A bubble within two
   bits of the thermometer's edge can move the code by one through the majority of three, which
   the architecture allows, so the testbench now expects the exact code only where the two bits
   on each side of the bubble agree, and a code within one elsewhere.

5. Whole-converter benches
--------------------------

5.1 Run time of the ramp
   The first ramp deck took 14 minutes a corner, because its 20 ps print step capped the time
   step through every quiet part of each cycle. A 200 ps print step and the KLU solver brought it
   to about 7 minutes with the same codes, and the ramps were shortened from about five samples a
   code to about three.

5.2 A slewing sample counted as a ramp sample
   At ss_n40C_1v62 and ss_125C_1v62 the VTEST ramp began with a code of 2 or 4 and counted one
   reversal. VTEST crept up from 0.68 to 0.69 V between the two ramps, so the ramp search took in
   the sample taken 2 ns after TEST rose, while VX was still slewing down from the end of the VIN
   ramp. VTEST now holds still between the ramps, and the first VTEST ramp sample comes 30 ns
   after the switch. Both slow corners then read no error.

5.3 Power figure echoed from a measure that ngspice keeps apart
   The power deck measured with ``.meas`` lines and echoed ``$&avdd_mw`` from the control
   section, where that vector does not exist, so ngspice printed an error and the run was void.
   The averages are now measured inside the control section over the same twenty cycles.


6. Whole array
--------------

The figures of sections 6.1 to 6.4 are from the schematic, from ``signoff sim signoff/unawin.toml
BENCH --corner CORNER --samples 0`` unless a sample count is given, on the files as committed with
it; section 6.3 gives its extracted figures, section 6.5 those of the CI run, and the table of
6.4 says where a run had the extracted cells.

6.1 Tap settling after the latch kickback
   The kickback bench held the inputs for six cycles at each level and compared VX and the taps
   just before each sampling edge with the same circuit clock-stopped. With the 8 kOhm ladder of
   5.73 um units, T9 read 0.042 LSB low at tt_027C_1v80 and 0.066 LSB at ss_125C_1v62, against
   0.05 LSB. The rising edge kicks a middle tap by about 40 mV and the falling edge by about
   35 mV the other way, and the tap then settles with the ladder's slowest mode, its resistance
   times the fifteen preamp inputs over pi squared (1.35 ns at tt_027C_1v80). Units twice as wide
   halve the ladder to 4 kOhm (100 uA of reference current); they are now drawn as two 5.73 um
   units in parallel (12.1). The residual is now 0.008,
   0.014, 0.020 and 0.004 LSB at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98. VX
   itself keeps under 0.004 LSB, because its fifteen kicks average over 1 pF behind the mux.

6.2 Threshold error on the real ladder
   The array bench bisects all fifteen trip points at once around each tap's own DC voltage. With
   the 8 kOhm ladder the worst error was 0.081 LSB at ss_125C_1v62 (slice 8). With 4 kOhm it is
   0.017, 0.004, 0.002 and 0.026 LSB at the four corners. At ss_n40C_1v62 the ten mismatch samples
   give a worst DNL of 0.14 to 0.38 LSB (row array_dnl_cold, at most 0.6 LSB).

6.3 Latch energy over its budget once drawn
   The latch-alone bench (benches/latch_energy.sp, ``make latch-energy``) toggles the output on
   every decision and integrates the latch's own supply. On the schematic, with the second clock
   buffer at w 1/2, the latch took 0.256 pJ a cycle at ff_n40C_1v98 against the plan's budget of
   0.25 pJ. Both clock stages at the minimum width gave 0.241 pJ there and 0.194 pJ at
   tt_027C_1v80, and moved the decision time at ss_125C_1v62 from 0.925 to 0.923 ns. The extracted
   latch adds about 40 fF of wiring, most of it on the supply rails, setn (5.4 fF) and clki
   (4.4 fF), and takes 0.261 pJ at tt_027C_1v80 and 0.320 pJ at ff_n40C_1v98. The budget of
   0.25 pJ a cycle is therefore no longer claimed. The converter's power is judged instead at
   every corner (row power_corners, 2.4 mW), with the latches extracted, and was 2.15 mW at
   ff_n40C_1v98 (``signoff sim signoff/unawin.toml power --corner ff_n40C_1v98``).

6.4 Defects planted once in scratch copies
   Each new row was run once on a scratch copy of the project with a defect it guards, at one
   corner. These copies are not committed.

   .. list-table::
      :header-rows: 1
      :widths: 30 25 45

      * - Defect
        - Row and corner
        - Figure
      * - bottom ladder unit drawn twice as long
        - ladder_tap_error, tt_027C_1v80
        - 8.36 mV against 1.25 mV (ladder_inl stays 0 LSB)
      * - one preamp load 30 um against 28 um
        - threshold_error, tt_027C_1v80
        - 0.127 LSB against 0.1 LSB
      * - preamp tail of 20 fingers against 12
        - power_corners, ff_n40C_1v98
        - 3.11 mW against 2.4 mW
      * - the 8 kOhm ladder of 6.1
        - kick_residual, ss_125C_1v62
        - 0.066 LSB against 0.05 LSB
      * - ladder unit XR7b (mid7 to T8) four times long
        - array_dnl_cold, ss_n40C_1v62, ``--samples 2``, extracted preamps, latches and bias
        - 0.755 and 0.771 LSB against 0.6 LSB (0.911 LSB at the nominal draw); the search
          followed the moved tap and reported no fault
      * - core segment of 5.73 um units in a 4 kOhm ladder
        - core_trip_error, tt_027C_1v80 (schematic)
        - 0.49 LSB against 0.1 LSB

6.5 The whole-array rows with the drawn slices
   Sections 6.1 and 6.2 were run with the schematic slices. In the clean-clone CI run of
   2026-12-25 (``.ci/run``, ``signoff run signoff/unawin.toml``), the array and kickback decks
   ran on the preamp, latch and bias as Magic extracted them, with the ladder and the mux from
   the schematic. threshold_error was 0.024, 0.009, 0.010 and 0.053 LSB and kick_residual 0.017,
   0.029, 0.044 and 0.009 LSB at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98, and
   the ten samples of array_dnl_cold gave 0.16 to 0.38 LSB. The kickback residual at
   ss_125C_1v62 rose from 0.020 to 0.044 LSB, 0.006 LSB inside its limit. Between the two runs
   the preamp, latch and bias became extracted and the slice wire loads took the extracted core's
   values. Drawing the ladder adds its own wiring to the taps, so kick_residual is the row to
   watch when the ladder is drawn.

7. Crossings outside the four corners
-------------------------------------

The ranges allow crossings that the four corners do not hold: slow and cold, fast and hot at low
supply, and the passives against the transistors. The preamp, mux, decision and offset benches
were run once at nine of them on 2026-12-25, on the design after 12.2 and 12.3, with
``signoff sim -j 1 signoff/unawin_crossings.toml BENCH --corner CORNER --samples 0`` from that
configuration as it stood at commit 75d6a2e, with all nine. The preamp and mux run on the schematic, and the
decision and offset on the extracted preamp, latch and bias (the latch drawn at the 20.66 um slice
width of 12.3). Each low-resistance case runs at 1.62 V, which is worst for gain and headroom;
ss_125C_1v98_rlow (5.67), ff_125C_1v98_rlow (5.90) and ss_n40C_1v98_rlow (7.03) bear that out.

The figures are listed below, with the limits of the rows at the four corners. A figure in bold
misses its row.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 12 12 10

   * - Crossing
     - Gain (min 7)
     - Pole, MHz (min 200)
     - Tail margin, V (min 0.05)
     - Steered margin, V (min 0)
     - Mux Ron, kOhm (max 1)
     - Isolation, dB (min 40)
     - Decision, ns (max 3.5)
   * - ff_125C_1v62_rlow
     - **5.87**
     - 301
     - 0.159
     - 0.217
     - 0.206
     - 106
     - 0.922
   * - tt_125C_1v62
     - **6.64**
     - 266
     - 0.135
     - 0.126
     - 0.251
     - 114
     - 1.099
   * - ss_n40C_1v98_rhigh
     - 9.09
     - 248
     - 0.065
     - 0.634
     - 0.165
     - 134
     - 0.804
   * - ff_027C_1v62_rlow
     - **6.67**
     - 303
     - 0.129
     - 0.340
     - 0.208
     - 131
     - 0.866
   * - ss_n40C_1v62_rlow
     - **6.94**
     - 304
     - 0.063
     - 0.493
     - 0.629
     - 126
     - 1.337
   * - ss_125C_1v62_rlow
     - **5.64**
     - 304
     - 0.113
     - 0.287
     - 0.318
     - 120
     - 1.347
   * - ff_n40C_1v62_rhigh
     - 9.36
     - 240
     - 0.105
     - 0.203
     - 0.217
     - 132
     - 0.859
   * - ff_n40C_1v98_rhigh
     - 9.52
     - 244
     - 0.109
     - 0.558
     - 0.077
     - 138
     - 0.590
   * - ff_125C_1v62_rhigh
     - 7.57
     - 239
     - 0.157
     - **-0.026**
     - 0.206
     - 106
     - 0.927

Ron and isolation are the worse of the two gates. The preamp runs of the table took the bias
extracted. With the bias schematic, as the committed configuration runs it now, ss_125C_1v62_rlow
reads 5.62 and ff_125C_1v62_rhigh -0.030 V (``signoff run signoff/unawin_crossings.toml``). The offset sigma over 20 samples
(``--samples 20``) is 2.56 mV at ss_125C_1v62_rlow and 2.65 mV at ff_125C_1v62_rlow, against
2.37 mV at tt_027C_1v80 and the row's 4 mV. Both are over the 2.5 mV budget of the first design
review, because the latch's share grows as the gain falls.

The gain is (gm/ID) I R / 2. At 125 C gm/ID is about 16 /V against 18.8 at 27 C, and at low
resistance I R is 0.71 V, so a gain of 7 needs 0.875 V. The high-resistance load is 1.32 times
the low one, so the same design would then drop about 1.16 V at high resistance, past the
0.935 V that leaves 0.047 V of steered margin at ss_125C_1v62. A plain resistive load cannot
hold both rows. Three attempts with a swing clamp (two nfets in antiparallel between OUTP and
OUTN) were run at all thirteen corners on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - A1: nfet clamp W 1 L 0.15, loads 2 x 16.93 um
     - A2: tail x 1.14, loads 2 x 15.18 um, lvt clamp W 2
     - A3: as A2, loads 2 x 15.50 um, lvt clamp W 1
   * - tt_027C_1v80
     - 9.14, 220 MHz, 0.322 V
     - 9.27, 226 MHz, 0.374 V
     - 9.43, 230 MHz, 0.338 V
   * - ss_n40C_1v62
     - 10.73, **197 MHz**, 0.154 V
     - 10.86, 203 MHz, 0.197 V
     - 11.03, 207 MHz, 0.163 V
   * - ss_125C_1v62
     - 8.80, **192 MHz**, **-0.010 V**
     - 8.95, **197 MHz**, 0.039 V
     - 9.10, 202 MHz, **-0.006 V**
   * - ff_n40C_1v98
     - 8.94, 249 MHz, 0.642 V
     - 9.05, 255 MHz, 0.686 V
     - 9.20, 259 MHz, 0.660 V
   * - ss_125C_1v62_rlow
     - **6.86**, 244 MHz, 0.162 V
     - **6.98**, 250 MHz, 0.203 V
     - 7.10, 255 MHz, 0.165 V
   * - ff_125C_1v62_rlow
     - 7.11, 244 MHz, 0.125 V
     - 7.24, 248 MHz, 0.198 V
     - 7.36, 254 MHz, 0.157 V
   * - ff_125C_1v62_rhigh
     - 9.09, **193 MHz**, **-0.039 V**
     - 9.24, **198 MHz**, 0.033 V
     - 9.39, 203 MHz, **-0.012 V**

Each entry gives the gain, the pole and the steered margin. The standard-threshold clamp of A1
is too weak under body effect. The clamp's capacitance costs about 8 % of the pole in A2, and
its 14 % more tail current raises the power at ff_n40C_1v98 to 2.24 mW on the schematic
(2.01 mW before), about 2.38 mW once drawn against 2.4 mW. A3 holds the gain and the pole
everywhere (7.10 and 202 MHz at worst) but loses the steered margin at ss_125C_1v62 (-0.006 V),
a locked corner. Gain times pole is gm / (2 pi C), and 7 at low resistance with 200 MHz at high
resistance needs about 1.82 GHz against the 1.75 GHz that the pair gives within the power
limit, so a clamp sized between A2 and A3 would sit on both limits with no margin. The preamp is
left as it was, and the two rows stand in signoff/unawin_crossings.toml at the crossings where
they miss, listed in signoff/pending with their figures. The decision time at those crossings
stays under 1.35 ns, so the converter still decides in time there.

8. Drawn core
-------------

8.1 Two via cuts 10 nm apart
   The preamp's tail and pair both drop their source strips onto the tail bus in met2. Where a
   tail strip and a pair strip lay 10 nm apart, their two via1 cuts merged into one 0.16 um cut,
   which the kit's deck refuses (via.1a_b). The pair's strip now stops on the tail's via pad.

8.2 Joins that stopped short of the strip metal
   In the latch, the n-to-p drain joins of the cross-coupled pair first started 0.1 um inside the
   diffusion, short of the metal over each strip on the 1 um and 2 um fingers, so LVS found both
   devices open. The joins now start at the middle of each strip.

8.3 Dummy gates left floating
   The dummy-finger tie of layout/devices.py stops its li 0.1 um into the diffusion. On the
   preamp's 8 um and 12 um fingers the first contact lies closer than that, but on the latch's
   2 um input-pair fingers it starts 0.115 um in, so the dummy gates floated. layout/latch.py
   runs the li down to the strip.

8.4 Mirrored preamps cannot abut
   The preamp's OUTP and OUTN lines run to its cell edge, so two preamps mirrored onto a shared
   edge would short the slices. The core leaves 1 um between them.

8.5 Ladder row under the preamps
   The ladder units grew from 5.73 um to twice that width (section 6.1), and the taller row then
   overlapped the preamps' tap and bias lines (poly.9 and rpm.3 in Magic's rules). The lines and
   the preamps are now placed from the top of the row.

8.6 Capacitor row too far from a substrate tap
   The bias's second decoupling row lay 27 um from the ring at its middle, past the 15 um of
   Magic's latch-up rule (LU.2). A p-tap row above it joins the ring. The row was first drawn
   with met1 over it like the ring, and the NBIAS drop, which crosses it in met1, shorted NBIAS
   to AVSS. The row is now li only.

8.7 Preamp bench on the extracted netlist
   The preamp bench reads the tail's and the pair's vdsat by device name, and the extracted
   netlist renumbers the devices, so every preamp run failed once the preamp was drawn. The bench
   now runs through benches/on_schematic.py, which puts the schematics of the preamp and latch
   ahead of the extracted ones, as the schematic offset bench already did. The preamp's speed and
   kickback are judged extracted by decision_time, kick_residual and the ramp.

8.8 Bias diode outside the tails' row
   The plan put the preamp tail and the bias diode in one row with dummies. One diode in
   unawin_bias feeds the fifteen tails across the array, and the core holds two slices, so the
   diode is drawn in unawin_bias with a dummy finger at each end, and each tail in its own
   preamp's row with a dummy finger at each end. A mismatch between diode and tail moves that
   slice's tail current, so its gain and its power, and its offset only at second order through
   the pair's overdrive. The tail current's effects are judged with the drawn bias, preamp and
   latch at every corner by decision_time, power_corners and the ramp. No row judges the
   placement itself, as the extraction carries no gradient.

9. Logic and its flow
---------------------

The figures of this section are from RTL simulation (Icarus and Verilator) and from single runs
of flow/run.sh, on the versions that each entry describes.

9.1 A loop function beyond Yosys's Verilog reader
   The stock flow's default front end, ``read_verilog -sv``, stops on the count-of-ones function of
   unawin_encoder. The flow reads the logic with the slang front end (``SYNTH_HDL_FRONTEND =
   slang``), which Icarus and Verilator agree with.

9.2 Unknowns reported on a known concatenation
   Icarus 13 reported ``$isunknown`` true on the concatenation of code, SDO, SDO_VALID and DONE
   while each of them was known. The reset test checks each output on its own.

9.3 Thermometer budget against the falling edge
   The capture flops take the thermometer on the falling edge. An input delay given with
   ``-clock_fall`` is launched by the falling edge and is then timed a whole cycle late. The SDC
   gives the latches' 3.5 ns against the rising edge, which leaves the half-cycle path 1.5 ns.
   OpenSTA counts input budgets from the clock pin, so the clock tree's latency inside the logic
   (about 1 ns) adds to that path's setup slack; the analog clock buffers of the slices are not
   in the flow.

9.4 Defects planted once in scratch copies
   Each defect was put in a scratch copy of the tree and the logic bench run there with
   ``signoff sim signoff/unawin.toml logic``. The copies are not committed.

   .. list-table::
      :header-rows: 1
      :widths: 60 40

      * - Defect
        - Failed checks
      * - the planted bubble_neighbour patch
        - 105 (encoder bench)
      * - bins of 17 bits
        - 8
      * - the capture ends one sample early
        - 381
      * - each bin shifted out LSB first
        - 455
      * - DONE left out of reset
        - 130 (reset test)

   The flow's rows were run once on a scratch copy whose encoder takes its majority and count of
   ones from the falling-edge capture flops, leaving out the rising-edge register, so the count
   has half a cycle. ``bash flow/run.sh`` there gave a routed setup slack of -3.59 ns at the slow
   corner against 0.620 ns in the project, with a hold slack of 0.222 ns and no violations, which
   bears out the full cycle that the architecture gives the count.

10. Model and its benches
-------------------------

The figures of this section come from single-corner ``signoff sim`` runs of the model and
thresholds benches, or of the entry's own deck, on the preamp, latch and bias as Magic extracted
them with the ladder and the mux from the schematic. Figures named as the model's come from the
model with its parameters from those runs.

10.1 Inputs taken as linear between updates
   The first model drew its inputs as straight lines between the testbench's updates. A DC step
   then became a ramp over a whole clock period, which would have moved every transition of the
   thresholds bench. The model holds each input between updates, as a real signal does, and the
   sine testbenches update 20 times a clock period. At fs/2 the SNDR then moved by 0.03 dB
   against a run with 100 updates a period.

10.2 VX load from a ramp, not from operating points
   The first pole deck took 192 s, because every DC or AC point of the whole converter fell back
   to gmin stepping (about 1.5 s a point). The VX load is now read from one 10 mV/ns ramp of VIN
   through the whole converter, as the current into VX over its slope. It reads up to 28 % above a
   10 MHz AC point at the top of the window (1333 against 1044 fF at 1.14 V), and a ramp three
   times slower gave up to 10 % less there. Ron comes from DC sweeps of the mux alone.

10.3 Fewer bisection steps for the model's thresholds
   The array deck takes 70 to 100 s at ss_n40C_1v62 with ten bisection steps. The model bench runs
   five, which leave each threshold within 0.63 mV (0.025 LSB) of its trip point, so the model's
   DNL can differ from that of a ten-step search by up to 0.05 LSB. The decision time is read
   from two more probes at the end of the same deck (odd slices at 2 and 6 mV, even ones at 6 and
   50 mV beyond their trip points), in place of separate slice runs that cost 15 to 19 s. Only
   rising decisions are probed; at ss_n40C_1v62 the slice harness gave 1.22 ns rising against
   0.99 ns falling at 2 mV, and the other corners were not compared.

10.4 Noise estimate
   ngspice has no periodic noise analysis and its devices are silent in transient. The model's
   noise is the preamp's output noise from .noise referred to VX by its gain, plus the latch
   pair's white noise integrated over a window as short as tau and referred through the gain,
   which bounds the latch's share from above, plus kT/C of the VX load added by hand, and the
   whole is called an estimate. The first deck drove the preamp's tap and VX ideally, so the
   ladder's thermal noise and VX's own were left out. The slice now sits on the real ladder's
   middle tap, whose resistors make noise in .noise (12.5), and kT/C of VX is taken with C(VX)
   at T8 from the pole table and the deck's own temperature. The run fails if the preamp loads
   carry under 2 % of the output noise power or if the ladder makes none. At the nominal draw the
   estimate is 0.172 mV rms at ss_n40C_1v62 (0.157 mV before) and 0.238 mV at tt_027C_1v80
   (0.224 mV before), of which the ladder gives 0.066 and 0.077 mV and VX's kT/C 0.043 and
   0.049 mV. These runs were made on a scratch copy with the preamp of commit 355abf9, whose
   load has the same resistance.

10.5 Window length of the thresholds bench
   A first thresholds run with windows of 3 mV on each side and two settling samples took 231
   clock cycles at about 3.5 s of CPU each. The windows are now 2.5 mV on each side at 0.5 mV
   steps with one settling sample, 183 cycles and about 10.5 CPU-minutes at tt_027C_1v80. The
   figure is quantised to one step (0.02 LSB).

10.6 Defects planted once in scratch copies
   Each defect was put in a scratch copy of the tree and the bench run there with ``signoff sim``
   at one corner. The copies are not committed.

   .. list-table::
      :header-rows: 1
      :widths: 34 30 36

      * - Defect
        - Bench and corner
        - Figure
      * - the fault long_ladder_unit (XR7b four times long)
        - model, ss_n40C_1v62, nominal draw
        - dnl_max_lsb 0.912 at code 7 against 0.6; the SNDR rows fail too (22.94 and 20.56 dB)
      * - the same fault on the paired ladder units, both bodies of XR7b four times long
        - model, ss_n40C_1v62, nominal draw, commit d7a555c
        - dnl_max_lsb 0.913 against 0.6; the SNDR rows read 22.74 and 19.25 dB
      * - the sign of the test-mode DNL flipped in the bench's comparison
        - model, ss_n40C_1v62, samples 1 and 2
        - dnl_error_lsb 0.397 and 0.409 against 0.1
      * - the model's offsets flipped (threshold 2 x ideal tap - threshold)
        - model, ss_n40C_1v62, samples 1 and 2
        - dnl_error_lsb 0.395 and 0.405 against 0.1; the nominal draw reads 0.003
      * - the same flip
        - thresholds, tt_027C_1v80, nominal draw
        - max_error_lsb 0.081 against 0.2, not caught
      * - comparator k on threshold k + 1
        - thresholds, tt_027C_1v80, nominal draw
        - max_error_lsb 1.02 against 0.2
      * - the fault model_without_vx_pole (VX time constant of 1 fs)
        - dynamic, tt_027C_1v80, nominal draw
        - differing_share 0.472 against 0.1 (0.056 without it)
      * - t0 forced to 0 in the model
        - model, ss_n40C_1v62, nominal draw
        - decision_gap_ns -1.065, every other figure unchanged

   At the nominal draw the offsets are only the systematic ones (0.8 to 1.1 mV), so a flip of
   their sign moves each threshold by under 0.1 LSB, which threshold_agreement cannot resolve.
   The thirty mismatch samples of model_dnl_error catch it instead, because that row compares the
   test-mode DNL with the DNL of the thresholds that the array deck gave the model.

10.7 Model codes ahead of the converter near fs/2
   The dynamic bench runs the model with unawin_digital and the whole transistor converter on the
   same -0.5 dBFS sine at 47.22 MHz (17 cycles over 36 samples) at tt_027C_1v80. With the VX pole
   alone the model's codes lay up to 2 codes from the converter's and 25 of 36 samples differed.
   A sine fitted to each record put the converter 0.90 ns behind the clock grid and the model
   0.135 ns. Three effects were missing. The preamplifier's own pole with its latch load is
   299 MHz (0.532 ns) with VX and its tap driven ideally. The StrongARM takes its input about
   0.16 ns after CLK's half swing. The ladder taps move with VX's slope, because VX drives
   current through the preamplifiers' input devices and the taps' coupling into the ladder: at
   60 mV/ns T8 rises by 21 mV on a rising ramp and 31 mV on a falling one, and the excursion
   decays in 0.64 ns once VX stops. The model now carries the preamplifier's state, the lagged
   slope of VX and a drag for each tap and direction, and samples at the aperture delay.
   benches/model/aperture.sp and tap_drag.sp measure them at the bench's corner and draw.

   The aperture delay depends on the ramp's slope, because the preamplifier is linear only
   within about 40 mV of its trip point: the slice's crossing lies 0.330 ns before the edge at
   60 mV/ns, 0.371 ns at 15 mV/ns and 0.389 ns at 7.5 mV/ns. It was first taken at 60 mV/ns, the
   sine's steepest slope, and the share row failed (0.111). It is now taken at 15 mV/ns, nearer
   the small-signal limit that the model's linear preamplifier stands for. That choice was made
   with the row's figure in view; a scratch model run at 7.5 mV/ns (0.143 ns) gave a share of
   0.083, so the row does not rest on the one slope. The runs below are
   ``signoff sim signoff/unawin.toml dynamic --corner tt_027C_1v80``.

   .. list-table::
      :header-rows: 1
      :widths: 60 20 20

      * - Model
        - Largest difference
        - Share differing
      * - VX pole only
        - 2 codes
        - 0.694
      * - preamplifier pole from the noise deck (255 MHz), aperture 0.221 ns at 60 mV/ns
        - 1 code
        - 0.444
      * - pole and aperture (0.199 ns at 60 mV/ns) with ideal taps, and the taps' drag
        - 1 code
        - 0.111
      * - as above with the aperture at 15 mV/ns (0.162 ns)
        - 1 code
        - 0.056
      * - the last, with the cheaper decks of 11.3 (commit 1549634)
        - 1 code
        - 0.056
      * - the last but one, with the fault model_without_vx_pole
        - 1 code
        - 0.472

   The drag is uneven along the ladder (0.05 ns at T1 against 0.55 ns at T8 falling), so at the
   sine's steepest slope it moves each threshold by a different amount. The model's SNDR near
   fs/2 at the nominal draw of ss_n40C_1v62 is 20.90 dB (commit 1549634) against 22.71 dB
   before, and 23.03 dB with the drag set to zero, under the 22 dB of the stretch row
   model_sndr_nyquist, which gates nothing. It has not been checked on the transistors.

10.8 Decision delay against the decision bench
   The model bench runs benches/decision.sp at its nominal draw and times the model at the same
   1 mV beyond the same comparator's threshold, rising after a decision at VREFB and falling
   after one at VREFT. The gap was -0.006 ns at tt_027C_1v80 and +0.015 ns at ss_n40C_1v62 with
   the first model, and +0.048 ns at ss_n40C_1v62 (1.328 against 1.280 ns) with the model of
   10.7. A scratch copy with t0 forced to 0 read -1.065 ns at ss_n40C_1v62, while every other
   figure of the bench was unchanged. The testbench moves VIN 2.5 ns after the edge, as the
   decision deck does, so the move falls after the aperture.

10.9 Model dynamics at the slow corner
   The dynamic rows held at tt_027C_1v80 on a 36-sample record, which cannot tell apertures 40 ps
   apart: a common timing error of 40 ps changes at most 2 of its codes. The record is now 76
   samples and 37 cycles (48.68 MHz, up to 57.8 mV/ns, run as two parts of 38 samples beside the
   model's decks), where 20 ps changes at most 4 codes, 40 ps at most 8 and 80 ps at most 18,
   counted on an ideal quantizer at the record's instants. The rows' 0.1 is 7 of 76 samples, so the
   record resolves a common error of about 40 ps, and the bench prints the SNDR of the converter,
   the model and an ideal 4-bit quantizer on the same instants (24.705 dB). The same rows now also
   hold at ss_n40C_1v62.

   On that record the model as it was read 12 of 76 codes apart from the converter at ss_n40C_1v62
   (0.158, model 20.89 dB against the converter's 22.30 dB) and 7 at tt_027C_1v80 (0.092, 23.40
   against 24.31 dB). To find the term that departs, the converter's VX, taps and preamplifier
   outputs were saved at every sampling instant of the same record in a scratch copy of its deck
   and set against the model's VX and drag there. Over the samples where VX moves faster than 30
   mV/ns at ss_n40C_1v62, the model's VX stood 0.3 mV from the converter's while rising but 11.0 mV
   above it while falling, and the taps moved 14.2 mV (model 14.7 mV) rising but 22.0 mV (model
   16.2 mV) falling. At tt_027C_1v80 the same figures were 0.6 and 3.0 mV for VX and 14.4 (14.3)
   and 18.9 (17.5) mV for the taps. The aperture deck also showed the slice lagging a 57.8 mV/ns
   ramp by 49 ps less than a 15 mV/ns one at ss_n40C_1v62 (39 ps at tt_027C_1v80), where a linear
   preamplifier lags both alike once settled on the ramp.

   Two terms were mended, each from its own deck. First, the VX load deck took C(VX) from a rising
   10 mV/ns ramp only. It now ramps VIN up and back down at 57.8 mV/ns, and the model takes one
   table for a rising VX and another for a falling one. At ss_n40C_1v62 the falling load is 1349 fF
   against 1689 fF rising at 1.06 V, so a falling VX is faster. The cause inside the preamplifiers
   was not separated. A 10 mV/ns ramp read up to 2 % more load rising and 8 %
   more falling over 0.82 to 0.94 V, so the steep ramp stands for the record near fs/2 and the slow
   sines meet a slightly larger load than the model's. Second, each comparator now has its own
   preamplifier state, driven by L tanh((VX - threshold - drag) / L), where L comes from a DC sweep
   of VX about the slice's trip point in the aperture deck (86 mV at ss_n40C_1v62, 94 mV at
   tt_027C_1v80: the output's half swing over 150 mV each side, over the gain at the trip point).
   The aperture delay is the 15 mV/ns crossing plus the lag of that limited preamplifier on the
   same ramp, computed in benches/model_parameters.py, and the deck's 57.8 mV/ns ramps then check
   it: the model places those crossings within 0.2 ps at ss_n40C_1v62 and 2.0 ps at tt_027C_1v80 of
   where the slice flips. The taps' drag now enters each preamplifier's input with VX's own lagged
   slope, as the drag deck measures it. With both, the falling VX stands 6.8 mV above the
   converter's at ss_n40C_1v62 and the falling taps move 17.7 mV against 22.6 mV.

   The runs below are ``signoff sim signoff/unawin.toml dynamic`` at each corner on the nominal
   draw, with the model of commit 0d4c536 for the first row and of commit 23806e4 for the last (the
   extracted slices with the schematic ladder and mux), and the model with each change alone set
   against the same converter codes with the same parameters. The converter's codes are the same
   in both runs.

   .. list-table::
      :header-rows: 1
      :widths: 52 24 24

      * - Model
        - ss_n40C_1v62: codes differing, model SNDR
        - tt_027C_1v80: codes differing, model SNDR
      * - as it was (one load table from a rising 10 mV/ns ramp, linear preamplifier)
        - 12 of 76, 20.89 dB
        - 7 of 76, 23.40 dB
      * - drag at each preamplifier's input, linear preamplifier, one load table
        - 12 of 76, 20.89 dB
        - 5 of 76, 23.91 dB
      * - the same with the limited preamplifier
        - 10 of 76, 20.89 dB
        - 5 of 76, 23.68 dB
      * - the same with a load table for each direction and a linear preamplifier
        - 7 of 76, 21.74 dB
        - 2 of 76, 24.15 dB
      * - both, the model as it is
        - 5 of 76 (0.066), 22.22 dB
        - 2 of 76 (0.026), 23.89 dB
      * - the converter
        - 22.30 dB
        - 24.31 dB

   Scratch copies of the model were run against the same codes and parameters. The fault
   model_without_vx_pole reads 53 of 76 at ss_n40C_1v62 and 38 of 76 at tt_027C_1v80. The drag
   halved reads 13 of 76 (0.171) and 18 of 76 (0.237), caught at both corners. The drag made
   uniform along the ladder (each direction's mean over the fifteen taps) reads 12 of 76 (0.158)
   at tt_027C_1v80, caught, but only 4 of 76 (0.053) at ss_n40C_1v62, a listed miss of the share
   row there. Its model SNDR there is 23.25 dB against the converter's 22.30 dB, so the SNDR
   that the bench prints shows what the share does not.

10.10 Mismatch draws without dynamics
   signoff starts every run of a bench at once, so a mismatch draw cannot wait for the nominal
   draw's dynamics, and each of the 30 draws measured them again (pole, aperture and drag, about
   58 of a draw's 150 CPU-seconds). The rows on the draws use the test mode's 1 MHz sine, whose
   slope of at most 1.3 mV/ns the dynamics delay by about a nanosecond, nearly alike at every
   code, which a histogram does not see. A draw now measures its thresholds, decision law
   and noise (the VX load deck still gives C(VX) at T8 for kT/C) and runs the model with
   dynamics = 0, in which VX follows the input at once and the comparators take it at the edge.
   The nominal draw keeps every parameter and both SNDR records, and the SNDR rows stay on it.

   ``make model-draws`` runs the 30 draws of ss_n40C_1v62 with their own dynamics, runs each test
   mode with and without them and prints both SNDR figures of each draw. It was run once, on a
   copy of the tree taken at 16:05 on 2026-12-25, whose model already had the limited
   preamplifier of 10.9 but one VX load table and the five-step array search; it took 6512
   CPU-seconds. The three draws with the largest offsets (7.08, 6.88 and 5.90 mV from their
   ideal taps) moved their test-mode DNL by 0.0041, 0.0029 and 0.0046 LSB between their own
   dynamics and none, and no draw moved by more than 0.0077 LSB (sample 26). Their worst DNL was
   0.371 LSB with dynamics and 0.371 LSB without (sample 16). Near fs/10 the draws read 23.65 to
   24.27 dB and near fs/2 20.47 to 21.16 dB, every draw above model_sndr's 23.5 dB and every one
   under the stretch row's 22 dB. The run was not repeated on the model with its two load tables.

11. CI time
-----------

11.1 The longest single run and the fault stage
   The first clean-clone CI run with the model (commit 8cd2959, 2026-12-25) passed on both
   configurations but took 1941 s. Its spec stage took 1460 s: signoff starts the runs in the
   order of the rows, so the thresholds bench, one run of 753 s, started at 702 s and ended last,
   alone for its final three minutes. Its faults stage took 426 s, nearly all of it the ramp at
   tt_027C_1v80 that swapped_preamp_inputs runs again.

   Two changes followed. The thresholds bench runs the converter's fifteen windows as three parts of
   five at once, each from its own reset in its own folder, and gave the same 0.0202 LSB at
   tt_027C_1v80. The fault swapped_preamp_inputs now fails the row code_centres, whose bench holds
   VIN at the centre of each code for one sample (22 clock cycles, about 90 s against 450 s for the
   ramp). A scratch copy with the fault read 4 wrong codes at tt_027C_1v80 on the extracted slices
   (codes 6 to 9 read 7, 8, 7 and 8), against 0 in the project. ramp_typical caught the same fault
   in every CI run before this one, the last at commit 8cd2959.

11.2 Last code centre without a sample
   The first centres deck stopped at 216 ns. The code of the last centre, sampled at 192 ns, is
   read 2 ns after the edge at 212 ns, but the reader needs the edge after that one as well to
   bound its read, so the run failed with no sample at 1.08125 V. The deck now runs to 226 ns.


12. Drawn devices true to their models
--------------------------------------

The figures of this section come from single-corner ``signoff sim`` runs on 2026-12-25 at the
commits named, on the preamp, latch and bias as Magic extracted them with the ladder and the mux
from the schematic, unless the entry says otherwise.

12.1 Ladder heads with one slot, at a width the kit does not offer
   Each 11.46 um ladder unit of the core was drawn with one 0.19 by 2.0 um licon slot in each
   head. Magic reads a res_high_po's w and l from its body alone, and signoff's LVS merges series
   resistors and does not compare resistor bodies, so the extracted core simulated a 125 Ohm unit
   whose drawn head was many times that. The kit offers res_high_po only at w = 0.35, 0.69,
   1.41, 2.85 and 5.73 um, so 11.46 um was no device of the kit either.

   Each half-LSB unit is now two 5.73 by 3.13 um units in parallel, in unawin_ladder,
   unawin_core, the core's layout and the core_trip bench alike (125.0 Ohm against 125.4 Ohm for
   the single unit at tt and 27 C, and the same tap ratios). Every head carries the slot row that
   the kit's generators draw: floor((w + 0.1) / 0.71) slots of 0.19 by 2.0 um, 0.52 um apart,
   starting 0.02 um past the body. That is 1, 1, 2, 4 and 8 slots at the five widths, and Magic's
   own res_high_po generator, run on this machine, writes exactly those counts. The kit's
   res_high_po model declares num_con_row (floor(0.5 + (w - 0.33) / 0.36), 15 at 5.73 um) but
   uses it in neither the resistance nor the mismatch: the head's resistance is 345.8 Ohm um /
   (w + 0.156 um) and its mismatch scales with 1 / sqrt(w mult). The drawn slot count therefore
   leaves the simulated head as it is, in value and in mismatch. An earlier version of this note
   read num_con_row as the head's contact count in the mismatch term and claimed a head mismatch
   1.37 times the model's; that claim was wrong and is withdrawn. ladder_inl_sigma reads
   0.0057 LSB at tt_027C_1v80 over 20 samples against 0.05.

   tests/test_layout_resistors.py reads every built GDS and fails on a width the kit does not
   offer, a head whose slots differ from that row, or drawn bodies that differ from the
   schematic's res_high_po devices in w, l or count. A scratch copy whose heads carry one slot
   failed it on the core: "body at (42.550, 7.440) w 5.73 l 3.13: first head has 1 slots, the
   PCell row is 8". At w = 0.69 one slot is the whole row, so the preamp and bias passed there,
   as they should.

12.2 Preamp loads drawn split
   Each 28 um load was drawn as two 14 um units in series, which LVS merges into one. The two
   extra heads raise the load by 3.9 % (13.93 against 13.40 kOhm at 27 C), and the review of the
   signed-off converter read preamp_steered_margin at ss_125C_1v62 fall from 0.044 V to 0.010 V
   on the drawn split. The
   schematic now holds each load as the two units that are drawn, each shortened to 13.43 um so
   that the pair gives the 13.40 kOhm of the single 28 um unit. The preamp bench reads a gain of
   7.31, a pole of 239.5 MHz and a steered margin of 0.047 V at ss_125C_1v62 (schematic, commit
   3d571e2). The two drawn dummy loads are in the schematic as shorted units, so the resistor test
   compares every drawn body.

12.3 A narrower preamp moved the latch onto its logic
   The shorter loads made the preamp 0.57 um narrower. The latch is placed from the preamp's
   width and centre line, so its StrongARM slid into the latch's fixed logic islands and a signal
   net shorted to AVSS. LVS of the core failed, and every bench that times the latch failed with
   "the full-scale decision at VREFB left Q high", because Q rose while the latch reset. The
   preamp now keeps its 20.66 um slice width with the loads centred, and the leaf areas are those
   of before (preamp 765.7 um2, latch 291.9 um2, core 3484.3 um2).

12.4 Converter wire loads of the drawn pitch
   unawin_adc carried wire estimates for a 12 um slice pitch (VX 40 fF, 3 fF a tap). The
   extracted core, less what the extracted preamps and latches hold on their own ports, gives
   for each slice on its 24.6 um pitch 8.07 fF on VX, 8.9 fF on the tap (2.8 fF of it to VX),
   4.25 fF on NBIAS and 3.7 fF on CLK, so the converter now carries 121 fF on VX in all (42 fF of
   it through the taps), 64 fF on NBIAS and 55 fF on CLK. kick_residual at ss_125C_1v62 reads
   0.0379 LSB with these loads (commit 2be0cf8). The same run with every load to AVSS (121 fF on
   VX, 8.6 fF a tap) reads 0.0387 LSB. A review of the design before 12.1 and 12.2 read
   0.0457 LSB with those loads, so the margin moved with the ladder units and the preamp loads
   rather than with how the loads are lumped.

12.5 Resistor noise in the models that are simulated
   signoff's header includes the kit's combined models, whose res_high_po lines leave isnoisy
   commented out, so the poly resistors make thermal noise in every .noise run here. The model
   file under libs.ref sets isnoisy = 0, but it is not the one simulated. The preamp loads carry
   8.3 % of the preamp's output noise at tt_027C_1v80.

12.6 Offset sigma after the load split
   In the clean-clone CI run at commit d7a555c, offset_sigma reads 2.31 mV at tt_027C_1v80
   against 2.04 mV at commit 2e24c2c, offset_sigma_schematic 2.26 against 1.98 mV, and
   offset_sigma_cold 2.07 against 2.00 mV, all over 40 samples. Each load now has four heads
   where it had two, and the heads carry their own mismatch term in the kit's model. The new
   devices also change every draw's random sequence, and a sigma over 40 samples has a standard
   error of about 11 %, so the two causes were not separated. The figures stay inside the 2.5 mV
   budget of the first design review and the 4 mV of the rows.

13. Bench and test repairs
--------------------------

13.1 An aborted run on stderr
   benches/on_schematic.py read only ngspice's stdout, where "simulation(s) aborted" does not go,
   and ngspice exits 0 after it, so an aborted operating point after an alter printed the
   previous point's figures. It now reads stdout and stderr together and matches signoff's
   error patterns (and a failed measure besides). The schematic benches also take the bias from
   its schematic, where they took the extracted bias. Six of the new tests failed against the old
   script, among them the error on stderr.

13.2 Bins filled to 2^17 at two codes only
   The logic bench filled only bins 0 and 15 with a whole frame, so a counter one bit short in
   any other bin passed. The bench now runs a DC frame of 2^17 samples at every code. A scratch
   copy with bin 8 at 17 bits failed 4 checks ("DC frame 9: bin 8 reads 0 of 131072"), where the
   old bench read 0 failures on the same copy.

13.3 Tests of the worst pick
   The thresholds bench's worst-pick test had the larger error positive in one order only, so a
   lost abs() passed. The test now takes unequal errors of both signs in both orders, and a
   scratch copy without the abs() fails 2 of its 4 cases. The flow's worst-corner selection moved
   out of flow/run.sh into flow/figures.py with its own tests (max for min fails 5 of 17), and
   decode_frames.py got tests of its own. The flow read 0.62 ns of setup slack and 0.1327 ns of
   hold slack after the move, as before. Both corners are timed on the one SPEF that the flow
   extracts at nominal RC, and the 5 % derate is the only margin on the wires.

11.3 The model's dynamic decks in CI
   The decks of 10.7 took the model bench from about 96 to 246 CPU-seconds a draw, and the model
   rows run 31 draws, so CI would have passed 30 minutes. The aperture searches now take nine
   halvings (0.08 mV on the trip, 5 ps on the crossing) where they took twelve, the drag deck
   prints at 50 ps where it printed at 20 ps, and the decision deck of 10.8 runs at the nominal
   draw alone. A draw now takes about 180 CPU-seconds (200 s at the nominal draw). The dynamic
   bench read the same figures after the change (share 0.056, aperture 0.160 against 0.162 ns).
   The thresholds bench needs only the array deck before its windows are known, so the
   converter now runs as four parts beside the model's other decks. It took 4 min 44 s (15
   CPU-minutes) at tt_027C_1v80 against 7 min 44 s, with the same 0.0202 LSB.

11.4 CI's CPU time
   CI's budget is user CPU time, because a machine of this project may have only 2 cores against
   CI's 120 minutes, and the aim is 150 CPU-minutes. Wall times read on this machine do not give
   CPU: the same array deck took 61 CPU-seconds alone and 93 CPU-seconds at a load average of 18.
   Every ngspice deck of a bench therefore prints its own cpu_s at its end (benches/cpu.inc and
   benches/cpu_seconds.sh, the ngspice process's user and system time from /proc), every command
   bench prints the CPU of itself and its children, and ``make cpu-table`` sums them for each
   bench and stage from the runs' logs, failing when a run has no cpu_s. .ci/run prints the table
   and its own user CPU time.

   The cuts below were each run with ``signoff sim`` before (commit 0d4c536 with the CPU line
   added) and after (the tree of commit 70152ea), at tt_027C_1v80 and at the corner of least
   margin, at a load average of about 3, on the extracted slices with the schematic ladder and
   mux, with the figures held to the stated resolution.

   .. list-table::
      :header-rows: 1
      :widths: 22 42 18 18

      * - Bench
        - Change
        - Figure before and after
        - CPU-s a run, before and after
      * - ramp
        - print step, and so the largest time step, 1 ns where it was 200 ps; the circuit only
          settles between edges
        - the same codes at every sample (tt, ss_125C_1v62)
        - 360 and 316 (tt)
      * - centres
        - the same
        - the same codes; the fault swapped_preamp_inputs still reads 4 wrong codes at tt
        - 89 and 71 (tt), 61 and 60 (ss_125C_1v62)
      * - kickback
        - two kept edges a level where there were four, as the first kept edge has the largest
          residual; 200 ps steps clocked, 1 ns steps with the clock stopped
        - 0.03785 and 0.03799 LSB at ss_125C_1v62 (resolution 0.0005 LSB)
        - 135 and 47 (ss_125C_1v62)
      * - mux
        - noopiter and itl2 = 10, as each of its 382 sweep points converged only by gmin stepping
        - every figure unchanged in the printed digits
        - 105 and 50 (tt)
      * - array, offset, decision and the model's array deck
        - the bisection starts on half the window with one probe fewer, and runs again on the
          whole window when a slice ends at the half window's edge, so every result is that of
          the whole window
        - identical thresholds, trip points and decision times
        - 75 and 67 (array, ss_n40C_1v62)
      * - model, 30 mismatch draws
        - no dynamics and no SNDR records (10.10)
        - the DNL rows within 0.008 LSB
        - about 150 at a load average of 18, and 55 to 75 in the CI run below
      * - dynamic and thresholds
        - the aperture deck's steep ramps, a check that no parameter rests on, run only in the
          model bench
        - the same figures
        - 597 and 482 (dynamic, ss_n40C_1v62)

   The array deck's probes were left at 50 ps steps: at 100 ps every threshold moves by -0.35 to
   -0.51 mV and at 200 ps by +1.8 mV, ten times the bisection's resolution. The power deck's
   500 ps step saved no CPU. The flow takes about 480 CPU-seconds and was left as it is.

   The clean-clone run of .ci/run at commit 081f3cf on this machine's 8 cores, with nothing else
   running, took 143.6 CPU-minutes of user time and 1235 s of wall time, against 194 CPU-minutes
   and 2518 s before. Its CPU table is in the README (section 4): the model bench takes 36.9
   CPU-minutes, the ramp 20.4, the dynamic bench with its fault's rerun 16.7, the array deck 15.1
   and the thresholds bench 13.0. That leaves about 6 CPU-minutes of the aim for the input
   network's benches, the drawn macro and the five-bit variant, so each of them must win its CPU
   back first. The largest candidates are the ramp (one corner alone costs 5 CPU-minutes), the
   model bench's 31 array decks (about 45 CPU-seconds each) and the offset bench's 80 runs.

   For the input network's benches (section 14) two searches were shortened further. Each was
   run before and after on the tree of commit 4003131 with ``signoff sim`` at the nominal draw,
   both at once and at a load average between 4 and 15.

   .. list-table::
      :header-rows: 1
      :widths: 22 42 18 18

      * - Bench
        - Change
        - Figure before and after
        - CPU-s a run, before and after
      * - array
        - seven halvings where there were ten, leaving 0.31 mV (0.0125 LSB) against 0.04 mV
        - threshold_error 0.0260 and 0.0316 LSB (tt), 0.0103 and 0.0064 LSB (ss_n40C_1v62)
        - 65 and 43 (tt), 60 and 40 (ss_n40C_1v62)
      * - offset, and offset_schematic on the same deck
        - seven halvings where there were nine, leaving 0.31 mV against 0.08 mV
        - four draws at tt read 1.84, -5.59, 0.66 and 1.37 mV before and 1.72, -5.47, 0.78 and
          1.41 mV after
        - 8.6 and 6.6 (tt)

   The clean-clone run of .ci/run at commit 1577d76, with the two overrange benches, summed to
   175.5 CPU-minutes in its runs' own cpu_s (the overrange benches 29.2, the model 34.9, the
   dynamic bench 21.7 and the ramp 20.8), against the 150 of the aim. Run alone, a converter deck
   of 20 clock cycles at tt_027C_1v80 took 77.3 CPU-seconds with the fifteen capture flops of
   the kit's netlist on the thermometer and 47.3 without them: the flops' transistors toggle at
   every clock edge, while the encoder that they stand for is co-simulated. The flops of
   benches/adc_harness.inc and benches/array.sp are now the loads that the kit's Liberty gives
   their pins, 1.678 fF on each thermometer line and 1.794 fF for each CLK on clk_n, and the
   same deck took 49.4 CPU-seconds with the same codes as with the flops. The runs below are
   ``signoff sim`` at the nominal draw, before in the clean-clone run at commit 1577d76 (load
   average about 8) and after on the next commit with the machine otherwise idle.

   .. list-table::
      :header-rows: 1
      :widths: 30 40 30

      * - Bench, corner
        - Figure before and after
        - CPU-s a run, before and after
      * - array, tt_027C_1v80
        - threshold_error 0.03186 and 0.03204 LSB
        - 38.6 and 31.1
      * - centres, tt_027C_1v80
        - 0 and 0 wrong codes
        - 59.8 and 41.5
      * - kickback, ss_125C_1v62
        - kick_residual 0.01379 and 0.01379 LSB
        - 57.8 and 42.4
      * - power, tt_027C_1v80
        - 1.9271 and 1.9279 mW
        - 44.6 and 27.4
      * - thresholds, tt_027C_1v80
        - threshold_agreement 0.0408 and 0.0204 LSB, one transition moving by the bench's
          0.5 mV step
        - 715 and 459
      * - overrange_count, tt_027C_1v80
        - 0 and 0 wrong codes
        - 432 and 235

14. Input network at the slow corner
------------------------------------

14.1 Ladder at 2 kOhm
   The 4 kOhm ladder dragged the middle tap by 0.39 ns rising and 0.59 ns falling behind a 60
   mV/ns VX ramp at ss_n40C_1v62, through the fifteen preamplifier inputs (about 49 fF each) on
   its taps, and after a full-scale step the taps settled with the same time constant. Each
   half-LSB unit now holds four 5.73 um by 3.13 um res_high_po in parallel where it held two, so
   the ladder is 2.00 kOhm at tt_027C_1v80. analog/ladder_netlist.py writes
   analog/unawin_ladder.spice, and the drawn core, its schematic, benches/core_trip.sp and the tap
   resistances of benches/slice_harness.inc carry the same units.

   The value was chosen from the sweep below, run in scratch copies of commit 4003131 with the
   body count changed and the narrow mux of that commit. The drag is the model bench's tap_drag
   deck (T8, 60 mV/ns ramps), the kick residual is the kickback bench, and the reference
   current and the resistances are a DC deck of the ladder alone between 20 Ohm sources
   (schematic). The T1 error is T1's shift against VREFB + 0.5 LSB of the sources' own values,
   15 Rs / (R + 2 Rs) LSB, because the window loses twice the drop of one source.

   .. list-table::
      :header-rows: 1
      :widths: 10 18 18 14 10 16 14

      * - Bodies a unit
        - T8 drag rise, fall at tt_027C_1v80 (ns)
        - T8 drag rise, fall at ss_n40C_1v62 (ns)
        - kick_residual at ss_125C_1v62 (LSB)
        - I(VREFT) at tt (uA)
        - R at tt, ss_125C_1v62, ff_n40C_1v98 (Ohm)
        - T1 error at tt, ff (LSB)
      * - 2 (as it was)
        - 0.351, 0.511
        - 0.393, 0.588
        - 0.0380
        - 99.0
        - 4001, 4747, 3363
        - 0.074, 0.088
      * - 3
        - 0.257, 0.354
        - 0.288, 0.407
        - 0.0169
        - 147.8
        - 2667, 3165, 2242
        - 0.111, 0.131
      * - 4 (chosen)
        - 0.204, 0.271
        - 0.228, 0.311
        - 0.0099
        - 196.0
        - 2000, 2374, 1682
        - 0.147, 0.174
      * - 5
        - 0.170, 0.220
        - 0.190, 0.252
        - 0.0107
        - 243.9
        - 1600, 1899, 1345
        - 0.183, 0.217

   Five bodies would take the ladder to 1.35 kOhm at ff_n40C_1v98, under the 1.5 kOhm floor, and
   buy only 0.04 to 0.06 ns of drag and no kick residual. Four bodies put T1 0.124 to 0.174 LSB
   from its ideal against the 20 Ohm sources' values (0.0072 LSB an Ohm of source at tt, 0.0085 at
   ff_n40C_1v98). That gain error is the reference's and not the converter's: threshold_error is
   referred to the ladder's own pins, and the datasheet states the source impedance that keeps
   it under 0.15 LSB (about R / 98, 17 Ohm at ff_n40C_1v98). The overrange figures of 14.3 were
   run with two bodies (the design as landed) and with four, not with three or five.

   The drawn core was redrawn with four bodies a unit, 49.4 by 82.9 um. It passes DRC and LVS
   (24 bodies of 5.73 by 3.13 um extracted), tests/test_layout_resistors.py compares every drawn
   body and head with the schematic, and core_trip_error reads 0.039, 0.014, 0.012 and 0.055 LSB
   at tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_n40C_1v98 on the extracted core. The first
   core_trip run failed at 0.336 LSB, because the bench still built the ladder outside the core
   from units of two bodies, so the core's segment was half the resistance of the rest. The
   bench's units now match. The fault long_ladder_unit now lengthens all four bodies of one unit
   to 12.52 um, and the model bench on it read model_dnl_nominal 0.914 LSB at code 7.

14.2 Mux four times wider
   The mux's Ron peaked at 629 Ohm at VX = 0.86 V against about 170 Ohm at the window's ends at
   ss_n40C_1v62, into a VX load that also peaks mid-window, so VX lagged most at the centre and a
   fast input was distorted by a delay that moves with the code. The mux bench now loads VX as
   unawin_adc does (79 fF of wire to AVSS and 2.8 fF to each of the fifteen taps, 121 fF in all,
   where it had 40 fF), sweeps VX from 0.58 to 1.22 V, and prints the spread of (source + Ron) x
   C_VX over 0.68 to 1.12 V behind 100 Ohm on VIN and 50 Ohm on VTEST, with C_VX from its own AC
   load at the same levels. The row mux_delay_spread holds the worse input to 0.3 ns at
   ss_n40C_1v62.

   The landed mux read 0.866 ns on VIN (0.852 ns on VTEST) on this bench, and a copy three times
   wider 0.353 ns, so both fail the row. The widths were swept at ss_n40C_1v62 on the 2 kOhm
   ladder. The spread peaks at 0.88 V, where the pfet carries the current, so the pfet sets it.
   Sixteen nfet fingers against 32 pfet fingers read 0.291 ns, 36 pfet fingers 0.270 ns, and more
   nfet fingers only added load. The gates are now nfet_01v8_lvt 80 um (16 fingers) at 0.15 um
   and pfet_01v8_lvt 180 um (36 fingers) at 0.35 um, which leaves 30 ps for the drawn wires. The
   select inverters were scaled four times, so sel and selb follow TEST within 0.51 ns at
   ss_n40C_1v62 (0.48 ns before). The old buffer on the new gates took 1.81 ns.

   The runs below are ``signoff sim signoff/unawin.toml mux`` with the new bench, on commit 4003131
   (4 kOhm ladder, narrow mux) and on the design of this section (schematic mux and ladder). The
   ladder under the same mux moves the spread by under 5 ps.

   .. list-table::
      :header-rows: 1
      :widths: 22 16 18 16 14 14

      * - Run
        - Ron peak, at VX
        - VX load, VIN selected (pF)
        - Spread, VIN and VTEST (ns)
        - Isolation, VIN and VTEST (dB)
        - VX delay, VIN and VTEST (ns)
      * - before, ss_n40C_1v62
        - 629 Ohm, 0.863 V
        - 1.15 to 1.72
        - 0.866, 0.852
        - 126.3, 130.3
        - 0.500, 0.421
      * - before, tt_027C_1v80
        - 196 Ohm, 1.112 V
        - 1.14 to 1.73
        - 0.134, 0.137
        - 130.6, 133.6
        - 0.195, 0.140
      * - after, ss_n40C_1v62
        - 145 Ohm, 0.860 V
        - 1.67 to 2.07
        - 0.270, 0.246
        - 123.5, 125.2
        - 0.203, 0.153
      * - after, tt_027C_1v80
        - 44 Ohm, 1.104 V
        - 1.71 to 2.31
        - 0.064, 0.048
        - 124.5, 125.2
        - 0.062, 0.056
      * - after, ss_125C_1v62
        - 72 Ohm, 0.941 V
        - 1.96 to 2.31
        - 0.094, 0.082
        - 116.3, 113.9
        - 0.152, 0.107
      * - after, ff_n40C_1v98
        - 18 Ohm, 1.119 V
        - 1.76 to 2.31
        - 0.054, 0.029
        - 129.4, 130.2
        - 0.024, 0.022

   The wider gates add 0.35 to 0.55 pF to VX, which a user's sense network must drive. The model's
   VX load and Ron decks (benches/model/vx_load.sp, mux_ron.sp) now cover 0.58 to 1.22 V at 17
   levels. The falling load at the top of that table depends on how far above the window the ramp
   turns (40 mV higher changes it by 8 % at 1.22 V at tt_027C_1v80), while from 0.62 to 1.06 V it
   moves by under 1 %. The ramp keeps its 40 mV turn. The mux bench's sweeps converge only by gmin
   stepping at each point, so the wider sweep costs about 16 CPU-seconds more at ss_n40C_1v62 and
   68 more at ff_n40C_1v98. Its 2.5 mV step was kept, so Ron is resolved as before.

14.3 Overrange recovery
   A sample 100 mV outside the window steers every preamplifier fully and kicks the taps, and
   the next sample near a threshold must still be decided as if it had no history.
   benches/overrange.py runs the whole transistor converter (extracted slices, schematic ladder
   and mux, the encoder in Icarus) through records in which each of the fifteen thresholds is
   approached on the sample after an overrange sample, from above after 1.20 V and from below
   after 0.60 V. Every approach follows exactly one overrange sample, which must read code 15 or
   0, and the record opens with one sample at 0.9 V. VIN moves to each level at the falling clock
   edge with a 0.1 ns edge, half a period before the sample. The approach lies on the far side of
   the slice's trip point from the array deck of the same corner and draw, by an offset o, so the
   history pushes the slice towards the wrong code. The array deck runs first with seven
   bisection steps, which leave each trip point within 0.16 mV (0.0065 LSB).

   At ss_n40C_1v62 and ss_125C_1v62 the thirty cases share a bisection of o over 0 to 0.2 LSB
   in two records of 61 samples. The first probe at 0.1 LSB decides the row's bar exactly, and
   the second halves each bracket, so the printed shift is the upper end of a 0.05 LSB bracket. A
   case wrong at both probes has shifted by at least 0.15 LSB and is printed at the edge, 0.2 LSB.
   At tt_027C_1v80 and ff_n40C_1v98 one record of 121 samples places every case 0.1 LSB beyond
   its trip point on the far side and again on the near side, and the wrong codes are counted.
   The slow corners probe the far side alone, where the history pushes a slice towards the
   wrong code. The near side is counted at tt_027C_1v80 and ff_n40C_1v98 only.

   The converter runs with a 1 ns bound on the time step, because the latches' regeneration sets
   the step near every edge. Against 200 ps it gave the same codes in every comparison (tt, far
   side at 0.05 LSB after overrange; ss_125C_1v62 at 0.1 LSB), for 13 % less CPU at tt and 2.5 %
   at ss_125C_1v62. Without an overrange sample, 3 of 30 approaches 0.02 LSB (0.5 mV) from the
   array deck's trip points read wrong at tt_027C_1v80 (T1 to T3) at either step: the converter's
   own static offset from the array deck, 0.5 to 1.2 mV, which the figure includes. A first
   version bisected in three records (0.025 LSB), at 640 CPU-seconds a slow corner. Two records
   keep the bar's verdict and cost about 420.

   On the design as landed (commit 4003131) the converter failed both rows. With the three-record
   bisection, 19 of the 30 cases at ss_n40C_1v62 and 23 at ss_125C_1v62 were still wrong at
   0.175 LSB (worst slice 2 and slice 1 from above), and 15 codes were wrong at tt_027C_1v80, all
   on the far side (from above at slices 2 to 11, from below at 9 to 13). ff_n40C_1v98 read none.
   On the 2 kOhm ladder and the wide mux the same bisection read 0.075 LSB at ss_n40C_1v62 (slice
   4 from above) and 0.100 LSB at ss_125C_1v62 (between 0.075 and 0.100 at slices 4 to 9 from
   above and 10 to 12 from below), and tt_027C_1v80 read 0 of 60. The taps' settling after the
   kick was therefore the cause, and the preamplifier was left as it is. ss_125C_1v62 meets the
   bar with no margin at the bisection's resolution.
   In the clean-clone run of commit 206b343 the two-record bisection reads 0.100 LSB at both slow
   corners (slice 4 from above at ss_n40C_1v62, where the worst from below is 0.050 LSB, and
   slice 3 from above and slice 7 from below at ss_125C_1v62), with no case over the bar, and no
   wrong code at tt_027C_1v80 or ff_n40C_1v98.

   The preamp bench now shows the overrange state itself (schematic). Design review, section 5,
   estimated the VX-side device about 49 mV into triode at 1.20 V and ss_125C_1v62. The bench
   reads it 41.3 mV clear of triode there (vds 0.138 V against a vdsat of 0.096 V), so the
   estimate was not borne out, and the state is the full steer of an ordinary overrange.
   A step from 1.20 V to 0.1 LSB below T15 (or from 0.60 V to 0.1 LSB above T1) reaches the new
   sign at the output in 2.68 ns at ss_125C_1v62, against 1.75 ns for the same step from 1 LSB
   away (2.33 and 1.55 ns at tt_027C_1v80, 2.53 and 1.70 ns at ss_n40C_1v62, 2.06 and 1.39 ns at
   ff_n40C_1v98).

14.4 The long record near fs/2
   On the dynamic bench's 76-sample record the SNDR near fs/2 moves by up to 0.5 dB with the
   sampling phase alone, so ``make dynamic-long`` runs the same bench on 256 samples and 127 cycles
   (49.609 MHz) at ss_n40C_1v62 and prints the transistor converter's, the model's and an ideal
   4-bit quantizer's SNDR on the same instants. It took 1086 CPU-seconds at commit 8c98674 and 677
   at commit 206b343, about 3 minutes on five cores, and CI does not run it. The runs below are
   ``make dynamic-long`` at the nominal draw, on the extracted slices with the schematic ladder and
   mux.

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15 15 15

      * - Design
        - Converter (dB)
        - Model (dB)
        - Ideal (dB)
        - Codes differing
      * - as landed, commit 4003131
        - 21.87
        - 21.39
        - 24.64
        - 22 of 256
      * - 2 kOhm ladder and wide mux, commit 8c98674
        - 24.25
        - 24.24
        - 24.64
        - 20 of 256
      * - the same with the capture flops as pin loads (11.4), commit 206b343
        - 24.24
        - 24.24
        - 24.64
        - 19 of 256

14.5 Before and after
   The table below sets the design as landed against the 2 kOhm ladder and the wide mux. Unless
   the row says otherwise, "before" is the clean-clone CI run of commit ba6846f (README of commit
   4003131), and "after" is the clean-clone CI run of commit 206b343 (README, section 4), both
   on the extracted slices with the schematic ladder and mux, at the nominal draw. The rows
   marked as scratch runs were made with ``signoff sim`` on the tree of commit 4003131 with the
   bench named.

   .. list-table::
      :header-rows: 1
      :widths: 40 30 30

      * - Figure
        - Before
        - After
      * - T8 drag rise and fall at tt_027C_1v80 (model bench's drag deck)
        - 0.351, 0.511 ns (scratch run, 14.1)
        - 0.203, 0.271 ns (dynamic bench)
      * - T8 drag rise and fall at ss_n40C_1v62
        - 0.393, 0.588 ns (scratch run, 14.1)
        - 0.224, 0.308 ns (dynamic bench)
      * - VX delay spread at ss_n40C_1v62, worse input
        - 0.866 ns (scratch run of the new mux bench, 14.2)
        - 0.270 ns
      * - kick_residual at ss_125C_1v62
        - 0.0380 LSB
        - 0.0138 LSB
      * - threshold_error, worst corner
        - 0.0561 LSB (ff_n40C_1v98)
        - 0.0448 LSB (ff_n40C_1v98)
      * - overrange shift at ss_n40C_1v62 and ss_125C_1v62
        - at least 0.175 LSB at both (scratch runs, three-record bisection, 14.3)
        - 0.100 and 0.100 LSB (0.05 LSB brackets)
      * - overrange wrong codes at tt_027C_1v80 and ff_n40C_1v98
        - 15 and 0 (scratch runs)
        - 0 and 0
      * - model_sndr near fs/10, nominal draw
        - 24.16 dB
        - 24.36 dB
      * - model_sndr near fs/10, worst of the 30 draws
        - 23.62 dB (design review, section 5)
        - 23.99 dB (``make model-draws``)
      * - model_sndr_nyquist near fs/2, nominal draw
        - 21.27 dB
        - 24.08 dB
      * - 76-sample record near fs/2 at ss_n40C_1v62: converter, model, ideal
        - 22.30, 22.22, 24.70 dB
        - 24.47, 23.96, 24.71 dB
      * - 256-sample record near fs/2 at ss_n40C_1v62: converter, model, ideal
        - 21.87, 21.39, 24.64 dB (``make dynamic-long``, 14.4)
        - 24.24, 24.24, 24.64 dB (``make dynamic-long`` at commit 206b343, 14.4)
      * - AVDD power at tt_027C_1v80 and its worst corner
        - 1.927 and 2.150 mW (ff_n40C_1v98)
        - 1.928 and 2.149 mW (ff_n40C_1v98)
      * - reference current at tt_027C_1v80 (20 Ohm sources)
        - 99.0 uA (DC deck, 14.1)
        - 196.0 uA (DC deck, 14.1)

   ``make model-draws`` was run once on the tree of commit 206b343, with 8 cores (97
   CPU-minutes). Over the thirty draws of ss_n40C_1v62 with their own dynamics it read 23.99 to
   24.44 dB near fs/10 (worst, sample 20, the draw with the largest offset, 5.73 mV) and 23.12 to
   24.07 dB near fs/2, where the run of 10.10, on the landed converter and an earlier model,
   read 20.47 to 21.16 dB. The test-mode DNL moved by at most 0.0069 LSB between each draw's own
   dynamics and none.

14.6 A VX that stood still in the load deck
   The first clean-clone run with the wider VX ramp lost draw 8 of the thirty at ss_n40C_1v62:
   every load of benches/model/vx_load.sp failed to measure, so model_dnl and model_dnl_error
   were not measured. The deck divides the VIN current by VX's slope, and on that draw VX stood
   exactly still at some time point of a flat part of the ramp, where ngspice refuses the whole
   division ("argument out of range for divide") and the load vector is never made. The flats
   now get a slope of 1 V/s, far under the ramps' 5.8e7 V/s, and no level is read on them. The
   same draw then read 1424.6 fF rising at 0.58 V and 2317.4 fF at 1.22 V.

14.7 Defects planted once in scratch copies
   Each new figure was run once on a copy of the tree with the defect it guards. The mux as
   landed reads a delay spread of 0.866 ns at ss_n40C_1v62 on the new mux bench, and a mux
   three times wider 0.353 ns, both over the 0.3 ns of mux_delay_spread. For the overrange rows,
   a copy with 100 fF more on each preamplifier output (the slice's output wires) read 30 of 60
   codes wrong at tt_027C_1v80, every far-side approach, and every one of the 30 cases at the
   bisection's edge at ss_125C_1v62, on the three-record bisection. The design as landed fails
   both rows as well (14.3). The fault long_ladder_unit, now four long bodies in one unit, reads
   model_dnl_nominal 0.914 LSB against 0.6.

14.8 A latch left undecided by a probe
   The first clean-clone run with the flops as pin loads (commit f98a78f) lost array_dnl_cold's
   sample 1 at ss_n40C_1v62: "slice 2 unresolved at the end of the probe". Run again with
   signoff's start-up settings, the fifth probe of that slice left its Q at 1.003 V at 14.5 ns,
   2.5 ns after the deciding edge, because the probe fell within microvolts of the trip point
   (threshold 0.740904 V). A probe that leaves any latch undecided at its end now runs again to
   16.5 ns, before the clock falls, and only a latch still undecided then counts as a fault. The
   same draw then reads Q high at 16.5 ns and the same threshold, with no fault, for about 3
   CPU-seconds more. A scratch copy of the array deck with slice 5's output held at mid-supply
   by two 50 Ohm resistors, a latch that never decides, ran every probe again to 16.5 ns and
   failed the bench with "slice 5 unresolved at the end of the probe" at tt_027C_1v80. A latch
   stuck at one level still ends its search at the window's edge, which the bench reports as
   before; that case was not run again.
