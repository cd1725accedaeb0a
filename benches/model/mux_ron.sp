UNAWIN mux on-resistance against VX, both modes
* ------------------------------------------------------------------------------------------------
* mux_ron.sp                   mux on-resistance against VX
* ------------------------------------------------------------------------------------------------
* The mux alone, with a 10 uA probe drawn from VX, so Ron = (V(pin) - V(VX)) / 10 uA over a DC
* sweep of the selected input. The VX load is measured in the whole converter (vx_load.sp).

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supplies and select -----------------------------------------------------------------------
Vavdd     avdd      0  {vdd}
Vdvdd     dvdd      0  {dvdd}
Vtest     test_src  0  0
Xtest1    test_src  0  0  dvdd dvdd test_b  sky130_fd_sc_hd__inv_2
Xtest2    test_b    0  0  dvdd dvdd test    sky130_fd_sc_hd__inv_2

* ---- inputs, mux and probe ---------------------------------------------------------------------
Vvin      vin       0  0.9
Vvtest    vtest     0  0.9
Xmux      vin vtest test vx avdd 0  unawin_mux
Iprobe    vx        0  10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(dvdd)
set test_level = $&level

foreach mode 0 1
  let select = $mode * $test_level
  alter vtest dc = $&select
  destroy all
  if $mode = 0
    dc vvin 0.56 1.24 0.01
    let ron = (v(vin) - v(vx)) / 10e-6
    wrdata mux_ron_vin.txt v(vx) ron
  else
    dc vvtest 0.56 1.24 0.01
    let ron = (v(vtest) - v(vx)) / 10e-6
    wrdata mux_ron_vtest.txt v(vx) ron
  end
end
.endc
.end
