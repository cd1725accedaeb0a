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
   below about 2 mV of input before the pfets (|VT| near 1 V at ss and 1.62 V) began to
   regenerate. Set and reset were then asserted together, and Q waited about 0.3 ns for the losing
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

