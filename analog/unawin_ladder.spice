* ------------------------------------------------------------------------------------------------
* unawin_ladder.spice          res_high_po reference ladder, 15 taps
* ------------------------------------------------------------------------------------------------
* Every unit is the same 11.46 um x 3.13 um res_high_po, half an LSB (123 Ohm at tt and 27 C in
* ngspice, 4 kOhm end to end). The head is a fixed share of each unit, so the tap ratios hold over
* corners and temperature. Two units in series form each LSB rather than one unit of double length,
* because the head does not scale with length.
* The ladder's slowest mode is its resistance times the fifteen preamp inputs over pi squared.
* At 8 kOhm (units 5.73 um wide) the taps settled from the latch kickback with 1.35 ns and kept
* 0.066 LSB at the next edge at ss_125C_1v62 (kickback bench); at 4 kOhm it is 0.020 LSB, for
* 100 uA of reference current. The wide unit also halves the head's mismatch (6.3 % / sqrt(w)).

.subckt unawin_ladder VREFT VREFB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 AVSS

* ---- bottom half unit --------------------------------------------------------------------------
XRbottom  VREFB  T1     AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13

* ---- two units per LSB between taps ------------------------------------------------------------
XR1a      T1     mid1   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR1b      mid1   T2     AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR2a      T2     mid2   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR2b      mid2   T3     AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR3a      T3     mid3   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR3b      mid3   T4     AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR4a      T4     mid4   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR4b      mid4   T5     AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR5a      T5     mid5   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR5b      mid5   T6     AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR6a      T6     mid6   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR6b      mid6   T7     AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR7a      T7     mid7   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR7b      mid7   T8     AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR8a      T8     mid8   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR8b      mid8   T9     AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR9a      T9     mid9   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR9b      mid9   T10    AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR10a     T10    mid10  AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR10b     mid10  T11    AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR11a     T11    mid11  AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR11b     mid11  T12    AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR12a     T12    mid12  AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR12b     mid12  T13    AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR13a     T13    mid13  AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR13b     mid13  T14    AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR14a     T14    mid14  AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XR14b     mid14  T15    AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13

* ---- top one and a half LSB --------------------------------------------------------------------
XRtop1    T15    top1   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XRtop2    top1   top2   AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13
XRtop3    top2   VREFT  AVSS  sky130_fd_pr__res_high_po  w=11.46 l=3.13

.ends unawin_ladder
