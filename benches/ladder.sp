UNAWIN ladder: tap voltages and current of the reference ladder
* ------------------------------------------------------------------------------------------------
* ladder.sp                    reference ladder taps and current
* ------------------------------------------------------------------------------------------------
* The taps go to ladder_taps.txt for benches/ladder_inl.py, which prints the INL and tap errors.

* ---- references, source resistance as in the converter harness -----------------------------------
Vreft     vreft_src 0  {vreft}
Vrefb     vrefb_src 0  {vrefb}
Rreft     vreft_src vreft  20
Rrefb     vrefb_src vrefb  20

* ---- ladder, taps loaded by their wires ----------------------------------------------------------
Xladder   vreft vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0  unawin_ladder
Cwire1    t1  0  3f
Cwire2    t2  0  3f
Cwire3    t3  0  3f
Cwire4    t4  0  3f
Cwire5    t5  0  3f
Cwire6    t6  0  3f
Cwire7    t7  0  3f
Cwire8    t8  0  3f
Cwire9    t9  0  3f
Cwire10   t10 0  3f
Cwire11   t11 0  3f
Cwire12   t12 0  3f
Cwire13   t13 0  3f
Cwire14   t14 0  3f
Cwire15   t15 0  3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata ladder_taps.txt v(vrefb) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10)
+ v(t11) v(t12) v(t13) v(t14) v(t15) v(vreft)
let ladder = -i(vreft) * 1e6
echo "ladder_ua = $&ladder"
.include benches/cpu.inc
.endc
.end
