# ------------------------------------------------------------------------------------------------
# test_bench_model.py          model bench figures and command
# ------------------------------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

import model_bench
import model_parameters
from model_bench import codes_from_output, frame_from_output, histogram_figures
from model_parameters import ModelError
from unawin import MeasurementError, encode_stream, expected_counts

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus not installed")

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


def signoff_run(monkeypatch, folder, seed="", draw_dynamics=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    if draw_dynamics is None:
        monkeypatch.delenv(model_bench.DRAW_DYNAMICS, raising=False)
    else:
        monkeypatch.setenv(model_bench.DRAW_DYNAMICS, draw_dynamics)


def refused(*args, **kwargs):
    raise AssertionError("this run must not be made")


def measured(params):
    return lambda *args, **kwargs: params


@pytest.mark.parametrize("seed", ["", "3"])
def test_failed_simulation_prints_no_figure(tmp_path, monkeypatch, capsys, seed):
    def failing(*args, **kwargs):
        raise ModelError("array.sp: ngspice exited with 1")

    signoff_run(monkeypatch, tmp_path, seed)
    monkeypatch.setattr(model_bench, "measure", failing)
    monkeypatch.setattr(model_bench, "measure_without_dynamics", failing)
    with pytest.raises(SystemExit) as stop:
        model_bench.main()
    assert stop.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out


# ------------------------------------------------------------------------------------------------
# Nominal draw, mismatch draws and draws with their own dynamics
# ------------------------------------------------------------------------------------------------

def draw_params():
    """What a draw measures without dynamics: ideal thresholds, decision law and noise."""
    params = {f"threshold_{k}": level for k, level in enumerate(IDEAL, start=1)}
    params.update(vrefb_pin=0.7, vreft_pin=1.1, t0_ns=1.0, tau_ns=0.08, v1_mv=8.0,
                  noise_mv=0.0, noise_preamp_mv=0.0, noise_ladder_mv=0.0, noise_latch_mv=0.0,
                  noise_vx_mv=0.0, cvx_t8_ff=1500.0, setup_ns=0.35, dynamics=0)
    return params


def nominal_params():
    params = dict(decision_params(), noise_preamp_mv=0.0, noise_ladder_mv=0.0,
                  noise_latch_mv=0.0, noise_vx_mv=0.0, aperture_rise_ns=0.2,
                  aperture_fall_ns=0.2, aperture_steep_error_ps=1.0)
    params.update({f"threshold_{k}": level for k, level in enumerate(IDEAL, start=1)})
    return params


def fake_model(calls, moved_lsb=0.0):
    """Icarus's stand-in. Test mode gives the histogram of the ideal thresholds, with T5 moved by
    moved_lsb when the parameters have dynamics; normal mode gives an ideal quantizer's codes."""
    def run(testbench, folder, params_path, seed, plusargs):
        dynamics = model_parameters.read_parameters(params_path)["dynamics"]
        calls.append((plusargs["test"], dynamics))
        if plusargs["test"] == 1:
            thresholds = IDEAL.copy()
            thresholds[4] += moved_lsb * LSB * dynamics
            return f"sdo = {encode_stream(counts_of(thresholds))}\n"
        samples = plusargs["samples"]
        phase = 2 * np.pi * plusargs["cycles"] * np.arange(samples) / samples
        codes = np.searchsorted(IDEAL, plusargs["centre"] + plusargs["amplitude"] * np.sin(phase))
        return "codes = " + "".join(f"{code:x}" for code in codes) + "\n"
    return run


def printed(capsys):
    lines = [line.split(" = ") for line in capsys.readouterr().out.strip().split("\n")]
    return {name: float(value) for name, value in lines}


def test_draw_runs_the_histogram_alone_without_dynamics(tmp_path, monkeypatch, capsys):
    calls = []
    signoff_run(monkeypatch, tmp_path, "7")
    monkeypatch.setattr(model_bench, "measure", refused)
    monkeypatch.setattr(model_bench, "measure_without_dynamics", measured(draw_params()))
    monkeypatch.setattr(model_bench, "decision_run", refused)
    monkeypatch.setattr(model_bench, "run_model", fake_model(calls))
    assert model_bench.main() == 0

    figures_printed = printed(capsys)
    assert calls == [(1, 0)]
    assert model_parameters.read_parameters(tmp_path / "model.params")["dynamics"] == 0
    assert figures_printed["dnl_max_lsb"] < 0.01
    for name in ("sndr_db", "sndr_nyquist_db", "aperture_ns", "decision_gap_ns",
                 "dnl_dynamics_shift_lsb"):
        assert name not in figures_printed
    assert figures_printed["cpu_s"] >= figures_printed["cpu_histogram_s"] >= 0
    assert figures_printed["cpu_s"] > 0


def test_nominal_draw_keeps_its_dynamics_records_and_decision(tmp_path, monkeypatch, capsys):
    calls = []
    signoff_run(monkeypatch, tmp_path)
    monkeypatch.setattr(model_bench, "measure", measured(nominal_params()))
    monkeypatch.setattr(model_bench, "measure_without_dynamics", refused)
    monkeypatch.setattr(model_bench, "decision_run", lambda *args: (1.2, 1.1))
    monkeypatch.setattr(model_bench, "run_model", fake_model(calls))
    assert model_bench.main() == 0

    figures_printed = printed(capsys)
    assert calls == [(1, 1), (0, 1), (0, 1)]
    assert model_parameters.read_parameters(tmp_path / "model.params")["dynamics"] == 1
    assert figures_printed["sndr_db"] > 24
    assert figures_printed["decision_gap_ns"] == pytest.approx(0.1)
    assert "aperture_ns" in figures_printed and "dnl_dynamics_shift_lsb" not in figures_printed
    assert "cpu_records_s" in figures_printed and "cpu_s" in figures_printed


def test_draw_with_its_own_dynamics_prints_the_shift(tmp_path, monkeypatch, capsys):
    # The dynamics move T5 by 0.02 LSB, so codes 4 and 5 shift by 0.02 LSB from the run without.
    calls = []
    signoff_run(monkeypatch, tmp_path, "7", "1")
    monkeypatch.setattr(model_bench, "measure", measured(nominal_params()))
    monkeypatch.setattr(model_bench, "measure_without_dynamics", refused)
    monkeypatch.setattr(model_bench, "decision_run", refused)
    monkeypatch.setattr(model_bench, "run_model", fake_model(calls, moved_lsb=0.02))
    assert model_bench.main() == 0

    figures_printed = printed(capsys)
    assert calls == [(1, 1), (1, 0), (0, 1), (0, 1)]
    assert model_parameters.read_parameters(tmp_path / "model.params")["dynamics"] == 1
    without = model_parameters.read_parameters(tmp_path / "model_without_dynamics.params")
    assert without == dict(model_parameters.read_parameters(tmp_path / "model.params"), dynamics=0)
    assert figures_printed["dnl_dynamics_shift_lsb"] == pytest.approx(0.02, abs=0.003)
    assert figures_printed["dnl_dynamics_shift_code"] in (4, 5)
    assert figures_printed["dnl_max_without_dynamics_lsb"] < 0.01
    assert "sndr_nyquist_db" in figures_printed and "decision_gap_ns" not in figures_printed
    assert "cpu_histogram_without_dynamics_s" in figures_printed


def test_unknown_draw_dynamics_setting_fails(tmp_path, monkeypatch, capsys):
    signoff_run(monkeypatch, tmp_path, "7", "yes")
    monkeypatch.setattr(model_bench, "measure", refused)
    monkeypatch.setattr(model_bench, "measure_without_dynamics", refused)
    with pytest.raises(SystemExit) as stop:
        model_bench.main()
    assert model_bench.DRAW_DYNAMICS in str(stop.value.code)
    assert "=" not in capsys.readouterr().out


def test_draw_parameters_run_the_load_and_noise_decks_alone(tmp_path, monkeypatch):
    # C(VX) from the load deck at T8 (0.9 V, 1500 fF) goes into the noise estimate.
    decks, loads = [], []
    load_log = "".join(f"load_v_{k} = {0.58 + 0.04 * (k - 1):.2f}\n"
                       f"load_rise_ff_{k} = {1100 + 500 * (k == 9)}\n"
                       f"load_fall_ff_{k} = {900 + 500 * (k == 9)}\n"
                       for k in range(1, model_parameters.POLE_POINTS + 1))

    def run_deck(deck):
        decks.append(deck.stem)
        return load_log if deck.stem == "vx_load" else "noise log\n"

    def noise_from_log(text, tau_ns, cvx_ff):
        loads.append(cvx_ff)
        return {"noise_mv": 0.18}

    array = {name: value for name, value in draw_params().items()
             if not name.startswith(("noise", "cvx", "setup", "dynamics"))}
    array["threshold_8"] = 0.9
    monkeypatch.setattr(model_parameters, "measure_array", measured(array))
    monkeypatch.setattr(model_parameters, "write_deck",
                        lambda folder, stem, *args: folder / f"{stem}.sp")
    monkeypatch.setattr(model_parameters, "run_deck", run_deck)
    monkeypatch.setattr(model_parameters, "noise_from_log", noise_from_log)
    params = model_parameters.measure_without_dynamics(tmp_path, "header", "netlist")
    assert decks == ["vx_load", "noise"]
    assert loads == [pytest.approx(1500.0)]
    assert params["dynamics"] == 0 and params["noise_mv"] == 0.18
    assert "aperture_ns" not in params and "pole_v_1" not in params


@needs_icarus
def test_model_runs_on_a_draws_parameters(tmp_path):
    # A draw's file holds no VX pole, aperture or drag, and the model must not ask for them.
    path = tmp_path / "model.params"
    model_parameters.write_parameters(draw_params(), path)
    output = model_parameters.run_model(
        model_bench.TESTBENCHES / "tb_model_decision.sv", tmp_path, path, 1,
        {"slice": 14, "threshold": IDEAL[13], "overdrive_mv": 1.0, "vrefb": 0.7, "vreft": 1.1})
    assert all(value > 0 for value in model_bench.decision_figures(output))


# ------------------------------------------------------------------------------------------------
# Table of the draws
# ------------------------------------------------------------------------------------------------

def write_run(folder, name, offset_mv=0.0, shift=0.001):
    run = folder / name
    run.mkdir()
    params = draw_params()
    params["threshold_3"] += offset_mv * 1e-3
    model_parameters.write_parameters(params, run / "model.params")
    (run / "command.log").write_text(
        f"dnl_max_lsb = 0.2\ndnl_max_without_dynamics_lsb = {0.2 - shift}\n"
        f"dnl_dynamics_shift_lsb = {shift}\nsndr_db = 24.1\nsndr_nyquist_db = 21.0\ncpu_s = 240\n")


def test_largest_offset_reads_against_the_draws_own_pins():
    params = dict(draw_params(), vrefb_pin=0.701, vreft_pin=1.101)
    params["threshold_5"] += 0.004
    assert model_bench.largest_offset(params) == pytest.approx(0.003)


@pytest.mark.parametrize("shift, status", [(0.004, 0), (0.02, 1)])
def test_draws_table_judges_the_largest_offsets(tmp_path, capsys, shift, status):
    write_run(tmp_path, "ss_n40C_1v62")
    for sample, offset in enumerate((1.0, 6.0, 2.0, 5.0, 4.0), start=1):
        write_run(tmp_path, f"ss_n40C_1v62_sample_{sample}", offset,
                  shift if sample == 4 else 0.001)
    assert model_bench.draws_table(tmp_path) == status
    text = capsys.readouterr().out
    assert text.index("| nominal |") < text.index("| 1 |") < text.index("| 5 |")
    assert "largest offsets: sample 2 (6.00 mV), sample 4 (5.00 mV), sample 5 (4.00 mV)" in text


def test_draws_table_without_the_shift_fails(tmp_path):
    for sample in range(1, 4):
        write_run(tmp_path, f"ss_n40C_1v62_sample_{sample}")
    log = tmp_path / "ss_n40C_1v62_sample_2" / "command.log"
    log.write_text(log.read_text().replace("dnl_dynamics_shift_lsb", "dnl_shift"))
    with pytest.raises(ModelError, match="dnl_dynamics_shift_lsb"):
        model_bench.draws_table(tmp_path)


def test_draws_table_with_two_draws_fails(tmp_path):
    for sample in range(1, 3):
        write_run(tmp_path, f"ss_n40C_1v62_sample_{sample}")
    with pytest.raises(ModelError, match="fewer than 3"):
        model_bench.draws_table(tmp_path)


# ------------------------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------------------------

def decision_params():
    """Ideal thresholds, no noise and flat poles of 0.3 ns on VX and in the preamplifier; 1 mV
    decides in 1.0 + 0.08 ln 8 ns."""
    params = {f"threshold_{k}": 0.7 + (k - 0.5) * 0.025 for k in range(1, 16)}
    params.update(t0_ns=1.0, tau_ns=0.08, v1_mv=8.0, setup_ns=0.35, noise_mv=0.0, dynamics=1,
                  rsource_vin_ohm=100.0, rsource_vtest_ohm=50.0, preamp_tau_ns=0.3,
                  aperture_ns=0.2, preamp_limit_mv=40.0, vrefb_pin=0.7, vreft_pin=1.1)
    params.update({f"tap_drag_{direction}_ns_{k}": 0.0 for k in range(1, 16)
                   for direction in ("rise", "fall")}, tap_drag_tau_ns=0.6)
    for k, level in enumerate((0.6, 0.9, 1.2), start=1):
        params.update({f"pole_v_{k}": level, f"ron_vin_ohm_{k}": 900.0,
                       f"ron_vtest_ohm_{k}": 950.0, f"cvx_rise_ff_{k}": 300.0,
                       f"cvx_fall_ff_{k}": 300.0})
    return params


def test_decision_deck_probes_one_millivolt_on_slice_14():
    text = model_bench.DECISION_DECK.read_text()
    assert model_bench.decision_slice(text) == 14
    assert "let probe = trip + 1m" in text and "let probe = trip - 1m" in text
    assert model_bench.DECISION_OVERDRIVE == 1.0


@pytest.mark.parametrize("text", ["", ".param tap_index = 16\n",
                                  ".param tap_index = 3\n.param tap_index = 4\n"])
def test_decision_deck_without_one_slice_fails(text):
    with pytest.raises(ModelError, match="tap_index"):
        model_bench.decision_slice(text)


def test_decision_figures_read_from_output():
    output = "decision_rise_ns = 1.16636\ndecision_fall_ns = 1.16636\n"
    assert model_bench.decision_figures(output) == (1.16636, 1.16636)


@pytest.mark.parametrize("output", ["decision_rise_ns = 1.1\n",
                                    "decision_rise_ns = 1.1\ndecision_fall_ns = -1.0\n"])
def test_missing_or_negative_decision_fails(output):
    with pytest.raises(ModelError):
        model_bench.decision_figures(output)


@needs_icarus
@pytest.mark.parametrize("t0_ns", [1.0, 0.3])
def test_model_decides_as_its_equation_says(tmp_path, t0_ns):
    params = dict(decision_params(), t0_ns=t0_ns)
    path = tmp_path / "model.params"
    model_parameters.write_parameters(params, path)
    output = model_parameters.run_model(
        model_bench.TESTBENCHES / "tb_model_decision.sv", tmp_path, path, 1,
        {"slice": 14, "threshold": params["threshold_14"], "overdrive_mv": 1.0,
         "vrefb": 0.7, "vreft": 1.1})
    expected = t0_ns + 0.08 * math.log(8.0)
    assert model_bench.decision_figures(output) == pytest.approx((expected, expected), abs=2e-3)
