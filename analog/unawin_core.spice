* ------------------------------------------------------------------------------------------------
* unawin_core.spice            two slices around one ladder segment
* ------------------------------------------------------------------------------------------------
* Slices k and k+1 as drawn, mirrored about their shared edge, with the ladder's LSB between their
* taps and one joining unit on each side. The wire loads of unawin_slice are left out, because the
* extracted netlist carries the drawn ones.

.include unawin_preamp.spice
.include unawin_latch.spice

.subckt unawin_core VX CLK NBIAS LADLO TAPLO TAPHI LADHI QLO QBLO QHI QBHI AVDD AVSS

* ---- slice lo ----------------------------------------------------------------------------------
Xpreamplo  VX      TAPLO   outplo  outnlo  NBIAS  AVDD  AVSS   unawin_preamp
Xlatchlo   outplo  outnlo  CLK     QLO     QBLO   AVDD  AVSS   unawin_latch

* ---- slice hi ----------------------------------------------------------------------------------
Xpreamphi  VX      TAPHI   outphi  outnhi  NBIAS  AVDD  AVSS   unawin_preamp
Xlatchhi   outphi  outnhi  CLK     QHI     QBHI   AVDD  AVSS   unawin_latch

* ---- ladder segment ----------------------------------------------------------------------------
* units as in unawin_ladder, two per LSB between the taps, each four bodies in parallel
XRjoinlop  LADLO   TAPLO   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRjoinloq  LADLO   TAPLO   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRjoinlor  LADLO   TAPLO   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRjoinlos  LADLO   TAPLO   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRlsbap    TAPLO   tapmid  AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRlsbaq    TAPLO   tapmid  AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRlsbar    TAPLO   tapmid  AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRlsbas    TAPLO   tapmid  AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRlsbbp    tapmid  TAPHI   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRlsbbq    tapmid  TAPHI   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRlsbbr    tapmid  TAPHI   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRlsbbs    tapmid  TAPHI   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRjoinhip  TAPHI   LADHI   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRjoinhiq  TAPHI   LADHI   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRjoinhir  TAPHI   LADHI   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRjoinhis  TAPHI   LADHI   AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13

* ---- row end dummies ---------------------------------------------------------------------------
XRdummylop AVSS    AVSS    AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRdummyloq AVSS    AVSS    AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRdummylor AVSS    AVSS    AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRdummylos AVSS    AVSS    AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRdummyhip AVSS    AVSS    AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRdummyhiq AVSS    AVSS    AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRdummyhir AVSS    AVSS    AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13
XRdummyhis AVSS    AVSS    AVSS   sky130_fd_pr__res_high_po  w=5.73 l=3.13

.ends unawin_core
