* ------------------------------------------------------------------------------------------------
* unawin_slice.spice           one comparator, preamplifier into latch
* ------------------------------------------------------------------------------------------------
* Q is high when VX > TAP. The wire loads are estimates until the slice is drawn.

.subckt unawin_slice VX TAP CLK NBIAS Q QB AVDD AVSS

* ---- preamplifier and latch --------------------------------------------------------------------
Xpreamp   VX    TAP   outp  outn  NBIAS AVDD AVSS             unawin_preamp
Xlatch    outp  outn  CLK   Q     QB    AVDD AVSS             unawin_latch

* ---- wire loads (estimates until drawn) --------------------------------------------------------
* preamp to latch about 20 um of met1; Q runs to the slice edge and QB has a matched stub
Cwire_outp  outp  AVSS  3f
Cwire_outn  outn  AVSS  3f
Cwire_q     Q     AVSS  5f
Cwire_qb    QB    AVSS  5f

.ends unawin_slice
