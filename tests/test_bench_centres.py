# ------------------------------------------------------------------------------------------------
# test_bench_centres.py        known answers for the code-centre measurement
# ------------------------------------------------------------------------------------------------

import numpy as np
import pytest

import centre_codes
from ramp_codes import RampError

PERIOD = 10e-9
STEP   = 0.1e-9
FIRST  = 42e-9


def waves(codes, levels=None, before=4):
    """Waves as centres.sp writes them: level j applied at the falling edge ahead of the edge at
    FIRST + j PERIOD, its code valid from 0.1 ns after edge j + 2. Earlier edges hold the first level and read code 9, as a
    logic still leaving reset might."""
    levels = list(centre_codes.CENTRES if levels is None else levels)
    edges = FIRST - before * PERIOD + PERIOD * np.arange(before + len(levels) + 4)
    time = np.arange(0, edges[-1] + PERIOD, STEP)
    clk = np.where(((time - edges[0]) % PERIOD < PERIOD / 2) & (time >= edges[0]), 1.8, 0.0)
    index = np.floor((time - edges[0]) / PERIOD + 1e-6).astype(int) - before
    applied = np.floor((time - edges[0]) / PERIOD + 0.5).astype(int) - before
    vin = np.array([levels[min(max(n, 0), len(levels) - 1)] for n in applied])
    code = np.full_like(time, 9.0)
    for n, valid in enumerate(codes):
        code[(index >= n + 2) & ((time - edges[before + n + 2]) >= 0.1e-9 - 1e-15)] = valid
    return time, {"clk": clk, "code": code, "test": np.zeros_like(time), "vin": vin,
                  "vtest": np.full_like(time, 0.9)}


def errors(codes, levels=None):
    found = centre_codes.centre_codes(centre_codes.samples(*waves(codes, levels)))
    return found, sum(1 for centre, code in zip(centre_codes.CENTRES, found)
                      if code != centre_codes.ideal_code(centre))


def test_centres_lie_half_an_lsb_inside_each_code():
    assert [centre_codes.ideal_code(level) for level in centre_codes.CENTRES] == list(range(16))
    assert centre_codes.CENTRES[8] == pytest.approx(0.900)
    assert centre_codes.CENTRES[0] == pytest.approx(0.70625)
    assert centre_codes.CENTRES[15] == pytest.approx(1.08125)


def test_ideal_codes_have_no_errors():
    found, wrong = errors(list(range(16)))
    assert found == list(range(16))
    assert wrong == 0


def test_two_codes_swapped_count_twice():
    codes = list(range(16))
    codes[7], codes[8] = codes[8], codes[7]
    assert errors(codes)[1] == 2


def test_codes_read_one_edge_late_are_all_wrong():
    late = [0] + list(range(15))
    assert errors(late)[1] == 15


def test_a_missing_centre_fails():
    levels = list(centre_codes.CENTRES)
    levels[5] += 2e-3
    with pytest.raises(RampError, match="centre"):
        errors(list(range(16)), levels)


def test_command_prints_the_count(tmp_path, capsys):
    time, signals = waves(list(range(16)))
    table = np.column_stack([column for name in ("clk", "code", "test", "vin", "vtest")
                             for column in (time, signals[name])])
    np.savetxt(tmp_path / "centres_waves.txt", table)
    assert centre_codes.main(["centre_codes.py", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "code_errors = 0"


def test_command_without_waves_fails(tmp_path):
    assert centre_codes.main(["centre_codes.py", str(tmp_path)]) == 1
