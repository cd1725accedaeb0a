* ------------------------------------------------------------------------------------------------
* unawin_mux.spice             test-input transmission-gate mux
* ------------------------------------------------------------------------------------------------
* The gates are low-threshold with their wells on the rails. At VX = 0.9 V and ss_n40C_1v62 the
* body effect leaves the nfet 7 uS/um and the pfet 40 uS/um of channel conductance, against 128
* and 76 uS/um at VSB = 0 (gm/ID x ID/W in the gmid table), so the width goes mostly to the pfet.
* The widths are set by the spread of (source + Ron) x C_VX over 0.68 to 1.12 V, because a delay
* that moves with VX distorts a fast input. Ron peaks at 145 Ohm near 0.86 V at ss_n40C_1v62
* (630 Ohm at a quarter of the width), and wells that follow VX are not needed.

.subckt unawin_mux VIN VTEST TEST VX AVDD AVSS

* ---- select buffer -------------------------------------------------------------------------------
* TEST comes from the DVDD logic. Both gate phases are remade on AVDD, so each off gate sits
* exactly on an AVDD rail and TEST sees one small gate. Each phase drives about 75 um2 of gate,
* and the inverters, four times the narrow mux's, put sel and selb within 0.51 ns of TEST at
* ss_n40C_1v62 (0.48 ns with the quarter-width mux).
XMselbn   selb  TEST  AVSS  AVSS sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMselbp   selb  TEST  AVDD  AVDD sky130_fd_pr__pfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
XMseln    sel   selb  AVSS  AVSS sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
XMselp    sel   selb  AVDD  AVDD sky130_fd_pr__pfet_01v8     w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58

* ---- VIN gate, on while TEST is low --------------------------------------------------------------
* nfet 80 um at the minimum 0.15 um carries the lower half of the range, pfet 180 um at its
* minimum 0.35 um the upper half and most of the middle. Behind 100 Ohm at ss_n40C_1v62 the delay
* spread is 0.29 ns with a 160 um pfet and 0.27 ns with 180 um, and an nfet past 80 um adds load
* for no gain. Fingers of 5 um, and drains with fewer fingers face VX.
XMvinn    VX    selb  VIN   AVSS sky130_fd_pr__nfet_01v8_lvt w=80   l=0.15 nf=16 ad=11.6  as=13.05  pd=84.64  ps=95.22
XMvinp    VX    sel   VIN   AVDD sky130_fd_pr__pfet_01v8_lvt w=180  l=0.35 nf=36 ad=26.1  as=27.55  pd=190.44 ps=201.02

* ---- VTEST gate, on while TEST is high -----------------------------------------------------------
XMvtestn  VX    sel   VTEST AVSS sky130_fd_pr__nfet_01v8_lvt w=80   l=0.15 nf=16 ad=11.6  as=13.05  pd=84.64  ps=95.22
XMvtestp  VX    selb  VTEST AVDD sky130_fd_pr__pfet_01v8_lvt w=180  l=0.35 nf=36 ad=26.1  as=27.55  pd=190.44 ps=201.02

.ends unawin_mux
