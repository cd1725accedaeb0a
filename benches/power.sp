UNAWIN power: AVDD current of the whole converter at 100 MS/s
* ------------------------------------------------------------------------------------------------
* power.sp                     analog supply power at 100 MS/s
* ------------------------------------------------------------------------------------------------
* A full-scale sine keeps every comparator toggling. The AVDD current is averaged over twenty
* whole clock cycles after 60 ns of settling. The ladder and bias currents come from their own
* sources and are excluded.

.param tstop = 262n

.include benches/adc_harness.inc

Vvin   vin_src   0 sin(0.9 0.2 9.3meg)
Vvtest vtest_src 0 0.9
Vtest  test_src  0 0
Vrst   rst_src   0 0

* The print step sets the largest time step, so 200 ps lets the solver stride through the
* quiet part of each cycle. The supply charge is still integrated on every accepted step.
.tran 200p {tstop}

.control
save i(vavdd) v(avdd)
run
meas tran iavdd avg i(vavdd) from=62n to=262n
meas tran vsupply avg v(avdd) from=62n to=262n
let avdd_mw = -iavdd * vsupply * 1e3
echo "avdd_mw = $&avdd_mw"
.include benches/cpu.inc
.endc
.end
