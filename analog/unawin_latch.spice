* ------------------------------------------------------------------------------------------------
* unawin_latch.spice           StrongARM latch with set-reset output
* ------------------------------------------------------------------------------------------------
* The StrongARM evaluates while CLK is high and resets while it is low. Q is high when INP > INN
* and holds through the reset phase. Decision times are from the strongarm table, mismatch from
* the kit's threshold terms over sqrt(W L) (nfet_01v8 3.36 mV um, pfet_01v8_lvt 10.9 mV um).

.subckt unawin_latch INP INN CLK Q QB AVDD AVSS

* ---- clock buffer ------------------------------------------------------------------------------
XMck1n    clkb  CLK   AVSS  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMck1p    clkb  CLK   AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second stage at the minimum too: at w 1/2 the latch took 0.256 pJ a cycle at ff_n40C_1v98, and
* the decision time at ss_125C_1v62 moved by 2 ps when it was shrunk (latch_energy, decision)
XMck2n    clki  clkb  AVSS  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMck2p    clki  clkb  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- StrongARM ---------------------------------------------------------------------------------
* tail in triode once on, so the pair sets the integration current
XMtail    stail clki  AVSS  AVSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* 2 um2 a device, 2.8 mV sigma each, 4.0 mV the pair. nfet_01v8 rather than lvt, whose
* coefficient is 5.46 mV um. fT 7 GHz at L 0.5 and VGS 0.95 V (gmid table, tt_027C_1v80).
XMinp     dip   INP   stail AVSS sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMinn     din   INN   stail AVSS sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* cross-coupled pair at W 1: W 2 moved the latch offset by under 0.3 mV sigma for 8 % more energy
XMlatnp   latn  latp  dip   AVSS sky130_fd_pr__nfet_01v8     w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatnn   latp  latn  din   AVSS sky130_fd_pr__nfet_01v8     w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Low-threshold pfets start regenerating before latn and latp have both fallen past the buffers'
* threshold. With pfet_01v8 (|VT| near 1 V at ss) both sides fell at inputs under 2 mV, set and
* reset were asserted together and Q waited 0.3 ns for the loser to recover.
XMlatpp   latn  latp  AVDD  AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatpn   latp  latn  AVDD  AVDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- reset -------------------------------------------------------------------------------------
XMrstlp   latp  clki  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrstln   latn  clki  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrstdp   dip   clki  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrstdn   din   clki  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- isolation buffers -------------------------------------------------------------------------
* Two inverters keep the set-reset latch off latn and latp. Its gate load depends on the state
* it holds, and driven directly it gave 6 mV of hysteresis at the latch input.
XMbs1n    seti  latn  AVSS  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbs1p    seti  latn  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbs2n    setn  seti  AVSS  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbs2p    setn  seti  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbr1n    rsti  latp  AVSS  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbr1p    rsti  latp  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbr2n    rstn  rsti  AVSS  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbr2p    rstn  rsti  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- set-reset latch ---------------------------------------------------------------------------
XMsetpa   qset  setn  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsetpb   qset  qrst  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsetna   qset  setn  setx  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsetnb   setx  qrst  AVSS  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrstpa   qrst  rstn  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrstpb   qrst  qset  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrstna   qrst  rstn  rstx  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrstnb   rstx  qset  AVSS  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output buffer -----------------------------------------------------------------------------
XMoutn    Q     qrst  AVSS  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoutp    Q     qrst  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoutbn   QB    qset  AVSS  AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoutbp   QB    qset  AVDD  AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends unawin_latch
