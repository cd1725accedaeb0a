* ------------------------------------------------------------------------------------------------
* unawin_bias.spice            tail bias mirror with decoupled NBIAS
* ------------------------------------------------------------------------------------------------
* The diode uses the tails' 8 um x 1 um finger, so each tail finger carries about 5 uA. Nothing
* here draws from AVDD.

.subckt unawin_bias IBIAS NBIAS AVDD AVSS

* ---- diode -------------------------------------------------------------------------------------
* four fingers at 20 uA, 0.63 uA/um, gm/ID 21 at L 1 (gmid table, ss_n40C_1v62)
XMdiode   IBIAS IBIAS AVSS  AVSS sky130_fd_pr__nfet_01v8_lvt w=32  l=1  nf=4  ad=4.64  as=6.96  pd=33.16 ps=49.74

* ---- kickback filter ---------------------------------------------------------------------------
* about 10 kOhm into 1000 um2 of gate, shared by the fifteen tails
XRfilter  IBIAS NBIAS AVSS       sky130_fd_pr__res_high_po   w=0.69 l=20
XMdecap   AVSS  NBIAS AVSS  AVSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=10 ad=14.5  as=17.4  pd=102.9 ps=123.48

.ends unawin_bias
