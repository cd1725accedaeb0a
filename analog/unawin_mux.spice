* ------------------------------------------------------------------------------------------------
* unawin_mux.spice             test-input transmission-gate mux
* ------------------------------------------------------------------------------------------------
* The gates are low-threshold with their wells on the rails. At VX = 0.9 V and ss_n40C_1v62 the
* body effect leaves the nfet 7 uS/um and the pfet 40 uS/um of channel conductance, against 128
* and 76 uS/um at VSB = 0 (gm/ID x ID/W in the gmid table), so the width goes mostly to the pfet.
* Ron then peaks at 630 Ohm near 0.89 V, and wells that follow VX are not needed.

.subckt unawin_mux VIN VTEST TEST VX AVDD AVSS

* ---- select buffer -------------------------------------------------------------------------------
* TEST comes from the DVDD logic. Both gate phases are remade on AVDD, so each off gate sits
* exactly on an AVDD rail and TEST sees one small gate.
XMselbn   selb  TEST  AVSS  AVSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMselbp   selb  TEST  AVDD  AVDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMseln    sel   selb  AVSS  AVSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMselp    sel   selb  AVDD  AVDD sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ---- VIN gate, on while TEST is low --------------------------------------------------------------
* nfet 20 um at the minimum 0.15 um carries the lower half of the range, pfet 40 um at its
* minimum 0.35 um the upper half and most of the middle. Drains with fewer fingers face VX.
XMvinn    VX    selb  VIN   AVSS sky130_fd_pr__nfet_01v8_lvt w=20   l=0.15 nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74
XMvinp    VX    sel   VIN   AVDD sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 nf=8 ad=5.8    as=7.25   pd=42.32 ps=52.9

* ---- VTEST gate, on while TEST is high -----------------------------------------------------------
XMvtestn  VX    sel   VTEST AVSS sky130_fd_pr__nfet_01v8_lvt w=20   l=0.15 nf=4 ad=2.9    as=4.35   pd=21.16 ps=31.74
XMvtestp  VX    selb  VTEST AVDD sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 nf=8 ad=5.8    as=7.25   pd=42.32 ps=52.9

.ends unawin_mux
