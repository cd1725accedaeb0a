# ------------------------------------------------------------------------------------------------
# test_bench_ladder.py         known answers for the ladder INL measurement
# ------------------------------------------------------------------------------------------------

import pytest

import ladder_inl

VREFB = 0.7
VREFT = 1.1
LSB = 0.025


def ideal_taps():
    return [VREFB + (k - 0.5) * LSB for k in range(1, 16)]


def write_taps(folder, vrefb, taps, vreft):
    names = ["vreft_src"] + ladder_inl.COLUMNS
    values = [vreft, vrefb] + list(taps) + [vreft]
    text = " ".join(f"{name:>17}" for name in names) + "\n"
    text += " ".join(f"{value:17.10e}" for value in values) + "\n"
    (folder / "ladder_taps.txt").write_text(text)


def figures(capsys, folder):
    assert ladder_inl.main(["ladder_inl.py", str(folder)]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_ideal_ladder_is_linear():
    inl, lsb, errors = ladder_inl.linearity(VREFB, ideal_taps(), VREFT)
    assert lsb == pytest.approx(LSB, abs=1e-12)
    assert max(abs(value) for value in inl) < 1e-9
    assert max(abs(value) for value in errors) < 1e-12


def test_middle_tap_shift_in_lsb_with_its_sign():
    # Half an LSB up at T8, then the same down: a factor of 2 or a sign slip shows.
    for shift in (0.0125, -0.0125):
        taps = ideal_taps()
        taps[7] += shift
        inl, _, errors = ladder_inl.linearity(VREFB, taps, VREFT)
        assert inl[7] == pytest.approx(shift / LSB, abs=1e-9)
        assert errors[7] == pytest.approx(shift, abs=1e-12)
        assert [abs(value) < 1e-9 for k, value in enumerate(inl) if k != 7] == [True] * 14


def test_inl_uses_the_measured_lsb():
    # Gain error alone: taps 2 % steep about T1. INL stays zero, tap errors do not.
    taps = [ideal_taps()[0] + 1.02 * (tap - ideal_taps()[0]) for tap in ideal_taps()]
    inl, lsb, errors = ladder_inl.linearity(VREFB, taps, VREFT)
    assert lsb == pytest.approx(1.02 * LSB)
    assert max(abs(value) for value in inl) < 1e-9
    assert errors[-1] == pytest.approx(0.02 * 14 * LSB)


def test_ideal_taps_follow_the_reference_pins():
    # References dropped by 1 mV at each end through the source resistance.
    vrefb, vreft = VREFB + 0.001, VREFT - 0.001
    taps = [vrefb + (k - 0.5) * (vreft - vrefb) / 16 for k in range(1, 16)]
    _, _, errors = ladder_inl.linearity(vrefb, taps, vreft)
    assert max(abs(value) for value in errors) < 1e-12


def test_largest_picks_magnitude_in_both_orders():
    assert ladder_inl.largest([0.002, -0.003]) == -0.003
    assert ladder_inl.largest([-0.003, 0.002]) == -0.003
    assert ladder_inl.largest([0.004, -0.003]) == 0.004
    assert ladder_inl.largest([-0.003, 0.004]) == 0.004


def test_script_prints_the_worst_tap(tmp_path, capsys):
    taps = ideal_taps()
    taps[2] += 0.002
    taps[11] -= 0.003
    write_taps(tmp_path, VREFB, taps, VREFT)
    printed = figures(capsys, tmp_path)
    assert printed["tap_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert printed["inl_lsb"] == pytest.approx(0.12, abs=1e-4)
    assert printed["inl_mid_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert printed["lsb_mv"] == pytest.approx(25.0, abs=1e-4)

    taps = ideal_taps()
    taps[2] -= 0.003
    taps[11] += 0.002
    write_taps(tmp_path, VREFB, taps, VREFT)
    printed = figures(capsys, tmp_path)
    assert printed["tap_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert printed["inl_lsb"] == pytest.approx(0.12, abs=1e-4)


def test_missing_file_fails(tmp_path):
    assert ladder_inl.main(["ladder_inl.py", str(tmp_path)]) == 1


def test_missing_tap_fails(tmp_path):
    write_taps(tmp_path, VREFB, ideal_taps(), VREFT)
    text = (tmp_path / "ladder_taps.txt").read_text().replace("v(t9)", "v(x9)")
    (tmp_path / "ladder_taps.txt").write_text(text)
    assert ladder_inl.main(["ladder_inl.py", str(tmp_path)]) == 1


def test_garbled_values_fail(tmp_path):
    for bad in ("nan", "1.2.3"):
        write_taps(tmp_path, VREFB, ideal_taps(), VREFT)
        lines = (tmp_path / "ladder_taps.txt").read_text().splitlines()
        values = lines[1].split()
        values[5] = bad
        (tmp_path / "ladder_taps.txt").write_text(lines[0] + "\n" + " ".join(values) + "\n")
        assert ladder_inl.main(["ladder_inl.py", str(tmp_path)]) == 1


def test_truncated_file_fails(tmp_path):
    write_taps(tmp_path, VREFB, ideal_taps(), VREFT)
    line = (tmp_path / "ladder_taps.txt").read_text().splitlines()[0]
    (tmp_path / "ladder_taps.txt").write_text(line + "\n")
    assert ladder_inl.main(["ladder_inl.py", str(tmp_path)]) == 1


def test_reversed_ladder_fails():
    with pytest.raises(ladder_inl.LadderError):
        ladder_inl.linearity(VREFB, ideal_taps()[::-1], VREFT)
