* ------------------------------------------------------------------------------------------------
* slice_harness.inc            one slice with its neighbours, bias, clock and loads
* ------------------------------------------------------------------------------------------------
* Every probe is two clock cycles. The first decides a full-scale VX at the opposite end of the
* window (history -1 from VREFB, +1 from VREFT) and the second decides VX = tap + delta, so the
* set-reset latch must toggle.

.include analog/unawin_slice.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- tap under test ----------------------------------------------------------------------------
* The deck sets tap_index. The tap resistances are those of the 32-unit ladder of 62.5 Ohm units,
* tap k being (2k - 1) units from VREFB.
.param lsb       = {(vreft - vrefb) / 16}
.param tap       = {vrefb + (tap_index - 0.5) * lsb}
.param rtap      = {62.5 * (2 * tap_index - 1) * (33 - 2 * tap_index) / 32}
.param rtap_lo   = {62.5 * (2 * tap_index - 3) * (35 - 2 * tap_index) / 32}
.param rtap_hi   = {62.5 * (2 * tap_index + 1) * (31 - 2 * tap_index) / 32}

* history -1 starts from VREFB, +1 from VREFT; delta is the probe's VX against the tap
.param history   = -1
.param delta     = 0

* ---- supplies and bias -------------------------------------------------------------------------
Vavdd     avdd        0  {vdd}
Vdvdd     dvdd        0  {dvdd}
Vbsup     bias_supply 0  {vdd}
Ibias     bias_supply ibias {ibias}
Xbias     ibias nbias avdd 0                                unawin_bias
Cwire_nb  nbias 0        30f

* ---- clock through kit inverters ---------------------------------------------------------------
* The 40 fF wire and 25 fF stand for the rail and the clock inputs of the twelve other slices.
Vclk      clk_src 0  pulse(0 {dvdd} 2n 100p 100p 4.9n 10n)
Xclk1     clk_src 0 0 dvdd dvdd clk_b    sky130_fd_sc_hd__inv_2
Xclk2     clk_b   0 0 dvdd dvdd clk      sky130_fd_sc_hd__inv_8
Xclk3     clk     0 0 dvdd dvdd clk_n    sky130_fd_sc_hd__inv_2
Cwire_clk clk     0  40f
Cclk_rest clk     0  25f

* ---- VX and taps through their source resistances ----------------------------------------------
* VX moves 2.5 ns after the first edge, once the full-scale decision is made.
Vvx       vx_src  0  pwl(0 {history > 0 ? vreft : vrefb} 4.5n {history > 0 ? vreft : vrefb}
+                        4.7n {tap + delta})
Rvx       vx_src  vx       1k
Cwire_vx  vx      0        40f
Vtap      tap_src 0        {tap}
Rtap      tap_src tap      {rtap}
Vtap_lo   lo_src  0        {tap - lsb}
Rtap_lo   lo_src  tap_lo   {rtap_lo}
Vtap_hi   hi_src  0        {tap + lsb}
Rtap_hi   hi_src  tap_hi   {rtap_hi}

* ---- slice under test and its neighbours -------------------------------------------------------
Xslice    vx tap    clk nbias q    qb    avdd 0             unawin_slice
Xbelow    vx tap_lo clk nbias q_lo qb_lo avdd 0             unawin_slice
Xabove    vx tap_hi clk nbias q_hi qb_hi avdd 0             unawin_slice

* ---- capture flops on the falling edge ---------------------------------------------------------
Xcap      clk_n q    0 0 dvdd dvdd cap_q    sky130_fd_sc_hd__dfxtp_1
Xcap_lo   clk_n q_lo 0 0 dvdd dvdd cap_q_lo sky130_fd_sc_hd__dfxtp_1
Xcap_hi   clk_n q_hi 0 0 dvdd dvdd cap_q_hi sky130_fd_sc_hd__dfxtp_1
