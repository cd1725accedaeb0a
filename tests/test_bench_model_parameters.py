# ------------------------------------------------------------------------------------------------
# test_bench_model_parameters.py  model parameters: decks, logs, file and model runs
# ------------------------------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import model_parameters as mp
from model_parameters import ModelError

CASES = Path(__file__).resolve().parent / "cases"
LEVELS_BENCH = CASES / "tb_model_levels.sv"
IDEAL = [0.7 + (k - 0.5) * 0.025 for k in range(1, 16)]

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus not installed")


# ------------------------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("100", 100.0), ("1k", 1e3), ("2.5meg", 2.5e6),
                                         ("50ohm", 50.0), ("40f", 40e-15), ("1e3", 1e3)])
def test_spice_number(text, value):
    assert mp.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k1", "1..2", "{rs}"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ModelError):
        mp.spice_number(text)


def test_source_resistances_of_the_harness():
    assert mp.source_resistances() == (100.0, 50.0)


def test_harness_without_vtest_resistor_fails(tmp_path):
    harness = tmp_path / "harness.inc"
    harness.write_text("Rvin vin_src vin 100\n")
    with pytest.raises(ModelError, match="Rvtest"):
        mp.source_resistances(harness)


def test_converter_gets_its_vx_port():
    text = mp.with_vx_port((mp.ROOT / "analog" / "unawin_adc.spice").read_text())
    head = text[text.index(".subckt unawin_adc_vx"):text.index("\n\n", text.index(".subckt"))]
    assert head.split()[-1] == "vx"
    assert head.split()[-3:-1] == ["AVDD", "AVSS"]
    assert ".ends unawin_adc_vx" in text
    assert "unawin_adc " not in text.replace(".subckt unawin_adc_vx", "")


def test_converter_without_vx_net_fails():
    text = (mp.ROOT / "analog" / "unawin_adc.spice").read_text().replace(" vx ", " vmux ")
    with pytest.raises(ModelError, match="not the net vx"):
        mp.with_vx_port(text)


def test_latch_pair_keeps_its_geometry():
    line = mp.latch_pair()
    assert line.startswith("XMlatchpair pair_d pair_g 0 0 sky130_fd_pr__nfet_01v8 ")
    for key in ("w=", "l=", "ad=", "as=", "pd=", "ps="):
        assert key in line


def test_latch_without_input_device_fails(tmp_path):
    latch = tmp_path / "latch.spice"
    latch.write_text(".subckt unawin_latch INP INN CLK Q QB AVDD AVSS\n.ends\n")
    with pytest.raises(ModelError, match="XMinp"):
        mp.latch_pair(latch)


def test_array_deck_has_fewer_steps_and_the_decision_probe():
    own = (Path(mp.__file__).parent / "array.sp").read_text()
    assert "set search_steps = 5\n" not in own
    text = mp.array_deck(5)
    assert "set search_steps = 5\n" in text
    assert text.count("set search_steps = ") == 1
    assert text.index(".include benches/model/array_decision.inc") < text.index(".endc")


# ------------------------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------------------------

def array_log(thresholds=IDEAL, faults=0):
    lines = [f"threshold_{k} = {level:.9f}" for k, level in enumerate(thresholds, start=1)]
    lines += ["vrefb_pin = 0.7", "vreft_pin = 1.1", f"search_faults = {faults}"]
    return "\n".join(lines) + "\n"


def test_thresholds_from_the_array_log():
    params = mp.thresholds_from_log(array_log())
    assert [params[f"threshold_{k}"] for k in range(1, 16)] == pytest.approx(IDEAL)
    assert params["vrefb_pin"] == 0.7 and params["vreft_pin"] == 1.1


def test_array_log_with_search_fault_fails():
    with pytest.raises(ModelError, match="faults"):
        mp.thresholds_from_log(array_log(faults=1))


def decision_log(t0=1.0, tau=0.08, v1=10.0, drop=None, spread=0.0):
    """The two decision probes under the law, each slice late by spread x (k - 8) ns."""
    first = [2 if k % 2 else 6 for k in range(1, 16)]
    second = [6 if k % 2 else 50 for k in range(1, 16)]
    lines = []
    for point, v in enumerate(first + second, start=1):
        k = (point - 1) % 15 + 1
        delay = (t0 + tau * math.log(v1 / v) if v < v1 else t0) + spread * (k - 8)
        if point != drop:
            lines += [f"decision_mv_{point} = {v}", f"decision_ns_{point} = {delay:.6f}"]
    return "\n".join(lines) + "\n"


def test_decision_law_recovered():
    params = mp.decision_from_log(decision_log(t0=1.1, tau=0.07, v1=12.0))
    assert params["t0_ns"] == pytest.approx(1.1, abs=1e-5)
    assert params["tau_ns"] == pytest.approx(0.07, rel=1e-3)
    assert params["v1_mv"] == pytest.approx(12.0, rel=1e-3)


def test_decision_slope_free_of_slice_delays():
    params = mp.decision_from_log(decision_log(tau=0.07, spread=0.01))
    assert params["tau_ns"] == pytest.approx(0.07, rel=1e-3)


def test_decision_log_missing_a_point_fails():
    with pytest.raises(ModelError, match="decision_mv_7"):
        mp.decision_from_log(decision_log(drop=7))


def test_decision_probe_with_other_overdrives_fails():
    with pytest.raises(ModelError, match="overdrives"):
        mp.decision_from_log(decision_log().replace("decision_mv_3 = 2", "decision_mv_3 = 3"))


def test_decision_slower_at_larger_overdrive_fails():
    with pytest.raises(ModelError, match="no faster decision"):
        mp.decision_from_log(decision_log(tau=-0.05))


def load_log(levels, loads, falling=None):
    lines = []
    falling = loads if falling is None else falling
    for k, (level, load, fall) in enumerate(zip(levels, loads, falling), start=1):
        lines += [f"load_v_{k} = {level:.2f}", f"load_rise_ff_{k} = {load}",
                  f"load_fall_ff_{k} = {fall}"]
    return "\n".join(lines) + "\n"


LEVELS = [0.58 + 0.04 * k for k in range(mp.POLE_POINTS)]
COUNT = len(LEVELS)


def test_pole_table_interpolates_each_gate_onto_the_load_levels():
    vx = np.linspace(0.5, 1.3, 81)
    sweep_vin = (vx, 100 + 1000 * vx)
    sweep_vtest = (vx, 2000 - 1000 * vx)
    params = mp.pole_table(load_log(LEVELS, [1000 + k for k in range(COUNT)],
                                    [900 + k for k in range(COUNT)]), sweep_vin, sweep_vtest)
    assert params["pole_v_1"] == pytest.approx(0.58)
    assert params[f"pole_v_{COUNT}"] == pytest.approx(1.22)
    assert params["ron_vin_ohm_4"] == pytest.approx(800.0)
    assert params["ron_vtest_ohm_4"] == pytest.approx(1300.0)
    assert params[f"cvx_rise_ff_{COUNT}"] == 1000 + COUNT - 1
    assert params[f"cvx_fall_ff_{COUNT}"] == 900 + COUNT - 1


def test_load_deck_levels_match_the_reader_and_the_sweeps_cover_them():
    load = (mp.DECKS / "vx_load.sp").read_text()
    levels = [float(word) for word in re.search(r"(?m)^foreach level (.+)$", load)[1].split()]
    assert len(levels) == mp.POLE_POINTS
    assert levels[0] == pytest.approx(0.58) and levels[-1] == pytest.approx(1.22)
    ramp = [mp.spice_number(word) for word in
            re.search(r"(?m)^Vvin\s.*pwl\(([^)]*)\)", load)[1].split()[1::2]]
    assert min(ramp) < levels[0] and max(ramp) > levels[-1]
    sweeps = re.findall(r"(?m)^\s*dc vv\w+ (\S+) (\S+) \S+$", (mp.DECKS / "mux_ron.sp").read_text())
    assert len(sweeps) == 2
    for low, high in sweeps:
        assert float(low) < levels[0] and float(high) > levels[-1]


def test_pole_sweep_short_of_the_levels_fails():
    vx = np.linspace(0.62, 1.3, 69)
    with pytest.raises(ModelError, match="short of"):
        mp.pole_table(load_log(LEVELS, [1000] * COUNT), (vx, vx * 0 + 500), (vx, vx * 0 + 500))


@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_pole_with_negative_load_fails(direction):
    vx = np.linspace(0.5, 1.3, 81)
    loads = [1000] * (COUNT - 1) + [-5]
    log = load_log(LEVELS, loads, [1000] * COUNT) if direction == "rising" else \
        load_log(LEVELS, [1000] * COUNT, loads)
    with pytest.raises(ModelError, match=f"{direction} load"):
        mp.pole_table(log, (vx, vx * 0 + 500), (vx, vx * 0 + 500))


def test_load_log_without_the_falling_ramp_fails():
    vx = np.linspace(0.5, 1.3, 81)
    log = "".join(line + "\n" for line in load_log(LEVELS, [1000] * COUNT).split("\n")
                  if not line.startswith("load_fall_ff_5 "))
    with pytest.raises(ModelError, match="load_fall_ff_5"):
        mp.pole_table(log, (vx, vx * 0 + 500), (vx, vx * 0 + 500))


def test_sweep_file_read_and_garbled_one_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep v(vx) ron\n 0.6 0.599 100\n 0.7 0.699 200\n")
    vx, ron = mp.read_sweep(good)
    assert vx.tolist() == [0.599, 0.699] and ron.tolist() == [100, 200]
    bad = tmp_path / "bad.txt"
    bad.write_text(" v-sweep v(vx) ron\n 0.6 0.599 100\n 0.7 abc 200\n")
    with pytest.raises(ModelError):
        mp.read_sweep(bad)


def noise_log(gain=10.0, output=1e-3, density=10e-9, resistor=None, ladder=0.5e-3):
    # Two load resistors carry 10 % of the output noise power between them.
    resistor = math.sqrt(0.05) * output if resistor is None else resistor
    return (f"preamp_gain = {gain}\npreamp_output_noise_v = {output}\n"
            f"pair_noise_density_v = {density}\ntemperature_c = 27\n"
            f"onoise_total_r.xslice.xpreamp.xrloadp.rbody = {resistor}\n"
            f"onoise_total_r.xslice.xpreamp.xrloadp.rbody_thermal = {resistor}\n"
            f"onoise_total_r.xslice.xpreamp.xrloadn.rbody = {resistor}\n"
            f"onoise_total_r.xladder.xr8a.rbody = {ladder}\n"
            f"onoise_total_r.xbias.x2.x0.rbody = {resistor}\n")


# kT/C of 1 pF at 27 C
VX_NOISE_MV = math.sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e3


def test_noise_estimate_known_answer():
    # preamp 1 mV / 10; latch sqrt((10 nV)^2 / 0.1 ns) / 10 = 0.1 mV; VX 64.4 uV
    params = mp.noise_from_log(noise_log(), tau_ns=0.1, cvx_ff=1000.0)
    assert params["noise_preamp_mv"] == pytest.approx(0.1)
    assert params["noise_ladder_mv"] == pytest.approx(0.05)
    assert params["noise_latch_mv"] == pytest.approx(0.1)
    assert params["noise_vx_mv"] == pytest.approx(0.0644, abs=1e-4)
    assert params["noise_mv"] == pytest.approx(math.sqrt(0.02 + VX_NOISE_MV ** 2))
    assert params["noise_resistor_share"] == pytest.approx(0.1)


def test_vx_noise_falls_with_temperature():
    cold = mp.noise_from_log(noise_log().replace("temperature_c = 27", "temperature_c = -40"),
                             tau_ns=0.1, cvx_ff=1000.0)
    assert cold["noise_vx_mv"] == pytest.approx(VX_NOISE_MV * math.sqrt(233.15 / 300.15))


def test_silent_poly_resistors_fail():
    with pytest.raises(ModelError, match="poly resistors made no noise"):
        mp.noise_from_log(noise_log(resistor=0.0), tau_ns=0.1, cvx_ff=1000.0)


def test_slice_off_the_ladder_fails():
    with pytest.raises(ModelError, match="ladder made no noise"):
        mp.noise_from_log(noise_log(ladder=0.0), tau_ns=0.1, cvx_ff=1000.0)


def test_noise_log_without_gain_fails():
    with pytest.raises(ModelError, match="preamp_gain"):
        mp.noise_from_log(noise_log().replace("preamp_gain = 10.0\n", ""), tau_ns=0.1,
                          cvx_ff=1000.0)


def test_noise_log_without_temperature_fails():
    with pytest.raises(ModelError, match="temperature_c"):
        mp.noise_from_log(noise_log().replace("temperature_c = 27\n", ""), tau_ns=0.1,
                          cvx_ff=1000.0)


def test_preamp_time_constant_from_its_pole():
    params = mp.preamp_tau_from_log(f"preamp_pole_hz = {1e9 / (2 * math.pi * 0.5)}\n")
    assert params["preamp_tau_ns"] == pytest.approx(0.5)
    assert params["preamp_pole_mhz"] == pytest.approx(318.31, abs=0.01)


@pytest.mark.parametrize("text", ["", "preamp_pole_hz = 0\n", "preamp_pole_hz = -2.5e8\n"])
def test_missing_or_negative_preamp_pole_fails(text):
    with pytest.raises(ModelError, match="preamp"):
        mp.preamp_tau_from_log(text)


def crossings(rise=-0.40, fall=-0.44, steep_rise=-0.34, steep_fall=-0.38):
    return {"rise": rise, "fall": fall, "steep_rise": steep_rise, "steep_fall": steep_fall}


def crossing_log(values):
    names = {"rise": "crossing_rise_ns", "fall": "crossing_fall_ns",
             "steep_rise": "crossing_steep_rise_ns", "steep_fall": "crossing_steep_fall_ns"}
    return "".join(f"{names[key]} = {value}\n" for key, value in values.items())


@pytest.mark.parametrize("tau, slope", [(0.5, 15.0), (0.6, 57.8), (0.3, 5.0)])
def test_linear_preamplifier_lags_a_ramp_as_its_pole_does(tau, slope):
    # With L far beyond the ramp, y = x - s tau (1 - exp(-t / tau)) from the ramp's start, so y
    # crosses zero delta after x with delta = tau (1 - exp(-(span / s + delta) / tau)).
    delta = tau
    for _ in range(50):
        delta = tau * (1 - math.exp(-(60.0 / slope + delta) / tau))
    assert mp.limited_lag(tau, 1e5, slope) == pytest.approx(delta, abs=2e-3)


def test_limited_preamplifier_lags_a_steep_ramp_less():
    linear = mp.limited_lag(0.6, 1e5, 57.8)
    limited = mp.limited_lag(0.6, 40.0, 57.8)
    assert limited < linear - 0.02
    assert mp.limited_lag(0.6, 40.0, 15.0) == pytest.approx(0.6, abs=0.03)


def test_aperture_is_the_mean_crossing_less_the_ramp_lag():
    # The gentle rising ramp flips 0.40 ns before the edge and the falling one 0.44 ns before it,
    # and the model's preamplifier lags that ramp by delta: 0.20 and 0.16 ns after the edge when
    # delta is 0.6 ns.
    delta = mp.limited_lag(0.6, 40.0, mp.GENTLE_SLOPE_MV_NS)
    params = mp.aperture_from_log(crossing_log(crossings()), 0.6, 40.0)
    assert params["aperture_rise_ns"] == pytest.approx(-0.40 + delta)
    assert params["aperture_fall_ns"] == pytest.approx(-0.44 + delta)
    assert params["aperture_ns"] == pytest.approx(-0.42 + delta)


def test_steep_ramp_departure_from_the_model():
    # A steep crossing that the model predicts exactly reads 0 ps; 30 ps later reads +30 ps.
    gentle = mp.limited_lag(0.6, 40.0, mp.GENTLE_SLOPE_MV_NS)
    steep = mp.limited_lag(0.6, 40.0, mp.STEEP_SLOPE_MV_NS)
    predicted = -0.42 + gentle - steep
    exact = mp.aperture(crossings(steep_rise=predicted - 0.01, steep_fall=predicted + 0.01),
                        0.6, 40.0)
    late = mp.aperture(crossings(steep_rise=predicted + 0.03, steep_fall=predicted + 0.03),
                       0.6, 40.0)
    assert exact["aperture_steep_error_ps"] == pytest.approx(0.0, abs=1e-6)
    assert late["aperture_steep_error_ps"] == pytest.approx(30.0, abs=1e-6)


def test_aperture_before_the_clock_edge_fails():
    with pytest.raises(ModelError, match="before the clock edge"):
        mp.aperture(crossings(rise=-0.70, fall=-0.66), 0.6, 40.0)


@pytest.mark.parametrize("changes", [{"rise": -2.9999}, {"fall": 1.9995},
                                     {"steep_fall": -1.4999}])
def test_crossing_at_the_end_of_its_search_fails(changes):
    with pytest.raises(ModelError, match="end of its search"):
        mp.aperture(dict(crossings(), **changes), 0.6, 40.0)


def test_aperture_without_the_steep_ramps():
    values = crossings()
    del values["steep_rise"], values["steep_fall"]
    params = mp.aperture_from_log(crossing_log(values), 0.6, 40.0, steep=False)
    assert params["aperture_ns"] == pytest.approx(
        mp.aperture(crossings(), 0.6, 40.0)["aperture_ns"])
    assert "aperture_steep_error_ps" not in params


def test_aperture_deck_without_the_steep_ramps():
    assert "\nforeach run 1 2\n" in mp.aperture_deck(steep=False)
    assert "\nforeach run 1 2 3 4\n" in mp.aperture_deck()


@pytest.mark.parametrize("drop", ["fall", "steep_rise"])
def test_aperture_log_without_a_ramp_fails(drop):
    values = crossings()
    values.pop(drop)
    with pytest.raises(ModelError, match=f"crossing_{drop}_ns"):
        mp.aperture_from_log(crossing_log(values), 0.6, 40.0)


def transfer_record(tmp_path, gain=8.0, limit=0.04, points=121, reach=0.15):
    overdrive = np.linspace(-reach, reach, points)
    output = gain * limit * np.tanh(overdrive / limit)
    path = tmp_path / "preamp_transfer.txt"
    np.savetxt(path, np.column_stack([overdrive + 0.9, overdrive, output]), header="columns",
               comments="")
    return path


def test_preamp_limit_from_a_tanh_transfer(tmp_path):
    params = mp.preamp_limit_from_record(transfer_record(tmp_path))
    assert params["preamp_dc_gain"] == pytest.approx(8.0, rel=2e-3)
    assert params["preamp_limit_mv"] == pytest.approx(40.0 * math.tanh(3.75), rel=3e-3)


@pytest.mark.parametrize("record", [{"reach": 0.05}, {"gain": -8.0}, {"points": 5}])
def test_short_or_inverted_transfer_fails(tmp_path, record):
    with pytest.raises(ModelError):
        mp.preamp_limit_from_record(transfer_record(tmp_path, **record))


def test_missing_transfer_fails(tmp_path):
    with pytest.raises(ModelError):
        mp.preamp_limit_from_record(tmp_path / "preamp_transfer.txt")


def test_aperture_deck_searches_the_bench_window():
    text = (mp.DECKS / "aperture.sp").read_text()
    low, high = mp.CROSSING_WINDOW_NS
    assert f"let low = $clock_edge - {-low:g}e-9" in text
    assert f"let high = $clock_edge + {high:g}e-9" in text


def drag_record(tmp_path, tau=0.6, rise=0.4, fall=0.5):
    """A tap drag record on the deck's ramps: VX as the ramps of VIN through 0.3 ns, and every
    tap at tau_drag ahead of its level by rise or fall times VX's slope through tau_drag."""
    time = np.arange(0.0, 42.0, 0.002)
    (up, top), (down, bottom) = mp.DRAG_RAMPS_NS
    vin = np.interp(time, [0, up, top, down, bottom, 42], [0.62, 0.62, 1.18, 1.18, 0.62, 0.62])
    vx = 0.62 + mp.lagged(vin - 0.62, 0.002, 0.3)
    slope = mp.lagged(np.gradient(vx, 0.002), 0.002, tau)
    scale = np.where(time < (top + down) / 2, rise, fall)
    levels = [0.7125 + 0.025 * k for k in range(15)]
    rows = [time * 1e-9, vx] + [level + scale * slope for level in levels]
    path = tmp_path / "tap_drag.txt"
    np.savetxt(path, np.column_stack(rows), header="time v(vx) taps", comments="")
    return path


def test_tap_drag_known_answer(tmp_path):
    # The decay also carries the tail of VX's own settling, 1 % at the window.
    params = mp.drag_from_record(*mp.read_drag_record(drag_record(tmp_path)), IDEAL)
    assert params["tap_drag_tau_ns"] == pytest.approx(0.6, rel=0.02)
    for k in range(1, 16):
        assert params[f"tap_drag_rise_ns_{k}"] == pytest.approx(0.4, rel=0.01)
        assert params[f"tap_drag_fall_ns_{k}"] == pytest.approx(0.5, rel=0.01)


def test_tap_drag_past_the_ramp_fails(tmp_path):
    thresholds = IDEAL[:14] + [1.2]
    with pytest.raises(ModelError, match="threshold_15 on the rising ramp"):
        mp.drag_from_record(*mp.read_drag_record(drag_record(tmp_path)), thresholds)


def test_tap_drag_without_decay_fails(tmp_path):
    time, vx, taps = mp.read_drag_record(drag_record(tmp_path))
    with pytest.raises(ModelError, match="decay"):
        mp.drag_from_record(time, vx, taps + 0.01 * time, IDEAL)


def test_tap_drag_record_of_fewer_taps_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time vx t1\n" + "".join(f"{k}e-9 0.6 0.7\n" for k in range(20)))
    with pytest.raises(ModelError, match="15 taps"):
        mp.read_drag_record(path)


def test_vx_load_interpolated_on_the_pole_table():
    # the mean of both directions: 1500, 1700 and 1300 fF
    params = {"pole_v_1": 0.7, "pole_v_2": 0.9, "pole_v_3": 1.1,
              "cvx_rise_ff_1": 1600.0, "cvx_rise_ff_2": 1800.0, "cvx_rise_ff_3": 1400.0,
              "cvx_fall_ff_1": 1400.0, "cvx_fall_ff_2": 1600.0, "cvx_fall_ff_3": 1200.0}
    assert mp.load_at(params, 0.8) == pytest.approx(1600.0)
    assert mp.load_at(params, 1.0) == pytest.approx(1500.0)


# ------------------------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    params = {"threshold_1": 0.7125, "t0_ns": 1.0739, "cvx_ff_3": 1559.87}
    path = tmp_path / "model.params"
    mp.write_parameters(params, path)
    assert path.read_text().startswith("#")
    assert mp.read_parameters(path) == params


@pytest.mark.parametrize("text, problem", [
    ("t0_ns = 1.0\nt0_ns = 1.1\n", "twice"),
    ("t0_ns 1.0\n", "garbled"),
    ("t0_ns = abc\n", "not a number"),
    ("t0_ns = nan\n", "nan"),
    ("t0_ns = 1.0 2.0\n", "garbled"),
])
def test_garbled_parameter_file_fails(tmp_path, text, problem):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(ModelError, match=problem):
        mp.read_parameters(path)


def test_writing_a_missing_figure_fails(tmp_path):
    with pytest.raises(ModelError, match="finite"):
        mp.write_parameters({"noise_mv": float("nan")}, tmp_path / "model.params")


# ------------------------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------------------------

def model_params(**changes):
    """Ideal thresholds, no noise, a flat pole of (100 + 900) Ohm x 1 pF = 1 ns on VIN and a
    preamplifier pole of 0.5 ns, linear over any input."""
    params = {f"threshold_{k}": level for k, level in enumerate(IDEAL, start=1)}
    params.update(t0_ns=1.0, tau_ns=0.08, v1_mv=8.0, setup_ns=0.35, noise_mv=0.0, dynamics=1,
                  rsource_vin_ohm=100.0, rsource_vtest_ohm=50.0, preamp_tau_ns=0.5,
                  aperture_ns=0.2, preamp_limit_mv=1e6)
    params.update({f"tap_drag_{direction}_ns_{k}": 0.0 for k in range(1, 16)
                   for direction in ("rise", "fall")}, tap_drag_tau_ns=0.6)
    for k, level in enumerate((0.6, 0.9, 1.2), start=1):
        params.update({f"pole_v_{k}": level, f"ron_vin_ohm_{k}": 900.0,
                       f"ron_vtest_ohm_{k}": 950.0, f"cvx_rise_ff_{k}": 1000.0,
                       f"cvx_fall_ff_{k}": 1000.0})
    params.update(changes)
    return params


def run_levels(tmp_path, params, levels):
    path = tmp_path / "model.params"
    mp.write_parameters(params, path)
    plusargs = {"levels": len(levels)}
    plusargs.update({f"level_{k}": level for k, level in enumerate(levels, start=1)})
    output = mp.run_model(LEVELS_BENCH, tmp_path, path, 1, plusargs)
    found = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    codes = [int(found[f"code_{k}"]) for k in range(1, len(levels) + 1)]
    run_levels.preamp = float(found["preamp_after_2ns"])
    run_levels.slope = float(found["slope_after_2ns"])
    return codes, float(found["vx_after_2ns"])


@needs_icarus
def test_model_codes_follow_its_thresholds(tmp_path):
    # T5 moved up 10 mV to 0.8225 V, so 0.8185 V still reads code 4; the ends read 0 and 15.
    params = model_params(threshold_5=IDEAL[4] + 0.010)
    levels = [0.7105, 0.7145, 0.8065, 0.8185, 0.8265, 0.9005, 1.0645]
    codes, vx = run_levels(tmp_path, params, levels)
    assert codes == [0, 1, 4, 4, 5, 8, 15]
    assert vx == pytest.approx(1.0 - 0.2 * math.exp(-2.0), abs=2e-5)


@needs_icarus
def test_model_pole_follows_its_table(tmp_path):
    # Ron 400 Ohm: (100 + 400) Ohm x 1 pF = 0.5 ns, so 2 ns is four time constants.
    params = model_params(**{f"ron_vin_ohm_{k}": 400.0 for k in (1, 2, 3)})
    _, vx = run_levels(tmp_path, params, [])
    assert vx == pytest.approx(1.0 - 0.2 * math.exp(-4.0), abs=2e-5)


@needs_icarus
@pytest.mark.parametrize("falling", [False, True])
def test_model_pole_takes_the_load_of_its_direction(tmp_path, falling):
    # Rising 1 pF and falling 0.5 pF: (100 + 900) Ohm gives 1 ns up and 0.5 ns down.
    params = model_params(**{f"cvx_fall_ff_{k}": 500.0 for k in (1, 2, 3)})
    plusargs = ["+falling"] if falling else []
    path = tmp_path / "model.params"
    mp.write_parameters(params, path)
    output = mp.run_model(LEVELS_BENCH, tmp_path, path, 1, ["+levels=0", *plusargs])
    vx = float(dict(line.split(" = ") for line in output.splitlines() if " = " in line)
               ["vx_after_2ns"])
    expected = 0.8 + 0.2 * math.exp(-4.0) if falling else 1.0 - 0.2 * math.exp(-2.0)
    assert vx == pytest.approx(expected, abs=2e-5)


@needs_icarus
@pytest.mark.parametrize("preamp_tau_ns", [0.5, 1.0])
def test_preamplifier_state_follows_vx_through_its_own_pole(tmp_path, preamp_tau_ns):
    # VX steps 0.2 V through 1 ns and P through preamp_tau_ns more, so 2 ns later
    # P = 1.0 - 0.2 (tau e^(-t / tau) - tau_pre e^(-t / tau_pre)) / (tau - tau_pre), or
    # 1.0 - 0.2 (1 + t / tau) e^(-t / tau) when both are 1 ns.
    run_levels(tmp_path, model_params(preamp_tau_ns=preamp_tau_ns), [])
    t, tau = 2.0, 1.0
    if preamp_tau_ns == tau:
        expected = 1.0 - 0.2 * (1 + t / tau) * math.exp(-t / tau)
    else:
        expected = 1.0 - 0.2 * (tau * math.exp(-t / tau) - preamp_tau_ns
                                * math.exp(-t / preamp_tau_ns)) / (tau - preamp_tau_ns)
    # each y_k takes its drive as linear over a step of at most 10 mV of VX
    assert run_levels.preamp == pytest.approx(expected, abs=1e-4)


@needs_icarus
def test_lagged_slope_follows_vx_through_its_own_lag(tmp_path):
    # VX's slope after the step is 0.2 exp(-t) V/ns, which reaches D through 0.6 ns as
    # c tau / (tau - 0.6) (exp(-t / tau) - exp(-t / 0.6)).
    run_levels(tmp_path, model_params(tap_drag_tau_ns=0.6), [])
    expected = 0.2 / (1.0 - 0.6) * (math.exp(-2.0) - math.exp(-2.0 / 0.6))
    assert run_levels.slope == pytest.approx(expected, abs=2e-5)


@needs_icarus
def test_limited_preamplifier_follows_its_equation(tmp_path):
    # Comparator 8 (0.8875 V) with L = 40 mV: VX steps from 0.8 to 1.0 V through 1 ns, and
    # y' = (L tanh((VX - T8) / L) - y) / 0.5 ns is integrated here on a 0.1 ps grid.
    run_levels(tmp_path, model_params(preamp_limit_mv=40.0), [])
    step, limit, threshold = 1e-4, 0.04, IDEAL[7]
    time = np.arange(0.0, 2.0 + step / 2, step)
    drive = limit * np.tanh((1.0 - 0.2 * np.exp(-time) - threshold) / limit)
    output = limit * math.tanh((0.8 - threshold) / limit)
    for index in range(1, len(time)):
        output += (drive[index] - output) * step / 0.5
    assert run_levels.preamp - threshold == pytest.approx(output, abs=2e-4)
    assert abs(run_levels.preamp - threshold) < limit


@needs_icarus
@pytest.mark.parametrize("changes", [{"preamp_tau_ns": 0.0}, {"aperture_ns": -0.1},
                                     {"aperture_ns": 1.0}, {"tap_drag_tau_ns": 0.0},
                                     {"preamp_limit_mv": 0.0}, {"dynamics": 2}])
def test_model_with_aperture_or_preamp_pole_out_of_range_fails(tmp_path, changes):
    path = tmp_path / "model.params"
    mp.write_parameters(model_params(**changes), path)
    with pytest.raises(ModelError, match="exited"):
        mp.run_model(LEVELS_BENCH, tmp_path, path, 1, {"levels": 0})
    assert "unawin_adc_model" in (tmp_path / "tb_model_levels.log").read_text()


@needs_icarus
@pytest.mark.parametrize("drop, extra", [("threshold_7", ""), ("cvx_fall_ff_2", ""),
                                         ("preamp_tau_ns", ""), ("aperture_ns", ""),
                                         ("preamp_limit_mv", ""), ("dynamics", ""),
                                         ("tap_drag_tau_ns", ""), ("tap_drag_fall_ns_9", ""),
                                         (None, "slope = 0.1 mV\n")])
def test_model_with_missing_or_garbled_parameter_fails(tmp_path, drop, extra):
    params = model_params()
    params.pop(drop, None)
    path = tmp_path / "model.params"
    mp.write_parameters(params, path)
    path.write_text(path.read_text() + extra)
    with pytest.raises(ModelError, match="exited"):
        mp.run_model(LEVELS_BENCH, tmp_path, path, 1, {"levels": 0})


@needs_icarus
def test_latch_slower_than_the_capture_edge_gives_seeded_random_bits(tmp_path):
    levels = [0.7145, 0.8065, 0.9005, 0.9505, 1.0145]
    decided, _ = run_levels(tmp_path, model_params(), levels)
    late = model_params(t0_ns=6.0)
    first, _ = run_levels(tmp_path, late, levels)
    again, _ = run_levels(tmp_path, late, levels)
    assert decided == [1, 4, 8, 10, 13]
    assert first != decided
    assert again == first
