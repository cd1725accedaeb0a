UNAWIN power: AVDD current of the whole converter at 100 MS/s
* ------------------------------------------------------------------------------------------------
* power.sp                     analog supply power at 100 MS/s
* ------------------------------------------------------------------------------------------------
* A full-scale sine keeps every comparator toggling. The AVDD current is averaged over twenty
* whole clock cycles after 60 ns of settling. The ladder and bias currents come from their own
* sources and are excluded.

.param tstart = 62n
.param tstop  = {tstart + 200n}

.include benches/adc_harness.inc

Vvin   vin_src   0 sin(0.9 0.2 9.3meg)
Vvtest vtest_src 0 0.9
Vtest  test_src  0 0
Vrst   rst_src   0 0

.tran 20p {tstop}
.save i(Vavdd) v(clk)
.meas tran iavdd avg i(Vavdd) from={tstart} to={tstop}
.meas tran avdd_mw param='-iavdd * vdd * 1000'

.control
run
echo "avdd_mw = $&avdd_mw"
.endc
.end
