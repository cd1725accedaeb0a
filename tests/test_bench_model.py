# ------------------------------------------------------------------------------------------------
# test_bench_model.py          model bench figures and command
# ------------------------------------------------------------------------------------------------

import numpy as np
import pytest

import model_bench
from model_bench import codes_from_output, frame_from_output, histogram_figures
from model_parameters import ModelError
from unawin import MeasurementError, encode_stream, expected_counts

SAMPLES = 1 << 17
LSB     = 0.025
IDEAL   = 0.7125 + LSB * np.arange(15)


def counts_of(thresholds):
    return expected_counts(thresholds, centre=0.8875, amplitude=0.2, samples=SAMPLES)


# ------------------------------------------------------------------------------------------------
# Histogram figures
# ------------------------------------------------------------------------------------------------

def test_ideal_converter_has_no_dnl():
    dnl_max, _, dnl_error, _ = histogram_figures(counts_of(IDEAL), list(IDEAL))
    assert dnl_max < 0.01
    assert dnl_error < 0.01


def test_moved_threshold_is_measured_and_agrees():
    # T5 up 0.3 LSB: code 4 gains 0.3 LSB and code 5 loses it, in both the histogram and the
    # thresholds, so the error stays near zero.
    thresholds = IDEAL.copy()
    thresholds[4] += 0.3 * LSB
    dnl_max, code, dnl_error, _ = histogram_figures(counts_of(thresholds), list(thresholds))
    assert dnl_max == pytest.approx(0.3, abs=0.02)
    assert code in (4, 5)
    assert dnl_error < 0.02


def test_histogram_against_other_thresholds_shows_the_difference():
    # Thresholds of T5 +0.3 LSB against a histogram of T5 -0.3 LSB: the error is 0.6 LSB, where a
    # sum in place of the difference would read near zero.
    up, down = IDEAL.copy(), IDEAL.copy()
    up[4] += 0.3 * LSB
    down[4] -= 0.3 * LSB
    _, _, dnl_error, code = histogram_figures(counts_of(down), list(up))
    assert dnl_error == pytest.approx(0.6, abs=0.03)
    assert code in (4, 5)


def test_short_histogram_fails():
    counts = counts_of(IDEAL)
    counts[7] -= 1
    with pytest.raises(MeasurementError):
        histogram_figures(counts, list(IDEAL))


def test_fourteen_thresholds_fail():
    with pytest.raises(ModelError):
        histogram_figures(counts_of(IDEAL), list(IDEAL[:14]))


# ------------------------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------------------------

def test_frame_read_from_output():
    stream = encode_stream(counts_of(IDEAL))
    assert frame_from_output(f"VCD info\nsdo = {stream}\ndone\n") == stream


@pytest.mark.parametrize("text", ["done\n", "sdo = 0101\nsdo = 0101\n"])
def test_missing_or_repeated_frame_fails(text):
    with pytest.raises(ModelError, match="serial frame"):
        frame_from_output(text)


def test_codes_read_from_output():
    assert codes_from_output("codes = 0f8a\n", 4).tolist() == [0, 15, 8, 10]


@pytest.mark.parametrize("text", ["codes = 0f8\n", "codes = 0f8x\n", "codes = 0F8A\n", "none\n"])
def test_short_garbled_or_missing_codes_fail(text):
    with pytest.raises(ModelError):
        codes_from_output(text, 4)


# ------------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------------

def test_command_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        model_bench.main()
    assert "SIGNOFF_DIR" in str(stop.value.code)


def test_failed_simulation_prints_no_figure(tmp_path, monkeypatch, capsys):
    def failing(*args, **kwargs):
        raise ModelError("array.sp: ngspice exited with 1")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(model_bench, "measure", failing)
    with pytest.raises(SystemExit) as stop:
        model_bench.main()
    assert stop.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out
