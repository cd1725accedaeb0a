UNAWIN noise: input-referred noise estimate of one slice
* ------------------------------------------------------------------------------------------------
* noise.sp                     slice noise estimate from .noise
* ------------------------------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in transient, so the slice
* noise is an estimate from two small-signal runs. The preamplifier is loaded by its latch in
* reset (CLK low) and its integrated output noise is referred to VX by its gain. The latch's
* input pair, written in by the bench from unawin_latch (XMlatchpair), is taken alone at its
* bias after the clock edge, and the bench turns its white noise into the noise of an
* integration.

.include analog/unawin_slice.spice

* KLU breaks .noise.
.option sparse

* ---- supplies, bias and the middle tap ---------------------------------------------------------
.param tap = {vrefb + 7.5 * (vreft - vrefb) / 16}
Vavdd     avdd        0  {vdd}
Vbsup     bias_supply 0  {vdd}
Ibias     bias_supply ibias {ibias}
Xbias     ibias nbias avdd 0  unawin_bias
Cwire_nb  nbias 0  30f
Vclk      clk         0  0

* ---- slice at the tap --------------------------------------------------------------------------
* No source resistance: the mux and ladder noise reaches every slice alike.
Vvx       vx          0  dc {tap} ac 1
Vtap      tap         0  {tap}
Xslice    vx tap clk nbias q qb avdd 0  unawin_slice

* ---- latch input pair alone --------------------------------------------------------------------
* Gate at the preamplifier's output common mode (set from the operating point), drain at half
* the supply through a noiseless load, source at AVSS where the triode tail holds it.
Vpair     pair_g      0  dc 1 ac 1
Vpair_sup pair_sup    0  {vdd / 2}
Rpair     pair_sup    pair_d  100  noisy=0

.control
set num_threads=1

* ---- operating point ---------------------------------------------------------------------------
op
let vcm = (v(xslice.outp) + v(xslice.outn)) / 2
set vcm = $&vcm
alter vpair dc = $vcm
echo "preamp_vcm_v = $vcm"

* ---- preamplifier, 1 kHz to 100 GHz ------------------------------------------------------------
noise v(xslice.outp, xslice.outn) vvx dec 20 1e3 1e11 1
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
echo "preamp_gain = $&gain"
setplot noise2
echo "preamp_output_noise_v = $&onoise_total"
print all

* ---- latch pair, white noise at 100 MHz --------------------------------------------------------
noise v(pair_d) vpair lin 1 1e8 1e8
setplot noise3
let density = mean(inoise_spectrum)
echo "pair_noise_density_v = $&density"
.endc
.end
