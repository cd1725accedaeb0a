# ------------------------------------------------------------------------------------------------
# test_bench_array.py          known answers for the array threshold figures
# ------------------------------------------------------------------------------------------------

import pytest

import array_linearity

VREFB = 0.7
VREFT = 1.1
LSB = 0.025


def ideal_thresholds():
    return [VREFB + (k - 0.5) * LSB for k in range(1, 16)]


def log_text(vrefb, thresholds, vreft, faults=0, order=None):
    lines = [f"vrefb_pin = {vrefb:.9e}", f"vreft_pin = {vreft:.9e}"]
    lines += [f"threshold_{k} = {level:.9e}" for k, level in enumerate(thresholds, start=1)]
    lines.append(f"search_faults = {faults}")
    if order == "reversed":
        lines.reverse()
    return "ngspice banner\n" + "\n".join(lines) + "\n"


def figures(capsys, tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    assert array_linearity.main(["array_linearity.py", str(tmp_path)]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_ideal_array_has_no_error(capsys, tmp_path):
    printed = figures(capsys, tmp_path, log_text(VREFB, ideal_thresholds(), VREFT))
    assert printed["threshold_error_lsb"] < 1e-6
    assert printed["dnl_lsb"] < 1e-6


@pytest.mark.parametrize("order", [None, "reversed"])
def test_offset_of_one_slice_in_lsb(capsys, tmp_path, order):
    # T5 high by 0.2 LSB: its error is 0.2, and codes 4 and 5 gain and lose 0.2 LSB of width.
    thresholds = ideal_thresholds()
    thresholds[4] += 0.2 * LSB
    printed = figures(capsys, tmp_path, log_text(VREFB, thresholds, VREFT, order=order))
    assert printed["threshold_error_lsb"] == pytest.approx(0.2, abs=1e-4)
    assert printed["threshold_error_slice"] == 5
    assert printed["dnl_lsb"] == pytest.approx(0.2, abs=0.02)
    assert printed["dnl_code"] in (4, 5)


def test_error_follows_the_ladder_pins(capsys, tmp_path):
    # The pins sag 5 mV together and the thresholds move with them: no error.
    thresholds = [level - 0.005 for level in ideal_thresholds()]
    printed = figures(capsys, tmp_path, log_text(VREFB - 0.005, thresholds, VREFT - 0.005))
    assert printed["threshold_error_lsb"] < 1e-6


def test_wrong_end_unit_is_a_gain_error_not_a_dnl(capsys, tmp_path):
    # Every threshold moved half an LSB down, as with a missing half unit at the bottom.
    thresholds = [level - 0.5 * LSB for level in ideal_thresholds()]
    printed = figures(capsys, tmp_path, log_text(VREFB, thresholds, VREFT))
    assert printed["threshold_error_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert printed["dnl_lsb"] < 1e-6


@pytest.mark.parametrize("damage", ["missing", "garbled", "twice", "faults", "inverted"])
def test_a_bad_log_is_an_error(capsys, tmp_path, damage):
    text = log_text(VREFB, ideal_thresholds(), VREFT)
    if damage == "missing":
        text = text.replace("threshold_9 =", "threshold_nine =")
    elif damage == "garbled":
        text = text.replace("threshold_3 = ", "threshold_3 = nan")
    elif damage == "twice":
        text += "threshold_4 = 0.8\n"
    elif damage == "faults":
        text = text.replace("search_faults = 0", "search_faults = 2")
    else:
        text = log_text(VREFT, ideal_thresholds(), VREFB)
    (tmp_path / "run.log").write_text(text)
    assert array_linearity.main(["array_linearity.py", str(tmp_path)]) == 1
    assert "array_linearity:" in capsys.readouterr().err


def test_no_log_is_an_error(capsys, tmp_path):
    assert array_linearity.main(["array_linearity.py", str(tmp_path)]) == 1
