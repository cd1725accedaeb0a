* ------------------------------------------------------------------------------------------------
* unawin_slice.spice           one comparator, preamplifier into latch
* ------------------------------------------------------------------------------------------------
* Q is high when VX > TAP. The wire loads are those of the drawn core (unawin_core).

.subckt unawin_slice VX TAP CLK NBIAS Q QB AVDD AVSS

* ---- preamplifier and latch --------------------------------------------------------------------
Xpreamp   VX    TAP   outp  outn  NBIAS AVDD AVSS             unawin_preamp
Xlatch    outp  outn  CLK   Q     QB    AVDD AVSS             unawin_latch

* ---- wire loads from the drawn core ------------------------------------------------------------
* Magic's capacitance on each net of the extracted unawin_core, coupling included, less what the
* extracted preamp and latch hold on their own ports: the 14.6 um met3 runs and the Q risers.
Cwire_outp  outp  AVSS  1.8f
Cwire_outn  outn  AVSS  1.7f
Cwire_q     Q     AVSS  1.6f
Cwire_qb    QB    AVSS  1.8f

.ends unawin_slice
