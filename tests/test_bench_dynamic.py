# ------------------------------------------------------------------------------------------------
# test_bench_dynamic.py        known answers for the model-against-converter record
# ------------------------------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

import dynamic
import model_parameters
from dynamic import DynamicError


def sine_codes(count, slip=0):
    """Ideal codes of the bench's sine, sample n taken at n + slip."""
    phases = dynamic.phase_at_zero() + 2 * math.pi * dynamic.CYCLES * \
        (np.arange(count) + slip) / dynamic.RECORD
    return np.clip(np.floor(7.5 + 7.5 * np.sin(phases) / 0.944 + 0.5), 0, 15).astype(int)


def model_record(converter, slip=0):
    """A model record one sample longer at each end, its sample n + 1 + slip being sample n."""
    return sine_codes(len(converter) + 2, slip=-1 - slip)


def include_values(text):
    words = [word for word in text.replace("=", " ").split() if word != ".param"]
    return {name: float(value) for name, value in zip(words[::2], words[1::2])}


# ------------------------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------------------------

def test_record_near_nyquist_with_distinct_phases():
    assert dynamic.CYCLES == 37
    assert dynamic.FREQUENCY == pytest.approx(48.684e6, rel=1e-4)
    phases = (dynamic.CYCLES * np.arange(dynamic.RECORD) + dynamic.PHASE_OFFSET) \
        / dynamic.RECORD % 1
    values = np.round(np.sin(2 * np.pi * phases), 9)
    assert len(set(values)) == dynamic.RECORD


@pytest.mark.parametrize("count, parts", [(36, 3), (32, 3), (40, 4), (5, 5)])
def test_parts_cover_the_record_once(count, parts):
    layout = dynamic.plan(count, parts)
    assert len(layout) == parts
    assert layout[0][0] == 0
    for (first, size), (next_first, _) in zip(layout, layout[1:]):
        assert first + size == next_first
    assert sum(size for _, size in layout) == count
    assert max(size for _, size in layout) - min(size for _, size in layout) <= 1


def test_more_parts_than_samples_fail():
    with pytest.raises(DynamicError):
        dynamic.plan(2, 3)


def test_each_part_samples_the_record_sine():
    amplitude = dynamic.SINE_AMPLITUDE
    for first, count in dynamic.plan():
        text = dynamic.sine_include(first, count)
        values = include_values(text)
        frequency = values["frequency"]
        phase = math.radians(values["phase"])
        edges = dynamic.FIRST_EDGE + dynamic.PERIOD * (dynamic.LEAD + np.arange(count))
        local = np.sin(2 * np.pi * frequency * edges + phase)
        record = np.sin(dynamic.phase_at_zero() + 2 * np.pi * dynamic.CYCLES
                        * (first + np.arange(count)) / dynamic.RECORD)
        assert amplitude * local == pytest.approx(amplitude * record, abs=1e-9)
        stop = values["tstop"]
        assert stop > edges[-1] + dynamic.LATENCY * dynamic.PERIOD + dynamic.READ_DELAY


def test_clock_delay_is_the_median_over_parts():
    grid = dynamic.FIRST_EDGE + dynamic.PERIOD * np.arange(5)
    edges = [grid + 80e-12, grid[:3] + np.array([70e-12, 80e-12, 90e-12])]
    assert dynamic.clock_delay(edges) == pytest.approx(80e-12)


# ------------------------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------------------------

def test_same_records_agree():
    converter = sine_codes(36)
    slip, differences = dynamic.align(model_record(converter), converter)
    assert slip == 0
    assert dynamic.agreement(differences) == (0, 0.0)


def test_two_codes_apart_on_one_sample():
    converter = sine_codes(36)
    model = model_record(converter)
    model[1 + 7] += 2 if model[1 + 7] < 14 else -2
    slip, differences = dynamic.align(model, converter)
    assert slip == 0
    largest, share = dynamic.agreement(differences)
    assert largest == 2
    assert share == pytest.approx(1 / 36)
    assert np.nonzero(differences)[0].tolist() == [7]


@pytest.mark.parametrize("shift", [-1, 1])
def test_latency_slip_of_one_sample_is_found(shift):
    converter = sine_codes(36)
    slip, differences = dynamic.align(model_record(converter, shift), converter)
    assert slip == shift
    assert dynamic.agreement(differences) == (0, 0.0)


def test_slipped_record_without_alignment_disagrees():
    converter = sine_codes(36)
    _, differences = dynamic.align(model_record(converter, 1), converter, max_slip=1)
    unaligned = np.abs(model_record(converter, 1)[1:-1] - converter)
    assert dynamic.agreement(differences)[1] == 0.0
    assert dynamic.agreement(unaligned)[1] > 0.5


def test_tie_keeps_the_nominal_latency():
    converter = np.full(36, 8)
    slip, _ = dynamic.align(np.full(38, 8), converter)
    assert slip == 0


def test_record_lengths_must_match():
    with pytest.raises(DynamicError, match="model samples"):
        dynamic.align(np.zeros(36, dtype=int), np.zeros(36, dtype=int))
    with pytest.raises(DynamicError, match="no converter samples"):
        dynamic.align(np.zeros(2, dtype=int), np.zeros(0, dtype=int))


def test_no_samples_give_no_figure():
    with pytest.raises(DynamicError):
        dynamic.agreement([])


# ------------------------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus not installed")
@pytest.mark.parametrize("delay", [0.0, 150e-12])
def test_model_record_follows_both_poles_and_the_aperture(tmp_path, delay):
    # Ideal thresholds and no noise. VX has a flat pole of (100 + 900) Ohm x 1 pF = 1 ns on VIN,
    # the preamplifier another of 0.5 ns, linear over any input, and the comparators take it
    # 0.3 ns after each edge.
    params = {f"threshold_{k}": 0.7 + (k - 0.5) * 0.025 for k in range(1, 16)}
    params.update(t0_ns=1.0, tau_ns=0.08, v1_mv=8.0, setup_ns=0.35, noise_mv=0.0, dynamics=1,
                  rsource_vin_ohm=100.0, rsource_vtest_ohm=50.0, preamp_tau_ns=0.5,
                  aperture_ns=0.3, preamp_limit_mv=1e6)
    params.update({f"tap_drag_{direction}_ns_{k}": 0.0 for k in range(1, 16)
                   for direction in ("rise", "fall")}, tap_drag_tau_ns=0.6)
    for k, level in enumerate((0.6, 0.9, 1.2), start=1):
        params.update({f"pole_v_{k}": level, f"ron_vin_ohm_{k}": 900.0,
                       f"ron_vtest_ohm_{k}": 950.0, f"cvx_rise_ff_{k}": 1000.0,
                       f"cvx_fall_ff_{k}": 1000.0})
    path = tmp_path / "model.params"
    model_parameters.write_parameters(params, path)
    model = dynamic.model_run(tmp_path, path, 1, delay)
    assert len(model) == dynamic.RECORD + 2 * dynamic.MAX_SLIP

    omega = 2 * math.pi * dynamic.FREQUENCY
    lag = math.atan(omega * 1e-9) + math.atan(omega * 0.5e-9)
    gain = math.cos(math.atan(omega * 1e-9)) * math.cos(math.atan(omega * 0.5e-9))
    samples = np.arange(-dynamic.MAX_SLIP, dynamic.RECORD + dynamic.MAX_SLIP)
    vx = dynamic.SINE_CENTRE + dynamic.SINE_AMPLITUDE * gain * np.sin(
        dynamic.phase_at_zero() + omega * (samples * dynamic.PERIOD + delay + 0.3e-9) - lag)
    expected = np.clip(np.floor((vx - 0.7) / 0.025 + 0.5), 0, 15).astype(int)
    assert np.abs(np.asarray(model) - expected).max() <= 1
    assert np.count_nonzero(np.asarray(model) - expected) <= 1
