UNAWIN mux: on-resistance, isolation, VX delay and delay spread of the test-input mux
* ------------------------------------------------------------------------------------------------
* mux.sp                       test-input mux Ron, isolation, delay and spread
* ------------------------------------------------------------------------------------------------
* VX is loaded by the 15 preamps on their ladder taps, biased from unawin_bias, and by the VX wire
* of unawin_adc, so its capacitance moves with VX as it does in the converter. The preamp outputs
* carry no latch.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supplies and select -------------------------------------------------------------------------
Vavdd     avdd      0  {vdd}
Vdvdd     dvdd      0  {dvdd}
Vtest     test_src  0  0
Xtest1    test_src  0  0  dvdd dvdd test_b  sky130_fd_sc_hd__inv_2
Xtest2    test_b    0  0  dvdd dvdd test    sky130_fd_sc_hd__inv_2

* ---- inputs, source resistances as in the converter harness --------------------------------------
* VIN steps in the first half of the transient and VTEST in the second, so each mode's run holds
* one step of its selected input.
Vvin      vin_src   0  dc 0.9 ac 0 pwl(0 0.7 5n 0.7 5.1n 1.1 15n 1.1 15.1n 0.7)
Vvtest    vtest_src 0  dc 0.9 ac 0 pwl(0 0.7 25n 0.7 25.1n 1.1 35n 1.1 35.1n 0.7)
Rvin      vin_src   vin    100
Rvtest    vtest_src vtest  50

* ---- references and bias -------------------------------------------------------------------------
Vreft     vreft_src   0  {vreft}
Vrefb     vrefb_src   0  {vrefb}
Rreft     vreft_src   vreft  20
Rrefb     vrefb_src   vrefb  20
Vbsup     bias_supply 0  {vdd}
Ibias     bias_supply ibias  {ibias}
Xladder   vreft vrefb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0  unawin_ladder
Xbias     ibias nbias avdd 0  unawin_bias

* ---- mux and its VX load -------------------------------------------------------------------------
Xmux      vin vtest test vx avdd 0  unawin_mux
Xpre1     vx  t1   outp1  outn1  nbias avdd 0  unawin_preamp
Xpre2     vx  t2   outp2  outn2  nbias avdd 0  unawin_preamp
Xpre3     vx  t3   outp3  outn3  nbias avdd 0  unawin_preamp
Xpre4     vx  t4   outp4  outn4  nbias avdd 0  unawin_preamp
Xpre5     vx  t5   outp5  outn5  nbias avdd 0  unawin_preamp
Xpre6     vx  t6   outp6  outn6  nbias avdd 0  unawin_preamp
Xpre7     vx  t7   outp7  outn7  nbias avdd 0  unawin_preamp
Xpre8     vx  t8   outp8  outn8  nbias avdd 0  unawin_preamp
Xpre9     vx  t9   outp9  outn9  nbias avdd 0  unawin_preamp
Xpre10    vx  t10  outp10 outn10 nbias avdd 0  unawin_preamp
Xpre11    vx  t11  outp11 outn11 nbias avdd 0  unawin_preamp
Xpre12    vx  t12  outp12 outn12 nbias avdd 0  unawin_preamp
Xpre13    vx  t13  outp13 outn13 nbias avdd 0  unawin_preamp
Xpre14    vx  t14  outp14 outn14 nbias avdd 0  unawin_preamp
Xpre15    vx  t15  outp15 outn15 nbias avdd 0  unawin_preamp

* ---- VX wire of unawin_adc, 121 fF --------------------------------------------------------------
Cwire_vx     vx  0    79f
Ccouple_t1   t1  vx   2.8f
Ccouple_t2   t2  vx   2.8f
Ccouple_t3   t3  vx   2.8f
Ccouple_t4   t4  vx   2.8f
Ccouple_t5   t5  vx   2.8f
Ccouple_t6   t6  vx   2.8f
Ccouple_t7   t7  vx   2.8f
Ccouple_t8   t8  vx   2.8f
Ccouple_t9   t9  vx   2.8f
Ccouple_t10  t10 vx   2.8f
Ccouple_t11  t11 vx   2.8f
Ccouple_t12  t12 vx   2.8f
Ccouple_t13  t13 vx   2.8f
Ccouple_t14  t14 vx   2.8f
Ccouple_t15  t15 vx   2.8f

* ---- Ron test current, zero outside the DC sweeps ------------------------------------------------
Iprobe    vx  0  dc 0 ac 0

* Every operating point of this circuit, and every point of a DC sweep, converges only through
* gmin stepping, so the direct attempts are cut short: noopiter skips the operating point's, and
* a sweep point has 10 iterations before it steps. The solutions are the same.
.option noopiter itl2=10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let itest = 10e-6
let fiso = 10e6
set iso_vin = 1000
set iso_vtest = 1000
let rsource_vin = 100
let rsource_vtest = 50
set levels = ( 0.68 0.72 0.76 0.80 0.84 0.88 0.92 0.96 1.00 1.04 1.08 1.12 )

* ---- TEST levels ---------------------------------------------------------------------------------
op
let level = v(dvdd)
set test_level = $&level

* ---- on-resistance against VX, both modes --------------------------------------------------------
* Each analysis starts from no plots, so a failed one leaves no old vectors behind to read. Ron is
* kept at each load level, interpolated along the sweep, for the delay spread.
foreach mode 0 1
  let select = $mode * $test_level
  alter vtest dc = $&select
  alter iprobe dc = $&itest
  destroy all
  if $mode = 0
    dc vvin 0.565 1.235 0.0025
    let drop = v(vin) - v(vx)
  else
    dc vvtest 0.565 1.235 0.0025
    let drop = v(vtest) - v(vx)
  end
  * A gate that never conducts leaves VX outside the range, and an empty range would read 0 Ohm.
  if vecmin(v(vx)) > 0.58 | vecmax(v(vx)) < 1.22
    echo "Error: mux: VX did not cover 0.58 to 1.22 V with TEST = $mode"
  end
  let inside = (v(vx) ge 0.68) and (v(vx) le 1.12)
  let ron = drop / itest
  let worst = vecmax(ron * inside) / 1e3
  set ron_at = ( )
  foreach level $levels
    let below = v(vx) lt $level
    let index = mean(below) * length(below)
    * After the error line, index 1 keeps the arithmetic below defined.
    if index < 1 | index > length(below) - 1
      echo "Error: mux: VX did not reach $level V with TEST = $mode"
      let index = 1
    end
    let step = v(vx)[index] - v(vx)[index - 1]
    let at = ron[index - 1] + (ron[index] - ron[index - 1]) * ($level - v(vx)[index - 1]) / step
    set ron_at = ( $ron_at $&at )
  end
  if $mode = 0
    set ron_vin = $&worst
    set ron_vin_at = ( $ron_at )
    wrdata mux_ron_vin.txt v(vx) ron
  else
    set ron_vtest = $&worst
    set ron_vtest_at = ( $ron_at )
    wrdata mux_ron_vtest.txt v(vx) ron
  end
end
alter iprobe dc = 0

* ---- VX load against VX at 10 MHz, and the delay spread ------------------------------------------
* The load is taken in each mode, because the selected pin shows VX its own capacitance through the
* divider of Ron and the source resistance, which differs between the inputs.
alter iprobe acmag = 1
set vx_load_min = 1e9
set vx_load_max = 0
foreach mode 0 1
  let select = $mode * $test_level
  alter vtest dc = $&select
  alter vvin dc = 0.9
  alter vvtest dc = 0.9
  set tau_min = 1e9
  set tau_max = 0
  set count = 0
  set loads = ( )
  foreach level $levels
    let next = $count + 1
    set count = $&next
    if $mode = 0
      alter vvin dc = $level
    else
      alter vvtest dc = $level
    end
    destroy all
    ac lin 1 $&fiso $&fiso
    let cvx = imag(-1 / v(vx)) / (2 * pi * fiso) * 1e12
    if cvx < $vx_load_min
      set vx_load_min = $&cvx
    end
    if cvx > $vx_load_max
      set vx_load_max = $&cvx
    end
    set loads = ( $loads $&cvx )

    * tau = (R_source + Ron) x C_VX in ns
    if $mode = 0
      let source = rsource_vin + $ron_vin_at[$count]
    else
      let source = rsource_vtest + $ron_vtest_at[$count]
    end
    let tau = source * cvx * 1e-3
    let sane = (tau gt 0) and (tau lt 100)
    if sane = 0
      echo "Error: mux: no VX time constant at $level V with TEST = $mode"
    end
    if tau < $tau_min
      set tau_min = $&tau
    end
    if tau > $tau_max
      set tau_max = $&tau
    end
  end
  let spread = $tau_max - $tau_min
  if $mode = 0
    set spread_vin = $&spread
    set loads_vin = ( $loads )
  else
    set spread_vtest = $&spread
    set loads_vtest = ( $loads )
  end
end
alter iprobe acmag = 0

* ---- datasheet table: impedance behind VX and its load in each mode ------------------------------
echo "vx_v source_vin_ohm load_vin_pf source_vtest_ohm load_vtest_pf" > mux_vx.txt
set count = 0
foreach level $levels
  let next = $count + 1
  set count = $&next
  let source_vin = rsource_vin + $ron_vin_at[$count]
  let source_vtest = rsource_vtest + $ron_vtest_at[$count]
  echo "$level $&source_vin $loads_vin[$count] $&source_vtest $loads_vtest[$count]" >> mux_vx.txt
end

* ---- isolation of the deselected input at 10 MHz -------------------------------------------------
* The selected input sits at both ends and the middle of the range, the deselected one at both
* ends, and the smallest attenuation is kept.
foreach mode 0 1
  let select = $mode * $test_level
  alter vtest dc = $&select
  if $mode = 0
    alter vvin acmag = 0
    alter vvtest acmag = 1
  else
    alter vvin acmag = 1
    alter vvtest acmag = 0
  end
  foreach selected 0.68 0.9 1.12
    foreach deselected 0.68 1.12
      if $mode = 0
        alter vvin dc = $selected
        alter vvtest dc = $deselected
      else
        alter vvtest dc = $selected
        alter vvin dc = $deselected
      end
      destroy all
      ac lin 1 $&fiso $&fiso
      if $mode = 0
        let iso = db(v(vtest) / v(vx))
      else
        let iso = db(v(vin) / v(vx))
      end
      let iso = real(iso)
      if $mode = 0
        if iso < $iso_vtest
          set iso_vtest = $&iso
        end
      else
        if iso < $iso_vin
          set iso_vin = $&iso
        end
      end
    end
  end
end

* ---- VX step delay at the load, 50 % from the mux pin --------------------------------------------
alter vvin acmag = 0
alter vvtest acmag = 0
foreach mode 0 1
  let select = $mode * $test_level
  alter vtest dc = $&select
  destroy all
  tran 10p 45n
  if $mode = 0
    meas tran vin_rise_s trig v(vin) val=0.9 rise=1 targ v(vx) val=0.9 rise=1
    meas tran vin_fall_s trig v(vin) val=0.9 fall=1 targ v(vx) val=0.9 fall=1
    let worst = vecmax(vin_rise_s) / 1e-9
    if vin_fall_s > vin_rise_s
      let worst = vin_fall_s / 1e-9
    end
    set delay_vin = $&worst
  else
    meas tran vtest_rise_s trig v(vtest) val=0.9 rise=1 targ v(vx) val=0.9 rise=1
    meas tran vtest_fall_s trig v(vtest) val=0.9 fall=1 targ v(vx) val=0.9 fall=1
    let worst = vecmax(vtest_rise_s) / 1e-9
    if vtest_fall_s > vtest_rise_s
      let worst = vtest_fall_s / 1e-9
    end
    set delay_vtest = $&worst
  end
end

* ---- figures -------------------------------------------------------------------------------------
let delay = $delay_vin
if $delay_vtest > $delay_vin
  let delay = $delay_vtest
end
echo "ron_vin_kohm = $ron_vin"
echo "ron_vtest_kohm = $ron_vtest"
echo "isolation_vin_db = $iso_vin"
echo "isolation_vtest_db = $iso_vtest"
echo "vx_load_min_pf = $vx_load_min"
echo "vx_load_max_pf = $vx_load_max"
echo "delay_vin_ns = $delay_vin"
echo "delay_vtest_ns = $delay_vtest"
echo "delay_ns = $&delay"
let spread = $spread_vin
if $spread_vtest > $spread_vin
  let spread = $spread_vtest
end
echo "delay_spread_vin_ns = $spread_vin"
echo "delay_spread_vtest_ns = $spread_vtest"
echo "delay_spread_ns = $&spread"
.include benches/cpu.inc
.endc
.end
