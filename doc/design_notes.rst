.. ------------------------------------------------------------------------------------------------
.. design_notes.rst             design failures met, with cause and fix
.. ------------------------------------------------------------------------------------------------

UNAWIN design notes
===================

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.
Figures are from the schematic.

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

3. Logic
--------

3.1 Bubble expectation of the encoder testbench
   The testbench first expected every single bubble to be removed exactly. A bubble within two
   bits of the thermometer's edge can move the code by one through the majority of three, which
   the architecture allows, so the testbench now expects the exact code only where the two bits
   on each side of the bubble agree, and a code within one elsewhere.
