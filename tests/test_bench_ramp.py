# ------------------------------------------------------------------------------------------------
# test_bench_ramp.py           known answers for the ramp measurement
# ------------------------------------------------------------------------------------------------

import numpy as np
import pytest

import ramp_codes

PERIOD = 10e-9
STEP = 0.1e-9
LSB = 0.025


def quantize(volts):
    return int(np.clip(np.floor((volts - 0.7) / LSB + 0.5), 0, 15))


def synthetic(per_code=5, quantizer=quantize, garbage=True):
    """Waves as ramp.sp writes them: a VIN ramp with TEST low, then a VTEST ramp with TEST high.

    The code of edge n is valid from 0.1 ns to 4 ns after edge n+2. Elsewhere it reads as its
    mirror (15 - code), so a reader on the wrong edge or with the wrong latency sees reversals.
    """
    count = 16 * per_code + 4
    edges = 5e-9 + PERIOD * np.arange(2 * count + 6)
    sample_in = {}
    codes = []
    for n, edge in enumerate(edges):
        test = n >= count + 3
        k = n - (count + 3) if test else n
        level = 0.69 + 0.42 * min(max(k, 0), count - 1) / (count - 1)
        other = 1.1 - 0.4 * min(max(k, 0), count - 1) / (count - 1)
        sample_in[n] = (test, level if not test else other, other if not test else level)
        codes.append(quantizer(level))
    time = np.arange(0, edges[-1] + PERIOD, STEP)
    clk = np.where(((time - edges[0]) % PERIOD < PERIOD / 2) & (time >= edges[0]), 1.8, 0.0)
    code = np.zeros_like(time)
    test = np.zeros_like(time)
    vin = np.zeros_like(time)
    vtest = np.zeros_like(time)
    index = np.floor((time - edges[0]) / PERIOD + 1e-6).astype(int)
    for n, edge in enumerate(edges):
        window = index == n
        flag, vin_level, vtest_level = sample_in[n]
        test[window] = 1.8 if flag else 0.0
        vin[window] = vin_level
        vtest[window] = vtest_level
        if n >= 2:
            valid = codes[n - 2]
            early = window & (time - edge >= 0.1e-9 - 1e-15) & (time - edge < 4e-9)
            late = window & (time - edge >= 4e-9)
            code[early] = valid
            code[late] = 15 - valid if garbage else valid
    test[time < edges[0]] = 0.0
    vin[time < edges[0]] = 0.69
    vtest[time < edges[0]] = 1.1
    return time, {"clk": clk, "code": code, "test": test, "vin": vin, "vtest": vtest}


def total(found):
    return sum(sum(ramp_codes.errors(codes)) for codes in found.values())


def test_ideal_ramps_have_no_errors():
    found = ramp_codes.ramp_codes(*synthetic())
    assert set(found) == {"vin", "vtest"}
    assert found["vin"][0] == 0 and found["vin"][-1] == 15
    assert found["vtest"][0] == 0 and found["vtest"][-1] == 15
    assert total(found) == 0


def test_one_sample_a_code_still_shows_every_code():
    # Reading every second edge would miss codes here.
    found = ramp_codes.ramp_codes(*synthetic(per_code=1))
    assert total(found) == 0


def test_missing_code_counts_once_in_each_ramp():
    def skip_seven(volts):
        code = quantize(volts)
        return 8 if code == 7 else code

    found = ramp_codes.ramp_codes(*synthetic(quantizer=skip_seven))
    assert ramp_codes.errors(found["vin"]) == (1, 0)
    assert ramp_codes.errors(found["vtest"]) == (1, 0)
    assert total(found) == 2


def test_reversal_counts_once():
    def dip(volts):
        code = quantize(volts)
        return 5 if code == 6 and abs(volts - 0.855) < 0.002 else code

    found = ramp_codes.ramp_codes(*synthetic(quantizer=dip))
    missing, reversals = ramp_codes.errors(found["vin"])
    assert (missing, reversals) == (0, 1)


def test_errors_in_both_orders():
    assert ramp_codes.errors([0, 1, 2, 1, 2] + list(range(3, 16))) == (0, 1)
    assert ramp_codes.errors(list(range(15, -1, -1))) == (0, 15)
    assert ramp_codes.errors(list(range(16))) == (0, 0)


def test_script_reads_a_written_run(tmp_path):
    time, waves = synthetic()
    columns = []
    for name in ("clk", "code", "test", "vin", "vtest"):
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "ramp_waves.txt", np.column_stack(columns))
    assert ramp_codes.main(["ramp_codes.py", str(tmp_path)]) == 0


def test_missing_file_fails(tmp_path):
    assert ramp_codes.main(["ramp_codes.py", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "ramp_waves.txt").write_text("time clk\n0 nan x\n")
    assert ramp_codes.main(["ramp_codes.py", str(tmp_path)]) == 1


def test_run_without_a_vtest_ramp_fails():
    time, waves = synthetic()
    waves["test"] = np.zeros_like(time)
    with pytest.raises(ramp_codes.RampError):
        ramp_codes.ramp_codes(time, waves)
