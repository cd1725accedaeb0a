# ------------------------------------------------------------------------------------------------
# test_bench_overrange.py      known answers for the overrange recovery bench
# ------------------------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

import overrange
import thresholds
from overrange import OverrangeError
from thresholds import ThresholdError

CASES = Path(__file__).resolve().parent / "cases" / "overrange"
LSB   = 0.025
TRIPS = [0.7 + (k - 0.5) * LSB for k in range(1, 16)]
ORDERS = [("above", "below"), ("below", "above")]


def known_shifts():
    shifts = {}
    for line in (CASES / "shifts.txt").read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and not line.startswith("#"):
            shifts[(int(words[0]), words[1])] = float(words[2])
    assert len(shifts) == 30
    return shifts


def bracketed(shift):
    """The bisection's answer for a known shift: the upper end of its 0.05 LSB bracket."""
    step = overrange.RANGE_LSB / 2 ** overrange.STEPS
    return min(overrange.RANGE_LSB, max(step, math.ceil(shift / step - 1e-9) * step))


def converter(shifts, runs=None):
    """A converter whose trip points move by the known shifts on the sample after an overrange
    sample, in place of converter_run."""
    def run(levels, folder, header, netlist, step=overrange.TRAN_STEP):
        if runs is not None:
            runs.append(list(levels))
        codes, previous = [], None
        for level in levels:
            code = 0
            for k, trip in enumerate(TRIPS, start=1):
                if previous == overrange.OVERRANGE["above"]:
                    trip -= shifts[(k, "above")] * LSB
                elif previous == overrange.OVERRANGE["below"]:
                    trip += shifts[(k, "below")] * LSB
                code += level > trip
            codes.append(code)
            previous = level
        return codes, 12.5
    return run


@pytest.fixture
def bench(monkeypatch):
    runs = []
    monkeypatch.setattr(overrange, "array_trips", lambda *args, **kwargs: (TRIPS, LSB, 20.0))
    monkeypatch.setattr(overrange, "converter_run", converter(known_shifts(), runs))
    return runs


def signoff_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", "")


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


# ------------------------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_every_approach_follows_one_overrange_sample(order):
    chosen = overrange.cases(order)
    assert len(chosen) == 30
    assert chosen[0][1] == order[0]
    approaches = [(direction, overrange.approach_level(TRIPS[k - 1], direction, 0.1, LSB))
                  for k, direction in chosen]
    levels, indices = overrange.record(approaches)
    assert len(levels) == overrange.LEAD + 60
    assert levels[:overrange.LEAD] == [overrange.LEAD_LEVEL] * overrange.LEAD
    for (k, direction), index in zip(chosen, indices):
        assert levels[index - 1] == overrange.OVERRANGE[direction]
        assert levels[index - 2] not in overrange.OVERRANGE.values()
        assert levels[index] == pytest.approx(TRIPS[k - 1] + (-1 if direction == "above" else 1)
                                              * 0.1 * LSB)


def test_far_side_lies_away_from_the_overrange_sample():
    trip = TRIPS[7]
    assert overrange.approach_level(trip, "above", 0.1, LSB) == pytest.approx(trip - 0.0025)
    assert overrange.approach_level(trip, "below", 0.1, LSB) == pytest.approx(trip + 0.0025)
    assert overrange.approach_level(trip, "above", 0.1, LSB, far=False) == pytest.approx(trip + 0.0025)
    assert overrange.expected_code(8, trip - 0.0025, trip) == 7
    assert overrange.expected_code(8, trip + 0.0025, trip) == 8


def test_cases_need_both_directions():
    with pytest.raises(OverrangeError):
        overrange.cases(("above", "above"))


# ------------------------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------------------------

def test_first_probe_is_the_bar_and_the_last_bracket_is_a_fortieth():
    brackets = overrange.start(3)
    assert overrange.probes(brackets) == pytest.approx([0.1] * 3)
    brackets = overrange.narrow(brackets, [True, False, True])
    assert overrange.probes(brackets) == pytest.approx([0.05, 0.15, 0.05])
    brackets = overrange.narrow(brackets, [False, False, True])
    brackets = overrange.narrow(brackets, [True, False, True])
    expected = [[0.05, 0.075], [0.175, 0.2], [0.0, 0.025]]
    for bracket, answer in zip(brackets, expected):
        assert bracket == pytest.approx(answer)
    assert [edge for _, edge in overrange.shifts(brackets)] == [False, True, False]


def test_verdicts_of_another_count_fail():
    with pytest.raises(OverrangeError, match="verdicts"):
        overrange.narrow(overrange.start(3), [True, False])


@pytest.mark.parametrize("order", ORDERS)
def test_known_shifts_recovered_in_either_order(tmp_path, bench, order):
    chosen, brackets, history, trips, lsb, cpu = overrange.measure_shift(tmp_path, "h", "n", order)
    assert len(bench) == overrange.STEPS
    assert all(len(levels) == overrange.LEAD + 60 for levels in bench)
    found = dict(zip(chosen, overrange.shifts(brackets)))
    for case, shift in known_shifts().items():
        value, edge = found[case]
        assert value == pytest.approx(bracketed(shift)), case
        assert edge == (shift > overrange.RANGE_LSB - overrange.RANGE_LSB / 2 ** overrange.STEPS)
    for entry in history:
        assert entry[0][0] == pytest.approx(overrange.SHIFT_BAR)
    assert cpu == {"array": 20.0, **{f"step{n}": 12.5 for n in range(1, overrange.STEPS + 1)}}


def test_command_prints_the_largest_shift_and_each_direction(tmp_path, monkeypatch, capsys,
                                                               bench):
    signoff_environment(tmp_path, monkeypatch)
    assert overrange.main(["overrange.py", "shift"]) == 0
    figures = printed(capsys)
    assert float(figures["shift_lsb"]) == pytest.approx(0.2)
    assert figures["worst_slice"] == "4"
    assert figures["worst_from_above"] == "0"
    assert float(figures["shift_above_lsb"]) == pytest.approx(0.2)
    assert figures["worst_slice_above"] == "5"
    assert float(figures["shift_below_lsb"]) == pytest.approx(0.2)
    assert figures["worst_slice_below"] == "4"
    assert figures["cases_over_bar"] == "7"
    assert figures["cases_at_edge"] == "3"
    assert float(figures["resolution_lsb"]) == pytest.approx(0.05)
    assert float(figures["lsb_mv"]) == pytest.approx(25.0)
    table = (tmp_path / "overrange.txt").read_text().strip().split("\n")
    assert len(table) == 31
    assert table[1].split()[:2] == ["1", "above"]
    assert any(line.split()[:2] == ["9", "below"] and line.endswith(">=0.2000") for line in table)


def test_small_shifts_pass_at_the_bar(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)
    shifts = {case: 0.09 for case in known_shifts()}
    shifts[(3, "below")] = -0.3
    monkeypatch.setattr(overrange, "array_trips", lambda *args, **kwargs: (TRIPS, LSB, 20.0))
    monkeypatch.setattr(overrange, "converter_run", converter(shifts))
    assert overrange.main(["overrange.py", "shift"]) == 0
    figures = printed(capsys)
    assert float(figures["shift_lsb"]) == pytest.approx(0.1)
    assert figures["cases_over_bar"] == "0"


# ------------------------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ORDERS)
def test_count_of_the_known_shifts(tmp_path, monkeypatch, capsys, bench, order):
    placed, right, codes, lsb, cpu = overrange.measure_count(tmp_path, "h", "n", order)
    assert len(bench) == 1 and len(bench[0]) == overrange.LEAD + 120
    wrong = [(side, k, direction) for (side, k, direction, _), verdict in zip(placed, right)
             if not verdict]
    far = {case for case, shift in known_shifts().items() if shift > overrange.COUNT_LSB}
    near = {case for case, shift in known_shifts().items() if shift < -overrange.COUNT_LSB}
    assert sorted(wrong) == sorted([("far", *case) for case in far] +
                                   [("near", *case) for case in near])


def test_count_command_prints_wrong_codes(tmp_path, monkeypatch, capsys, bench):
    signoff_environment(tmp_path, monkeypatch)
    assert overrange.main(["overrange.py", "count"]) == 0
    figures = printed(capsys)
    assert figures["wrong_codes"] == "8"
    assert figures["wrong_far"] == "7"
    assert figures["wrong_near"] == "1"
    assert figures["approaches"] == "60"
    assert len((tmp_path / "overrange_count.txt").read_text().strip().split("\n")) == 61


# ------------------------------------------------------------------------------------------------
# Converter records
# ------------------------------------------------------------------------------------------------

TWO_CASES = [(4, "above", TRIPS[3] - 0.1 * LSB), (4, "below", TRIPS[3] + 0.1 * LSB)]


def recorded(source, log="cpu_s = 31.25\n"):
    """converter_deck in place of ngspice: the case file as the run's record, and its log."""
    def run(deck, folder, header, netlist):
        if source is not None:
            shutil.copy(Path(CASES, source), Path(folder) / "converter_codes.txt")
        (Path(folder) / "converter.log").write_text(log)
    return run


def run_two_cases(tmp_path, monkeypatch, source, log="cpu_s = 31.25\n"):
    monkeypatch.setattr(thresholds, "converter_deck", recorded(source, log))
    return overrange.run_plan(TWO_CASES, TRIPS, tmp_path / "run", "h", "n")


def test_record_read_into_verdicts(tmp_path, monkeypatch):
    right, codes, cpu = run_two_cases(tmp_path, monkeypatch, "record_two_cases.txt")
    assert codes == [3, 3]
    assert right == [True, False]
    assert cpu == 31.25
    assert (tmp_path / "run" / "record.inc").read_text().endswith(".param tran_step = 1.0000e-09\n")


@pytest.mark.parametrize("source", ["garbled_record.txt", None])
def test_garbled_or_missing_record_fails(tmp_path, monkeypatch, source):
    with pytest.raises(ThresholdError):
        run_two_cases(tmp_path, monkeypatch, source)


def test_short_record_fails(tmp_path, monkeypatch):
    lines = (CASES / "record_two_cases.txt").read_text().split("\n")
    (tmp_path / "short.txt").write_text("\n".join(lines[:30]) + "\n")
    with pytest.raises(ThresholdError, match="clock edges|ends before"):
        run_two_cases(tmp_path, monkeypatch, tmp_path / "short.txt")


def test_run_without_cpu_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(overrange.model_parameters.ModelError):
        run_two_cases(tmp_path, monkeypatch, "record_two_cases.txt", log="no figure\n")


def test_overrange_sample_off_its_code_fails():
    codes = [0, 15, 3, 1, 3]
    with pytest.raises(OverrangeError, match="reads 1"):
        overrange.verdicts(codes, TWO_CASES, TRIPS, [2, 4])


def test_record_of_another_length_fails():
    with pytest.raises(OverrangeError, match="codes for 2 cases"):
        overrange.verdicts([0, 15, 3, 0], TWO_CASES, TRIPS, [2, 4])


# ------------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("mode, figure", [("shift", "shift_lsb"), ("count", "wrong_codes")])
@pytest.mark.parametrize("problem", [
    ThresholdError("converter_codes.txt: the run ends before the code of sample 40"),
    OverrangeError("the overrange sample at 1.2 V ahead of slice 3 from above reads 14"),
    overrange.model_parameters.ModelError("converter.sp: ngspice exited with 1"),
    OSError("no such file"),
])
def test_command_fails_without_a_figure(tmp_path, monkeypatch, capsys, bench, mode, figure,
                                        problem):
    signoff_environment(tmp_path, monkeypatch)

    def failing(*args, **kwargs):
        raise problem

    monkeypatch.setattr(overrange, "converter_run", failing)
    with pytest.raises(SystemExit) as stop:
        overrange.main(["overrange.py", mode])
    assert stop.value.code not in (0, None)
    assert figure not in capsys.readouterr().out


def test_command_needs_a_mode(tmp_path, monkeypatch):
    signoff_environment(tmp_path, monkeypatch)
    with pytest.raises(SystemExit) as stop:
        overrange.main(["overrange.py"])
    assert "usage" in str(stop.value.code)


def test_command_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        overrange.main(["overrange.py", "shift"])
    assert "SIGNOFF_DIR" in str(stop.value.code)
