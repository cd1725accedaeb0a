.. ------------------------------------------------------------------------------------------------
.. datasheet.rst                UNAWIN 4-bit window flash ADC datasheet
.. ------------------------------------------------------------------------------------------------

UNAWIN 4-bit 100 MS/s window flash ADC
======================================

1. Description
--------------

UNAWIN is a 4-bit, 100 MS/s window flash ADC on SKY130 that digitizes the output-voltage error of
a digitally controlled buck converter. Its 400 mV window is centred on 0.900 V, so 1 LSB is 25 mV,
and its transfer function is mid-tread: code 8 is centred on 0.900 V and a zero voltage error
lands inside one code. Fifteen comparator slices, each a resistively loaded preamplifier on an
nfet_01v8_lvt pair followed by a StrongARM latch, compare one input node (VX) with the taps of a
res_high_po ladder. There is no offset trim. The logic captures the thermometer, removes bubbles by
a majority of three and counts the ones.

A production test mode routes a tester's sine from VTEST through the same comparators. A
histogram engine counts 2^17 codes into sixteen 18-bit bins and returns them on a serial port,
and the product's Python package turns them into DNL and INL by the sine-histogram method of
ADC Measurement (section "Histogram Testing with Sinusoidal Signal").

The key figures are listed below at the corner that each names. Section 3 gives their spread
over the corners and the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - Resolution, sample rate
     - 4 bits, 100 MS/s
     -
   * - Input window, LSB
     - 0.700 to 1.100 V, 25 mV
     -
   * - Latency
     - 2 clock cycles
     - RTL
   * - AVDD power at 100 MS/s, tt_027C_1v80
     - 1.93 mW
     - extracted slices
   * - Decision time at 1 mV overdrive, Q loaded by one dfxtp_1 and no wire, ss_125C_1v62
     - 1.331 ns
     - extracted slice
   * - Slice offset sigma, untrimmed, tt_027C_1v80
     - 2.31 mV
     - extracted slice
   * - Worst DNL through the test mode, thirty mismatch draws, ss_n40C_1v62
     - 0.313 LSB
     - model
   * - SNDR near fs/10, -0.5 dBFS, ss_n40C_1v62
     - 24.36 dB
     - model

2. Pins
-------

The converter's pins are listed below. The analog array runs from AVDD and the logic from DVDD,
which follows it. VREFT, VREFB and IBIAS are references that the system provides.

.. list-table::
   :header-rows: 1
   :widths: 16 12 22 50

   * - Pin
     - Direction
     - Range
     - Function
   * - AVDD, AVSS
     - supply
     - 1.62 to 1.98 V
     - mux, bias and the fifteen comparator slices with their clock buffers; AVSS also ties the
       ladder's body
   * - DVDD, DVSS
     - supply
     - as AVDD
     - capture flops, encoder and histogram engine
   * - VIN
     - analog in
     - 0.7 to 1.1 V (0 to AVDD tolerated)
     - sensed node, converted while TEST is low
   * - VTEST
     - analog in
     - 0.68 to 1.12 V (0 to AVDD tolerated)
     - tester sine, converted while TEST is high
   * - VREFT, VREFB
     - analog in
     - 1.100 V, 0.700 V
     - ladder ends; the 2 kOhm ladder draws 196 uA at tt_027C_1v80, which is not counted in
       the power; each source must stay under about 17 Ohm (section 4)
   * - IBIAS
     - current in
     - 20 uA into the pin
     - bias, sunk by the diode of unawin_bias
   * - CLK
     - in
     - 100 MHz, 50 % duty
     - sampling clock; the latches sample on the rising edge and evaluate while it is high
   * - RST_N
     - in
     - DVDD logic
     - asynchronous reset, active low
   * - TEST
     - in
     - DVDD logic
     - selects VTEST and enables the histogram engine
   * - START
     - in
     - DVDD logic
     - a rising START in test mode begins one capture
   * - D[3:0]
     - out
     - DVDD logic
     - code of the sample taken at rising edge n, registered at edge n + 2
   * - SDO, SDO_VALID, DONE
     - out
     - DVDD logic
     - serial histogram, its frame and the end of a capture (section 6)

3. Electrical characteristics
-----------------------------

The figures below come from the ``signoff run signoff/unawin.toml`` and
``signoff run signoff/unawin_core.toml`` that ``.ci/run`` made in a fresh clone on 2026-12-25 at
commit 206b343 (README, section 4). The corners are tt_027C_1v80, ss_n40C_1v62, ss_125C_1v62
and ff_n40C_1v98, with the kit's resistors and capacitors high at the slow corners and low at the
fast one. The source column says what was simulated:

- *extracted*: the preamp, latch and bias as Magic extracted them from the drawn cells
  (capacitance only), with the ladder, the mux and the slice wires from the SPICE schematic and
  the wire loads of the drawn core's pitch, because the ladder and the mux are not drawn;
- *schematic*: the SPICE schematic alone;
- *extracted core*: the whole drawn core of two slices;
- *model*: the real-number model with the logic RTL, its parameters simulated on the extracted
  slices at the same corner and draw.

Min, typ and max are over the four corners unless the conditions name one. Typ is the
tt_027C_1v80 figure.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run, source
   * - AVDD power
     - 100 MS/s, full-scale sine on VIN, references excluded
     - 1.63
     - 1.93
     - 2.15
     - mW
     - power, extracted
   * - Decision time
     - 1 mV beyond the slice's trip point, slower of rising and falling, Q loaded by one
       dfxtp_1 and no wire to the logic
     - 0.605
     - 0.849
     - 1.331
     - ns
     - decision, extracted
   * - Slice offset sigma
     - 40 mismatch samples
     - 
     - 2.31
     - 
     - mV
     - offset, extracted
   * - Slice offset sigma
     - 40 mismatch samples, ss_n40C_1v62
     - 
     - 2.09
     - 
     - mV
     - offset, extracted
   * - Slice offset sigma
     - 40 mismatch samples
     - 
     - 2.27
     - 
     - mV
     - offset_schematic, schematic
   * - Threshold error
     - nominal draw, worst of fifteen against VREFB + (k - 0.5) LSB
     - 0.007
     - 0.032
     - 0.045
     - LSB
     - array, extracted
   * - DNL
     - fifteen thresholds on the real ladder, 10 mismatch samples at ss_n40C_1v62, worst per sample
     - 0.095
     - 
     - 0.289
     - LSB
     - array, extracted
   * - Kickback residual
     - VX and taps at the sampling edge against the stopped clock
     - 0.001
     - 0.004
     - 0.014
     - LSB
     - kickback, extracted
   * - Wrong codes at the code centres
     - VIN at the centre of each of the 16 codes
     - 0
     - 0
     - 0
     - codes
     - centres, extracted
   * - Missing codes plus reversals
     - ramps through VIN and VTEST, about three samples a code
     - 0
     - 0
     - 0
     - codes
     - ramp, extracted
   * - DNL through the test mode
     - 2^17-sample sine histogram, 30 mismatch samples at ss_n40C_1v62, worst per sample
     - 0.111
     - 
     - 0.313
     - LSB
     - model
   * - Test-mode DNL against the thresholds' DNL
     - as above
     - 0.0013
     - 
     - 0.0032
     - LSB
     - model
   * - SNDR
     - -0.5 dBFS at 9.985 MHz (409 cycles in 4096), ss_n40C_1v62 nominal draw
     - 
     - 24.36
     - 
     - dB
     - model
   * - SNDR
     - -0.5 dBFS at 49.78 MHz (2039 cycles in 4096), ss_n40C_1v62 nominal draw
     - 
     - 24.08
     - 
     - dB
     - model
   * - Model against transistor transitions
     - worst of fifteen, nominal draw
     - 
     - 0.020
     - 
     - LSB
     - thresholds, model and extracted
   * - Model against transistor codes
     - -0.5 dBFS at 48.68 MHz, 76 samples, tt_027C_1v80 (typical) and ss_n40C_1v62 (maximum):
       largest difference
     - 
     - 1
     - 1
     - codes
     - dynamic, model and extracted
   * - Model against transistor codes
     - as above: share of the samples that differ
     - 
     - 0.053
     - 0.053
     - 
     - dynamic, model and extracted
   * - SNDR on that record, ss_n40C_1v62
     - transistor converter, model, ideal 4-bit quantizer
     - 
     - 24.47, 23.96, 24.70
     - 
     - dB
     - dynamic, extracted and model
   * - Overrange recovery
     - first sample after VIN at 1.20 V or 0.60 V, VIN moving at the falling clock edge (0.1 ns
       edge), half a period before that sample; input-referred trip shift, ss_n40C_1v62 and
       ss_125C_1v62, bisected to 0.05 LSB; a later input: section 4
     - 
     - 
     - 0.100
     - LSB
     - overrange, extracted
   * - Wrong codes after overrange
     - first sample 0.1 LSB either side of each trip point, VIN moving at the falling clock
       edge, 60 approaches, tt_027C_1v80 and ff_n40C_1v98
     - 
     - 0
     - 0
     - codes
     - overrange_count, extracted
   * - Mux delay spread
     - (source + Ron) x C_VX over VX 0.68 to 1.12 V, 100 Ohm on VIN, ss_n40C_1v62
     - 
     - 
     - 0.270
     - ns
     - mux, schematic mux
   * - Mux on-resistance
     - selected gate, worst over VX 0.68 to 1.12 V
     - 0.018
     - 0.044
     - 0.145
     - kOhm
     - mux, schematic
   * - Mux off isolation
     - deselected input to VX at 10 MHz, no wire coupling
     - 113.9
     - 124.5
     - 129.4
     - dB
     - mux, schematic
   * - Preamp gain
     - worst of T1, T8 and T15 common mode
     - 7.28
     - 7.56
     - 8.90
     - V/V
     - preamp, schematic
   * - Preamp bandwidth
     - -3 dB with the latch load, worst of T1, T8 and T15
     - 240
     - 272
     - 303
     - MHz
     - preamp, schematic
   * - Ladder INL sigma
     - tap T8, 20 mismatch samples
     - 
     - 0.0057
     - 
     - LSB
     - ladder, schematic
   * - Trip error of the drawn core
     - both slices against their ideal taps
     - 0.012
     - 0.039
     - 0.055
     - LSB
     - core_trip, extracted core

The logic goes through the stock OpenROAD flow on sky130_fd_sc_hd with a 10 ns clock at its slow
(ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 % derate. Its routed figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Clock period
     - 10 ns
     - 10 ns or less
   * - Worst routed setup slack, slow and fast
     - 0.620 ns
     - 0 ns or more
   * - Worst routed hold slack, slow and fast
     - 0.133 ns
     - 0 ns or more
   * - Routing DRC, antenna, slew, capacitance and fanout violations
     - 0
     - 0
   * - Standard cells after the flow
     - 2836, 23241 um2 at 45 % utilisation
     - 

4. Transfer function
--------------------

The ladder is mid-tread. Threshold k (k = 1 to 15) lies at VREFB + (k - 0.5) LSB, from 0.7125 V to
1.0625 V, and code k spans [T(k), T(k + 1)). Code 8 is centred on 0.900 V, so the zero error of a
PWM loop sits inside one code (the zero-error bin) and the loop does not limit-cycle on a
threshold. Codes 0 and 15 are open; code 0 is half an LSB wide inside the window.
After one sample 100 mV beyond either end of the window (VIN at 1.20 V or 0.60 V), with VIN
moving to its next level at the falling clock edge, half a period before the next sample, that
sample is decided as if it had no history to within 0.1 LSB at ss_n40C_1v62 and ss_125C_1v62, and
no code is wrong 0.1 LSB either side of a threshold at tt_027C_1v80 and ff_n40C_1v98 (overrange
recovery, section 3). The figure holds only for an input that has settled for half a period: the
preamplifiers, the taps and VX are still settling from the overrange step, and in a run of the
whole transistor converter at ss_125C_1v62 with VIN moving later in the period the shift exceeded
0.1 LSB, which fails. No bench of section 3 moves VIN later than the falling edge.

The ladder is 32 equal units of half an LSB, each four res_high_po of 5.73 um by 3.13 um in
parallel (62.5 Ohm at tt and 27 C, 2.00 kOhm in all): one unit below T1, two between taps and three
above T15. The head resistance is a fixed share of each unit, so the tap ratios hold over corners
and temperature. The ladder's resistance end to end is listed below (DC deck of the schematic
ladder, design notes 14.1). The reference current is (VREFT - VREFB) / (R + 2 Rs) for sources of
Rs each, 196 uA at tt_027C_1v80 with the 20 Ohm sources of the benches.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Process and resistors
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 1957 Ohm
     - 2000 Ohm
     - 2094 Ohm
   * - ss, resistors high
     - 2217 Ohm
     - 2267 Ohm
     - 2374 Ohm
   * - ff, resistors low
     - 1682 Ohm
     - 1719 Ohm
     - 1799 Ohm

The reference sources' own impedance Rs shrinks the window, because VREFT's pin falls and VREFB's
rises by Rs times the reference current. T1 then moves from VREFB + 0.5 LSB of the sources' values
by 15 Rs / (R + 2 Rs) LSB, 0.0072 LSB an Ohm at tt_027C_1v80 and 0.0085 LSB an Ohm at ff_n40C_1v98,
where the ladder is least. To hold that gain error at T1 under 0.15 LSB, each reference must stay
under about R / 98, that is 17 Ohm at ff_n40C_1v98. The benches' 20 Ohm sources give 0.124 to 0.174
LSB over the four corners. Every threshold row of section 3 is referred to the ladder's own pins, so
it does not include this error.

VX reaches the comparators through the mux. The rows of section 3 hold for a source of 100 Ohm
on VIN and 50 Ohm on VTEST, the benches' own. The selected gate has at most 145 Ohm over 0.68 to
1.12 V (ss_n40C_1v62), and (source + Ron) x C_VX moves by at most 0.270 ns over that range. VX
carries the fifteen preamp inputs, the mux and 121 fF of wire. The table below is that load at
VX, behind the selected gate, with VIN selected, from the run of section 3 (mux bench at 10 MHz
with the selected input's source grounded for AC, extracted preamps and bias with the schematic
mux and ladder, preamp outputs without the latches). The VIN pin also carries the selected gate's
input-side capacitance, which the table leaves out, so a user's sense network drives more than
the table. With VTEST selected it reads 2 to 5 % less.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - VX (V)
     - tt_027C_1v80 (pF)
     - ss_n40C_1v62 (pF)
     - ss_125C_1v62 (pF)
     - ff_n40C_1v98 (pF)
   * - 0.68
     - 1.94
     - 1.67
     - 2.09
     - 1.85
   * - 0.76
     - 2.22
     - 1.89
     - 2.26
     - 2.20
   * - 0.84
     - 2.31
     - 2.05
     - 2.31
     - 2.31
   * - 0.92
     - 2.26
     - 2.07
     - 2.23
     - 2.26
   * - 1.00
     - 2.08
     - 2.00
     - 2.08
     - 2.13
   * - 1.08
     - 1.83
     - 1.79
     - 1.96
     - 1.87
   * - 1.12
     - 1.71
     - 1.69
     - 2.00
     - 1.76

5. Typical performance curves
-----------------------------

Every curve below is drawn by doc/plot_datasheet.py (``make plots``) from the run folders of the
run named in section 3. Each title names its bench, corner and source.

.. image:: plots/ramp_codes.png

Codes of the whole converter on the ramp bench at tt_027C_1v80, with the VIN ramp (TEST low) and
the VTEST ramp (TEST high) against the selected input at each sampling edge. Grey lines are the
ideal thresholds.

.. image:: plots/model_linearity.png

DNL and INL through the test mode for mismatch sample 1 of ss_n40C_1v62: the model's sine
histogram read back over SDO and analysed by the package, beside the DNL of the thresholds that
the model was given.

.. image:: plots/model_spectrum.png

Spectrum of the model's codes for a -0.5 dBFS coherent sine near fs/10 at the nominal draw of
ss_n40C_1v62 (4096 samples, no window).

.. image:: plots/decision_time.png

Decision time against overdrive at ss_n40C_1v62: the model's ``t0 + tau ln(V1/|overdrive|)``, fitted
on the slices of the array deck (dots). In the model an output stays undecided at the capture
edge (the falling edge less 0.35 ns of setup) only below about 1e-21 V of overdrive, so with
under 0.2 mV rms of noise no metastable capture occurs in its runs.

.. image:: plots/offset_histogram.png

Input offset of the extracted slice over the 40 mismatch samples of the offset bench at
tt_027C_1v80.

.. image:: plots/power_corners.png

AVDD power at 100 MS/s at each corner, ladder and bias reference currents excluded.

6. Test mode and serial histogram
---------------------------------

With TEST high the mux selects VTEST and the histogram engine is enabled. The tester applies a
sine centred on 0.8875 V (the middle of T1 and T15) with 0.2 V amplitude, which passes both end
thresholds by 25 mV, at a frequency coherent with 2^17 samples and a prime number of cycles. The
sequence is:

1. TEST is raised. START must stay low for at least three clock cycles after TEST rises, so that
   every counted code was sampled from VTEST.
2. START is raised, and is sampled high at a rising edge after having been sampled low. That
   edge counts the first code, the sample taken two edges earlier, and the engine counts the
   codes of the next 2^17 - 1 edges.
3. DONE and SDO_VALID rise at the edge that counts the last code. SDO_VALID stays high for
   exactly 288 cycles. The tester samples SDO at each of the following 288 rising edges.
4. DONE stays high until the next START, until TEST falls or until reset.

A capture and its shift-out take 2^17 + 288 = 131360 cycles, 1.314 ms at 100 MHz. The frame is
sixteen bins of 18 bits, so a bin can hold all 2^17 samples.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Bits
     - Contents
   * - 1 to 18
     - count of code 0, MSB first
   * - 19 to 36
     - count of code 1, MSB first
   * - ...
     - ...
   * - 271 to 288
     - count of code 15, MSB first

SDO reads low outside the frame, and the bins read zero once they have shifted out. A START
during a capture or a shift-out clears the bins and begins a new capture. TEST falling or RST_N
asserted aborts a capture or a shift-out and clears DONE. In normal mode (TEST low) the engine is
idle and D[3:0] carries the codes.

7. Drawn core
-------------

.. image:: plots/unawin_core.png

The drawn core (unawin_core) is two adjacent slices with the ladder segment between their taps:
slice k and slice k + 1 mirrored about their shared edge, each a latch over its preamp, above one
row of ladder units with a dummy unit at each end, inside one guard ring. It measures 49.4 um by
82.9 um (4098 um2). The preamp pair is interdigitated common-centroid (ABBA) with a dummy
finger at each end, the two load resistors lie side by side between dummy units, and the latch's
input pair and cross-coupled pairs are symmetric about the slice's axis. Each ladder unit is four
res_high_po of 5.73 um by 3.13 um in parallel, and every resistor head carries the slot row of the
kit's generators. The extracted core's two trip points lie within 0.055 LSB of their ideal taps
at every corner (row core_trip_error), DRC is clean and LVS matches.

8. Model
--------

The real-number SystemVerilog model (model/unawin_adc_model.sv) stands in for the analog array
where a transistor run would be too long: the 2^17-sample histograms and the SNDR records. It
drives the real logic RTL, and every parameter comes from transistor runs at the same corner and
mismatch draw (benches/model_parameters.py):

- each slice's threshold, the ladder tap plus the slice's offset, from the array deck of fifteen
  slices on the real ladder;
- the VX pole, whose time constant is the source resistance plus the selected gate's Ron against
  VX, times the whole VX load against VX, with one load for a rising VX and another for a falling
  one, both from the whole converter under 57.8 mV/ns ramps;
- each comparator's preamplifier, a state of its own behind VX through the preamplifier's pole
  with its latch load (from an AC run of one slice with VX and its tap driven ideally), driven by
  ``L tanh(overdrive / L)``, where L is where the preamplifier's output limits (from a DC sweep of
  the same slice), so that a steep input lags less than a gentle one, as on the transistors;
- the aperture delay, the instant after CLK's half swing at which the comparators take their
  input, from a bisection of a 15 mV/ns ramp's crossing time against the decision, rising and
  falling, less the limited preamplifier's lag on that ramp; the same deck's 57.8 mV/ns ramps
  check it;
- the taps' drag, by which each ladder tap follows VX's slope through the preamplifiers' input
  devices, for each tap and direction, lagged by the decay time of the taps' excursion, from the
  whole converter with its clock stopped under a 60 mV/ns ramp; it enters each preamplifier's
  input;
- the decision time ``t0 + tau ln(V1/|overdrive|)``, fitted on rising decisions of the array's
  slices at 2, 6 and 50 mV beyond their trip points; an output still undecided at the capture
  edge is captured as a random bit;
- a Gaussian noise at each decision, whose sigma is an estimate from .noise of the preamp on its
  ladder tap and of the latch's input pair, with kT/C of the VX load added by hand, because
  ngspice has no periodic noise analysis and its devices are silent in transient.

The model leaves out the kickback of the latches onto VX and the taps (judged on transistors by
kick_residual), the latch's hysteresis from the previous decision, the falling decision time
(shorter at ss_n40C_1v62), the supply and reference noise, and the clock jitter. Its thresholds
come from a five-step bisection, each within 0.63 mV of the slice's trip point. The model and the
whole transistor converter are compared on the fifteen code transitions at tt_027C_1v80 (row
threshold_agreement), and sample by sample on a -0.5 dBFS sine at 48.68 MHz, 76 samples, at
tt_027C_1v80 and ss_n40C_1v62 (rows dynamic_code_difference, dynamic_differing_share and their
_cold rows: every sample within one code and at most a tenth of the samples differing). The
mismatch draws of the model rows run the model with their own thresholds, decision law and noise
but without the dynamics, which barely act on the test mode's 1 MHz sine; the nominal draw keeps
them all.

9. Turning a captured stream into DNL and INL
---------------------------------------------

The package installs the command ``unawin``. A file of the 288 SDO bits (0 and 1, white space
ignored), or of sixteen counts, gives the DNL and INL per code, the sine's offset and amplitude,
and the worst codes:

.. code-block:: text

   $ unawin dnl frame.txt
   code       dnl       inl
      0    0.0000    0.0000
      1    0.1040    0.1040
      2   -0.1530   -0.0489
      3    0.0009   -0.0480
      4    0.1011    0.0530
      5    0.0502    0.1032
      6   -0.0565    0.0467
      7    0.1541    0.2008
      8   -0.2976   -0.0968
      9    0.1008    0.0040
     10    0.0556    0.0596
     11   -0.0020    0.0576
     12   -0.1540   -0.0964
     13    0.0986    0.0022
     14   -0.0022    0.0000
     15    0.0000    0.0000
   offset_lsb = -0.1861
   amplitude_lsb = 8.0711
   dnl_max_lsb = 0.2976
   dnl_max_code = 8
   inl_max_lsb = 0.2008
   inl_max_code = 7

The example's frame is the SDO stream of mismatch sample 1 at ss_n40C_1v62 from the model bench of
the run of section 3, whose curve is in section 5. The method rescales the transitions between the
first and last inner codes, so the sine's amplitude need not be known. A histogram is refused when
its counts do not add up to 2^17, when it is truncated or garbled, or when either end code holds
fewer than 100 samples. ``unawin sndr FILE`` gives the SNDR and ENOB of a coherent record of codes,
one a line.
