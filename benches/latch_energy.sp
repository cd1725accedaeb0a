UNAWIN latch energy: supply charge of one latch a cycle at 100 MS/s
* ------------------------------------------------------------------------------------------------
* latch_energy.sp              latch energy per conversion
* ------------------------------------------------------------------------------------------------
* The preamplifier drives its latch as in the slice, but the latch has a supply of its own. VX
* steps one LSB either side of the tap every cycle, so the set-reset latch and its output buffers
* toggle on every decision. The charge is averaged over ten cycles after two of settling.

.include analog/unawin_preamp.spice
.include analog/unawin_latch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param lsb = {(vreft - vrefb) / 16}
.param tap = {vrefb + 7.5 * lsb}

* ---- supplies and bias -------------------------------------------------------------------------
Vavdd     avdd        0  {vdd}
Vlatch    avdd_latch  0  {vdd}
Vdvdd     dvdd        0  {dvdd}
Vbsup     bias_supply 0  {vdd}
Ibias     bias_supply ibias {ibias}
Xbias     ibias nbias avdd 0                                unawin_bias

* ---- clock through kit inverters ---------------------------------------------------------------
Vclk      clk_src 0  pulse(0 {dvdd} 2n 100p 100p 4.9n 10n)
Xclk1     clk_src 0 0 dvdd dvdd clk_b    sky130_fd_sc_hd__inv_2
Xclk2     clk_b   0 0 dvdd dvdd clk      sky130_fd_sc_hd__inv_8
Xclk3     clk     0 0 dvdd dvdd clk_n    sky130_fd_sc_hd__inv_2

* ---- VX one LSB above and below the tap, changing while the latch resets -----------------------
Vvx       vx_src  0  pulse({tap - lsb} {tap + lsb} 8n 100p 100p 9.9n 20n)
Rvx       vx_src  vx       1k
Vtap      tap     0        {tap}

* ---- preamplifier, latch and the slice's wire loads, as in unawin_slice -------------------------
Xpreamp   vx tap outp outn nbias avdd 0                     unawin_preamp
Xlatch    outp outn clk q qb avdd_latch 0                   unawin_latch
Cwire_outp outp 0 1.8f
Cwire_outn outn 0 1.7f
Cwire_q    q    0 1.6f
Cwire_qb   qb   0 1.8f
Xcap      clk_n q 0 0 dvdd dvdd cap_q sky130_fd_sc_hd__dfxtp_1


.tran 50p 122n

.control
set num_threads=1
save i(vlatch) v(avdd_latch) v(q)
run
meas tran ilatch avg i(vlatch) from=22n to=122n
meas tran vlatch avg v(avdd_latch) from=22n to=122n

* Q must toggle on every decision, or the energy is that of a stuck latch
let half = vlatch / 2
meas tran q_rise5 when v(q)=$&half rise=5 td=22n
meas tran q_fall5 when v(q)=$&half fall=5 td=22n
let toggle_span_ns = abs(q_rise5 - q_fall5) * 1e9
let latch_energy_pj = -ilatch * vlatch * 10n * 1e12
echo "latch_energy_pj = $&latch_energy_pj"
echo "toggle_span_ns = $&toggle_span_ns"
.include benches/cpu.inc
.endc
.end
