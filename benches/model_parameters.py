#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# model_parameters.py          block runs behind the model's parameters
# ------------------------------------------------------------------------------------------------
"""Parameters of the real-number model (model/unawin_adc_model.sv) from block simulations at one
corner and mismatch draw, run through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and its runner.

    threshold_k    the array deck (benches/array.sp), bisected in fewer steps
    t0, tau, V1    two more probes of the array deck, each slice at its own overdrive v beyond
                   its trip point, give decision times td(v) of a rising Q. The odd slices
                   decide at 2 and 6 mV, the even ones at 6 and 50 mV:
                       tau = mean over odd slices of (td(2 mV) - td(6 mV)) / ln 3
                       a   = mean over 2 and 6 mV of td(v) + tau ln(v / 1 mV)
                       t0  = median td(50 mV)
                       V1  = 1 mV exp((a - t0) / tau)
    VX pole        on-resistance of the selected gate in each mode (the mux alone), and the
                   whole VX load of unawin_adc (mux, fifteen slices, VX wire), both against VX
    noise          an estimate: the output noise of the preamplifier on its ladder tap referred to
                   VX by its gain, the latch pair's white noise S over an integration as short as
                   tau, which bounds it from above, and kT/C of the VX load C(VX) at T8:
                       noise^2 = (onoise / gain)^2 + S / (tau gain^2) + k T / C(VX)
    tau_pre        benches/model/aperture.sp, the preamp bench's method: an AC run of one slice at
                   its trip point, VX and its tap driven ideally and the latch in reset, gives
                   tau_pre = 1 / (2 pi f_3dB) of (OUTP - OUTN) / VX
    L              the same deck's DC sweep of VX about the trip point: the preamplifier's output
                   limits at G L, G being its gain at the trip point, so
                       L = (OUTP - OUTN at +150 mV  -  the same at -150 mV) / (2 G)
    t_ap           the same deck: VX ramps at 15 mV/ns through the slice's own trip point,
                   VX(t) = trip + s (t - t_edge - d), and d is bisected to d* where the decision
                   flips. The model's limited preamplifier, y' = (L tanh(x / L) - y) / tau_pre,
                   crosses zero a lag delta(s) after its input does on the same ramp, so
                   t_ap = d* + delta(15 mV/ns), the mean of both ramps. A ramp at the dynamic
                   record's steepest slope checks it: d* there should be t_ap - delta(57.8 mV/ns).
    tap drag       benches/model/tap_drag.sp: VIN ramps up and down at 60 mV/ns through the whole
                   converter with CLK low. After the rising ramp the taps' summed excursion
                   decays as exp(-t / tau_drag), and with D the slope of VX through tau_drag,
                       lambda_k = (V(T_k) - V(T_k) before the ramp) / D   as VX crosses T_k,
                   once rising and once falling.
"""

import math
import os
import re
import resource
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

# the bench scripts beside this one, and the project's package from its own tree
for _folder in (Path(__file__).resolve().parent, Path(__file__).resolve().parent.parent):
    if str(_folder) not in sys.path:
        sys.path.insert(0, str(_folder))

from array_linearity import ArrayError, read_log  # noqa: E402
from on_schematic import BenchError, deck_text, figures_from_log  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
DECKS  = ROOT / "benches" / "model"
SLICES = 15

# The array deck takes 70 to 100 s at ss_n40C_1v62 with 10 bisection steps, about 9 s a step.
# Five leave each threshold within 0.63 mV (0.025 LSB) of its trip point.
ARRAY_STEPS = 5

# VX levels of benches/model/vx_load.sp, 0.58 to 1.22 V
POLE_POINTS = 17

# Bisection bounds of benches/model/aperture.sp around CLK's edge
CROSSING_WINDOW_NS = (-1.5, 1.0)

# benches/model/tap_drag.sp: the two ramps, and the window 1.5 to 3.5 ns after the rising one has
# stopped over which the taps' excursion decays. With VX below every tap after the falling ramp,
# the excursion overshoots and rings, so that decay is not fitted.
DRAG_RAMPS_NS  = ((5.0, 14.333), (24.333, 33.667))
DRAG_BEFORE_NS = (4.0, 4.9)
DRAG_DECAY_NS  = (1.5, 3.5)
DRAG_GRID_NS   = 0.005

# Setup of sky130_fd_sc_hd__dfxtp_1 for a falling D with sharp edges, the larger of the two, in
# the kit's ss_n40C_1v60 Liberty.
SETUP_NS = 0.35

RTL = [
    ROOT / "model" / "unawin_adc_model.sv",
    ROOT / "rtl" / "unawin_encoder.sv",
    ROOT / "rtl" / "unawin_histogram.sv",
    ROOT / "rtl" / "unawin_digital.sv",
]

SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")

VVP_ERROR = re.compile(r"^(FATAL|ERROR|VVP ERROR)|\bsorry:", re.M)
NAME_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE value such as 100, 1k or 2.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def source_resistances(harness=None):
    """(VIN, VTEST) source resistances in Ohm, as the converter harness sets them."""
    text = (harness or ROOT / "benches" / "adc_harness.inc").read_text()
    values = []
    for name in ("Rvin", "Rvtest"):
        found = re.findall(rf"(?mi)^{name}\s+\S+\s+\S+\s+(\S+)", text)
        if len(found) != 1:
            raise ModelError(f"expected one {name} in the converter harness, found {len(found)}")
        values.append(spice_number(found[0]))
    return tuple(values)


def with_vx_port(text):
    """unawin_adc renamed unawin_adc_vx, with its internal VX net brought out as a last port."""
    lines = text.split("\n")
    heads = [i for i, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+unawin_adc\s", line)]
    ends = [i for i, line in enumerate(lines) if re.match(r"(?i)^\.ends\s+unawin_adc\s*$", line)]
    if len(heads) != 1 or len(ends) != 1:
        raise ModelError("unawin_adc is not one .subckt ... .ends unawin_adc")
    body = "\n".join(lines[heads[0]:ends[0]])
    if not re.search(r"(?m)^X\S*mux\s+(\S+\s+){3}vx\s", body):
        raise ModelError("the mux output of unawin_adc is not the net vx")
    last = heads[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    lines[heads[0]] = re.sub(r"(?i)unawin_adc", "unawin_adc_vx", lines[heads[0]], count=1)
    lines[last] += " vx"
    lines[ends[0]] = ".ends unawin_adc_vx"
    return "\n".join(lines)


def latch_pair(latch=None):
    """The latch's input device XMinp as a lone device between pair_d, pair_g and AVSS."""
    text = (latch or ROOT / "analog" / "unawin_latch.spice").read_text()
    found = [line.split() for line in text.split("\n") if re.match(r"(?i)^XMinp\s", line)]
    if len(found) != 1 or len(found[0]) < 7:
        raise ModelError("unawin_latch has no single XMinp device line")
    return " ".join(["XMlatchpair", "pair_d", "pair_g", "0", "0", *found[0][5:]])


def write_deck(folder, stem, text, header, netlist):
    """Deck stem.sp in folder: the corner's header, the cells, then text (a runtime copy)."""
    sources = folder / "decks"
    sources.mkdir(exist_ok=True)
    source = sources / f"{stem}.sp"
    source.write_text(text)
    deck = folder / f"{stem}.sp"
    try:
        deck.write_text(deck_text(source, header, netlist, schematics=()))
    except BenchError as error:
        raise ModelError(str(error)) from None
    return deck


def signoff_environment(bench, nominal_seed=1):
    """(run folder, header, netlist, seed) from signoff's variables, or an exit that names the
    one missing. The nominal draw has no seed and takes nominal_seed."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        seed = int(os.environ.get("SIGNOFF_SEED") or nominal_seed)
    except KeyError as missing:
        sys.exit(f"{bench}: {missing.args[0]} is not set")
    except ValueError:
        sys.exit(f"{bench}: SIGNOFF_SEED is not a number: {os.environ['SIGNOFF_SEED']}")
    return folder, header, netlist, seed


def run_deck(deck):
    """ngspice's log of the deck, or ModelError on a failed run or an error line."""
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(text)
    if result.returncode != 0:
        raise ModelError(f"{deck.name}: ngspice exited with {result.returncode}")
    check_log(deck.name, text)
    return text


def check_log(name, text):
    try:
        figures_from_log(text, [])
    except BenchError as error:
        raise ModelError(f"{name}: {error}") from None


def figures(name, text, names):
    try:
        return figures_from_log(text, names)
    except BenchError as error:
        raise ModelError(f"{name}: {error}") from None


# ------------------------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------------------------

def array_deck(steps=ARRAY_STEPS):
    """benches/array.sp bisected in steps, with array_decision.inc run after its search."""
    text = (ROOT / "benches" / "array.sp").read_text()
    pattern = r"(?m)^set search_steps = \d+$"
    if len(re.findall(pattern, text)) != 1 or len(re.findall(r"(?m)^\.endc\s*$", text)) != 1:
        raise ModelError("benches/array.sp does not set search_steps once in one .control")
    text = re.sub(pattern, f"set search_steps = {steps}", text)
    return re.sub(r"(?m)^\.endc\s*$", ".include benches/model/array_decision.inc\n.endc", text)


def thresholds_from_log(text):
    try:
        vrefb, thresholds, vreft = read_log(text)
    except ArrayError as error:
        raise ModelError(f"array: {error}") from None
    params = {f"threshold_{k}": level for k, level in enumerate(thresholds, start=1)}
    params["vrefb_pin"] = vrefb
    params["vreft_pin"] = vreft
    return params


# ------------------------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------------------------

def decision_from_log(text):
    """t0_ns, tau_ns and v1_mv from the array deck's two decision probes."""
    names = [f"decision_{unit}_{point}" for point in range(1, 2 * SLICES + 1)
             for unit in ("mv", "ns")]
    values = figures("array decision", text, names)
    overdrive = np.array([values[f"decision_mv_{point}"] for point in range(1, 2 * SLICES + 1)])
    delay = np.array([values[f"decision_ns_{point}"] for point in range(1, 2 * SLICES + 1)])
    odd = np.arange(0, SLICES, 2)
    even = np.arange(1, SLICES, 2)
    expected = np.zeros(2 * SLICES)
    expected[odd], expected[even] = 2, 6
    expected[SLICES + odd], expected[SLICES + even] = 6, 50
    if not np.array_equal(overdrive, expected):
        raise ModelError("array decision: the probes' overdrives are not 2, 6 and 50 mV")
    if not np.all(delay > 0):
        raise ModelError("array decision: Q moved before the clock edge")

    tau = float(np.mean(delay[odd] - delay[SLICES + odd]) / math.log(3))
    if not tau > 0:
        raise ModelError(f"array decision: no faster decision at 6 mV than at 2 mV ({delay})")
    slope = overdrive < 10
    intercept = float(np.mean(delay[slope] + tau * np.log(overdrive[slope])))
    t0 = float(np.median(delay[overdrive == 50]))
    return {"t0_ns": t0, "tau_ns": tau, "v1_mv": math.exp((intercept - t0) / tau)}


# ------------------------------------------------------------------------------------------------
# VX pole
# ------------------------------------------------------------------------------------------------

def read_sweep(path):
    """(VX, Ron) columns that wrdata wrote, VX rising."""
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n")[1:] if line.strip()]
        table = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise ModelError(f"{Path(path).name}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 2:
        raise ModelError(f"{Path(path).name}: expected sweep, VX and Ron columns")
    vx, ron = table[:, 1], table[:, 2]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(vx) > 0)):
        raise ModelError(f"{Path(path).name}: VX does not rise along the sweep")
    return vx, ron


def vx_loads(load_log):
    """(VX levels, rising load, falling load) in V and fF from the VX load deck's log."""
    names = [f"{kind}_{k}" for k in range(1, POLE_POINTS + 1)
             for kind in ("load_v", "load_rise_ff", "load_fall_ff")]
    values = figures("vx_load", load_log, names)
    levels, rising, falling = (np.array([values[f"{kind}_{k}"] for k in range(1, POLE_POINTS + 1)])
                               for kind in ("load_v", "load_rise_ff", "load_fall_ff"))
    if not np.all(np.diff(levels) > 0):
        raise ModelError("vx_load: the VX levels do not rise")
    for name, loads in (("rising", rising), ("falling", falling)):
        if not (np.all(np.isfinite(loads)) and np.all(loads > 0)):
            raise ModelError(f"vx_load: a {name} load is not positive")
    return levels, rising, falling


def pole_table(load_log, sweep_vin, sweep_vtest):
    """The pole table on the load run's VX levels, with each gate's Ron interpolated there."""
    levels, rising, falling = vx_loads(load_log)
    params = {}
    for k, level in enumerate(levels, start=1):
        params[f"pole_v_{k}"] = float(level)
        params[f"cvx_rise_ff_{k}"] = float(rising[k - 1])
        params[f"cvx_fall_ff_{k}"] = float(falling[k - 1])
    for mode, (vx, ron) in (("vin", sweep_vin), ("vtest", sweep_vtest)):
        if vx[0] > levels[0] or vx[-1] < levels[-1]:
            raise ModelError(f"mux_ron: the {mode} sweep spans VX {vx[0]:.3f} to {vx[-1]:.3f} V, "
                             f"short of {levels[0]:.2f} to {levels[-1]:.2f} V")
        for k, value in enumerate(np.interp(levels, vx, ron), start=1):
            params[f"ron_{mode}_ohm_{k}"] = float(value)
    for name, value in params.items():
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"VX pole: {name} = {value}")
    return params


# ------------------------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------------------------

RESISTOR_NOISE = re.compile(r"(?m)^onoise_total_r\.(\S+?)\s*=\s*(\S+)\s*$")
BOLTZMANN      = 1.380649e-23

# The preamplifier's poly loads carry 7 to 9 % of its output noise power at the four corners. A
# share under 2 % means the resistors went silent in .noise, and the ladder's noise with them.
MIN_RESISTOR_SHARE = 0.02


def noise_from_log(text, tau_ns, cvx_ff):
    """Input-referred noise estimate (mV rms) of one slice, its parts, and the loads' share.

    The ladder's noise is part of the preamplifier's, as the deck puts the slice on a real tap.
    kT/C of the VX load is the 4kTR of the mux and source resistance over the VX pole's noise
    bandwidth, and is added by hand because the deck drives VX ideally. It is taken whole, though
    the preamplifier's pole filters part of it.
    """
    values = figures("noise", text, ["preamp_gain", "preamp_output_noise_v",
                                     "pair_noise_density_v", "temperature_c"])
    gain = values["preamp_gain"]
    if not gain > 1:
        raise ModelError(f"noise: preamplifier gain {gain}")
    if not tau_ns > 0:
        raise ModelError(f"noise: regeneration time constant {tau_ns} ns")
    if not cvx_ff > 0:
        raise ModelError(f"noise: VX load {cvx_ff} fF")

    resistors = {name: float(value) ** 2 for name, value in RESISTOR_NOISE.findall(text)
                 if not name.endswith(("_thermal", "_1overf"))}
    loads = sum(power for name, power in resistors.items() if name.startswith("xslice.xpreamp."))
    ladder = sum(power for name, power in resistors.items() if name.startswith("xladder."))
    share = loads / values["preamp_output_noise_v"] ** 2
    if not share >= MIN_RESISTOR_SHARE:
        raise ModelError(f"noise: the preamplifier's loads carry {share:.2%} of the output noise "
                         "power, so the poly resistors made no noise")
    if not ladder > 0:
        raise ModelError("noise: the ladder made no noise, so the slice is not on its tap")

    preamp = values["preamp_output_noise_v"] / gain
    latch = math.sqrt(values["pair_noise_density_v"] ** 2 / (tau_ns * 1e-9)) / gain
    kelvin = values["temperature_c"] + 273.15
    vx = math.sqrt(BOLTZMANN * kelvin / (cvx_ff * 1e-15))
    return {
        "noise_mv": math.sqrt(preamp ** 2 + latch ** 2 + vx ** 2) * 1e3,
        "noise_preamp_mv": preamp * 1e3,
        "noise_ladder_mv": math.sqrt(ladder) / gain * 1e3,
        "noise_latch_mv": latch * 1e3,
        "noise_vx_mv": vx * 1e3,
        "noise_resistor_share": share,
    }


# ------------------------------------------------------------------------------------------------
# Preamplifier pole and aperture delay
# ------------------------------------------------------------------------------------------------

def preamp_limit_from_record(path):
    """preamp_limit_mv and preamp_dc_gain from the deck's DC sweep of VX about the trip point."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{Path(path).name}: {error}") from None
    if table.shape[1] < 3 or len(table) < 20:
        raise ModelError(f"{Path(path).name}: expected the sweep, VX - tap and the output")
    overdrive, output = table[:, -2], table[:, -1]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(overdrive) > 0)):
        raise ModelError(f"{Path(path).name}: VX - tap does not rise along the sweep")
    if not (overdrive[0] < -0.1 and overdrive[-1] > 0.1):
        raise ModelError(f"{Path(path).name}: the sweep does not reach 100 mV on both sides")
    centre = int(np.argmin(np.abs(overdrive)))
    low, high = max(centre - 1, 0), min(centre + 1, len(overdrive) - 1)
    gain = (output[high] - output[low]) / (overdrive[high] - overdrive[low])
    swing = (output[-1] - output[0]) / 2
    if not (gain > 1 and swing > 0):
        raise ModelError(f"{Path(path).name}: gain {gain} and swing {swing} V at the trip point")
    return {"preamp_limit_mv": swing / gain * 1e3, "preamp_dc_gain": float(gain)}


def limited_lag(tau_ns, limit_mv, slope_mv_ns, span_mv=60.0, step_ns=0.001):
    """Delay (ns) of the model's limited preamplifier crossing zero behind its input, on a ramp at
    slope_mv_ns from span_mv below the trip point, settled there first."""
    if not (tau_ns > 0 and limit_mv > 0 and slope_mv_ns > 0 and span_mv > 0):
        raise ModelError(f"limited lag of tau {tau_ns} ns, L {limit_mv} mV, slope {slope_mv_ns}")
    decay = math.exp(-step_ns / tau_ns)
    time = np.arange(0.0, span_mv / slope_mv_ns + 10 * tau_ns, step_ns)
    drive = limit_mv * np.tanh((slope_mv_ns * time - span_mv) / limit_mv)
    output = drive[0]
    for index in range(1, len(time)):
        rate = (drive[index] - drive[index - 1]) / step_ns
        settled = drive[index] - rate * tau_ns
        output = settled + (output - drive[index - 1] + rate * tau_ns) * decay
        if output >= 0:
            return float(time[index] - span_mv / slope_mv_ns)
    raise ModelError("limited lag: the preamplifier does not cross its trip point on the ramp")


def preamp_tau_from_log(text):
    """preamp_tau_ns from the aperture deck's AC run."""
    pole = figures("aperture", text, ["preamp_pole_hz"])["preamp_pole_hz"]
    if not pole > 0:
        raise ModelError(f"aperture: preamplifier pole {pole} Hz")
    return {"preamp_tau_ns": 1e9 / (2 * math.pi * pole), "preamp_pole_mhz": pole * 1e-6}


GENTLE_SLOPE_MV_NS = 15.0
STEEP_SLOPE_MV_NS  = 57.8


def aperture(crossings, preamp_tau_ns, limit_mv):
    """aperture_ns, each gentle ramp's own value and the steep ramps' departure from the model,
    from the crossings (ns) where the decision flips: rise, fall and, where the steep ramps ran,
    steep_rise and steep_fall."""
    if not preamp_tau_ns > 0:
        raise ModelError(f"aperture: preamplifier time constant {preamp_tau_ns} ns")
    low, high = CROSSING_WINDOW_NS
    for name, crossing in crossings.items():
        if not low + 0.01 < crossing < high - 0.01:
            raise ModelError(f"aperture: the {name} ramp flips the decision at {crossing} ns, "
                             f"at the end of its search from {low} to {high} ns")
    gentle = limited_lag(preamp_tau_ns, limit_mv, GENTLE_SLOPE_MV_NS)
    steep = limited_lag(preamp_tau_ns, limit_mv, STEEP_SLOPE_MV_NS)
    rise = crossings["rise"] + gentle
    fall = crossings["fall"] + gentle
    value = (rise + fall) / 2
    if not value > 0:
        raise ModelError(f"aperture: the slice takes VX {-value:.4f} ns before the clock edge "
                         "once the preamplifier's lag is taken out")
    params = {"aperture_ns": value, "aperture_rise_ns": rise, "aperture_fall_ns": fall,
              "aperture_lag_gentle_ns": gentle, "aperture_lag_steep_ns": steep}
    if "steep_rise" in crossings or "steep_fall" in crossings:
        measured = (crossings["steep_rise"] + crossings["steep_fall"]) / 2
        params["aperture_steep_error_ps"] = (measured - (value - steep)) * 1e3
    return params


def aperture_from_log(text, preamp_tau_ns, limit_mv, steep=True):
    names = {"rise": "crossing_rise_ns", "fall": "crossing_fall_ns"}
    if steep:
        names.update(steep_rise="crossing_steep_rise_ns", steep_fall="crossing_steep_fall_ns")
    values = figures("aperture", text, list(names.values()))
    return aperture({key: values[name] for key, name in names.items()}, preamp_tau_ns, limit_mv)


# ------------------------------------------------------------------------------------------------
# Tap drag
# ------------------------------------------------------------------------------------------------

def read_drag_record(path):
    """(time in ns, VX, taps as 15 rows) from the tap drag deck's wrdata."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{Path(path).name}: {error}") from None
    if table.shape[1] != 2 + SLICES or len(table) < 10:
        raise ModelError(f"{Path(path).name}: expected time, VX and {SLICES} taps")
    if not (np.all(np.isfinite(table)) and np.all(np.diff(table[:, 0]) > 0)):
        raise ModelError(f"{Path(path).name}: time does not rise or a value is not a number")
    return table[:, 0] * 1e9, table[:, 1], table[:, 2:].T


def lagged(signal, step, tau):
    """signal through a first-order lag tau, from zero, on a grid of the given step."""
    decay = math.exp(-step / tau)
    result = np.empty_like(signal)
    state = 0.0
    for index, value in enumerate(signal):
        state = value + (state - value) * decay
        result[index] = state
    return result


def drag_decay(time, excursion, start):
    """Time constant (ns) of the summed excursion's decay in the window after start."""
    window = (time >= start + DRAG_DECAY_NS[0]) & (time <= start + DRAG_DECAY_NS[1])
    size = np.abs(excursion[window])
    if window.sum() < 10 or not np.all(size > 0):
        raise ModelError("tap drag: no excursion to fit after the ramp")
    slope = np.polyfit(time[window], np.log(size), 1)[0]
    if not slope < 0:
        raise ModelError("tap drag: the taps' excursion does not decay after the ramp")
    return -1.0 / slope


def drag_from_record(time, vx, taps, thresholds):
    """tap_drag_tau_ns and tap_drag_rise_ns_k, tap_drag_fall_ns_k from the ramp record."""
    if len(thresholds) != SLICES or len(taps) != SLICES:
        raise ModelError(f"tap drag: expected {SLICES} thresholds and taps")
    grid = np.arange(time[0], time[-1], DRAG_GRID_NS)
    level = np.interp(grid, time, vx)
    before = (grid >= DRAG_BEFORE_NS[0]) & (grid <= DRAG_BEFORE_NS[1])
    excursion = []
    for tap in taps:
        trace = np.interp(grid, time, tap)
        excursion.append(trace - trace[before].mean())
    excursion = np.array(excursion)

    total = excursion.sum(axis=0)
    tau = drag_decay(grid, total, DRAG_RAMPS_NS[0][1])
    slope = lagged(np.gradient(level, DRAG_GRID_NS), DRAG_GRID_NS, tau)

    params = {"tap_drag_tau_ns": tau}
    for (start, stop), direction in zip(DRAG_RAMPS_NS, ("rise", "fall")):
        span = (grid >= start) & (grid <= stop + 1.0)
        for k, threshold in enumerate(thresholds, start=1):
            beyond = (level >= threshold) if direction == "rise" else (level <= threshold)
            found = np.flatnonzero(span & beyond)
            if len(found) == 0:
                raise ModelError(f"tap drag: VX does not cross threshold_{k} on the "
                                 f"{'rising' if direction == 'rise' else 'falling'} ramp")
            index = found[0]
            if abs(slope[index]) < 1e-3:
                raise ModelError(f"tap drag: VX stands still at threshold_{k}")
            params[f"tap_drag_{direction}_ns_{k}"] = float(excursion[k - 1, index] / slope[index])
    for name, value in params.items():
        if not math.isfinite(value):
            raise ModelError(f"tap drag: {name} = {value}")
    return params


def load_at(params, level):
    """VX load (fF) of the pole table at a VX level, the mean of both directions."""
    count = sum(1 for name in params if re.fullmatch(r"pole_v_\d+", name))
    levels = [params[f"pole_v_{k}"] for k in range(1, count + 1)]
    loads = [(params[f"cvx_rise_ff_{k}"] + params[f"cvx_fall_ff_{k}"]) / 2
             for k in range(1, count + 1)]
    return float(np.interp(level, levels, loads))


# ------------------------------------------------------------------------------------------------
# All of it
# ------------------------------------------------------------------------------------------------

def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def timed(times, step):
    """Adds the step's CPU seconds to times (a dict, or None)."""
    start = cpu_seconds()
    try:
        yield
    finally:
        if times is not None:
            times[step] = times.get(step, 0.0) + cpu_seconds() - start


def measure(folder, header, netlist, times=None, steps=ARRAY_STEPS, steep=True):
    """Every model parameter for this corner and draw. Raises ModelError on any failed run."""
    params = measure_array(folder, header, netlist, times, steps)
    return measure_dynamics(folder, header, netlist, params, times, steep)


def measure_array(folder, header, netlist, times=None, steps=ARRAY_STEPS):
    """Thresholds, ladder pins and decision time from the array deck."""
    params = {}
    with timed(times, "array"):
        log = run_deck(write_deck(Path(folder), "array", array_deck(steps), str(header),
                                  str(netlist)))
        params.update(thresholds_from_log(log))
        params.update(decision_from_log(log))
    return params


def aperture_deck(steep=True):
    """benches/model/aperture.sp, without its steep ramps' check unless steep."""
    text = (DECKS / "aperture.sp").read_text()
    if text.count("\nforeach run 1 2 3 4\n") != 1:
        raise ModelError("benches/model/aperture.sp does not run its ramps as foreach run 1 2 3 4")
    return text if steep else text.replace("\nforeach run 1 2 3 4\n", "\nforeach run 1 2\n")


def converter_deck(folder, stem, header, netlist):
    """Deck stem.sp of benches/model with unawin_adc_vx and the harness's source resistances."""
    rsource_vin, rsource_vtest = source_resistances()
    adc = folder / "decks" / "unawin_adc_vx.spice"
    adc.parent.mkdir(exist_ok=True)
    adc.write_text(with_vx_port((ROOT / "analog" / "unawin_adc.spice").read_text()))
    title, body = (DECKS / f"{stem}.sp").read_text().split("\n", 1)
    text = "\n".join([title, f'.include "{adc}"',
                      f".param rsource_vin = {rsource_vin} rsource_vtest = {rsource_vtest}", body])
    return write_deck(folder, stem, text, header, netlist)


def noise_params(folder, header, netlist, tau_ns, cvx_ff):
    """The noise estimate from benches/model/noise.sp with the latch's input pair added."""
    text = (DECKS / "noise.sp").read_text()
    if text.count("\n.control") != 1:
        raise ModelError("benches/model/noise.sp has no single .control")
    text = text.replace("\n.control", f"\n{latch_pair()}\n\n.control")
    deck = write_deck(folder, "noise", text, header, netlist)
    return noise_from_log(run_deck(deck), tau_ns, cvx_ff)


def measure_dynamics(folder, header, netlist, array_params, times=None, steep=True):
    """The array's parameters with the VX pole, noise, aperture and taps' drag added. The
    aperture deck's steep ramps, a check that no parameter rests on, run only when steep."""
    folder = Path(folder)
    header, netlist = str(header), str(netlist)
    params = dict(array_params)

    with timed(times, "pole"):
        sweeps = [folder / f"mux_ron_{mode}.txt" for mode in ("vin", "vtest")]
        for sweep in sweeps:
            sweep.unlink(missing_ok=True)
        deck = write_deck(folder, "mux_ron", (DECKS / "mux_ron.sp").read_text(), header, netlist)
        run_deck(deck)
        sweeps = [read_sweep(sweep) for sweep in sweeps]

        params.update(pole_table(run_deck(converter_deck(folder, "vx_load", header, netlist)),
                                 *sweeps))
        params["rsource_vin_ohm"], params["rsource_vtest_ohm"] = source_resistances()

    with timed(times, "noise"):
        params.update(noise_params(folder, header, netlist, params["tau_ns"],
                                   load_at(params, params["threshold_8"])))

    with timed(times, "aperture"):
        transfer = folder / "preamp_transfer.txt"
        transfer.unlink(missing_ok=True)
        deck = write_deck(folder, "aperture", aperture_deck(steep), header, netlist)
        log = run_deck(deck)
        params.update(preamp_tau_from_log(log))
        params.update(preamp_limit_from_record(transfer))
        params.update(aperture_from_log(log, params["preamp_tau_ns"], params["preamp_limit_mv"],
                                        steep))

    with timed(times, "drag"):
        record = folder / "tap_drag.txt"
        record.unlink(missing_ok=True)
        run_deck(converter_deck(folder, "tap_drag", header, netlist))
        thresholds = [params[f"threshold_{k}"] for k in range(1, SLICES + 1)]
        params.update(drag_from_record(*read_drag_record(record), thresholds))

    params["setup_ns"] = SETUP_NS
    params["dynamics"] = 1
    return params


def measure_without_dynamics(folder, header, netlist, times=None, steps=ARRAY_STEPS):
    """The array's parameters and the noise estimate, for the model with dynamics = 0. The VX
    load deck still runs, as kT/C needs C(VX) at T8, but the mux's on-resistance does not."""
    folder = Path(folder)
    header, netlist = str(header), str(netlist)
    params = measure_array(folder, header, netlist, times, steps)

    with timed(times, "vx_load"):
        log = run_deck(converter_deck(folder, "vx_load", header, netlist))
        levels, rising, falling = vx_loads(log)
        load = float(np.interp(params["threshold_8"], levels, (rising + falling) / 2))

    with timed(times, "noise"):
        params.update(noise_params(folder, header, netlist, params["tau_ns"], load))

    params["cvx_t8_ff"] = load
    params["setup_ns"] = SETUP_NS
    params["dynamics"] = 0
    return params


# ------------------------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------------------------

FILE_HEADER = """\
# unawin_adc_model parameters, one corner and mismatch draw
# noise_mv is an estimate from .noise and kT/C of VX: ngspice has no periodic noise analysis
# and its devices are silent in transient.
"""


def write_parameters(params, path):
    lines = [FILE_HEADER.rstrip("\n")]
    for name, value in params.items():
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise ModelError(f"parameter name {name!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ModelError(f"parameter {name} = {value!r} is not a finite number")
        lines.append(f"{name} = {value:.10g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = NAME_VALUE.match(line)
        if not match:
            raise ModelError(f"{path}:{number}: garbled line {line!r}")
        name = match[1]
        try:
            value = float(match[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is {value}")
        if name in params:
            raise ModelError(f"{path}:{number}: {name} given twice")
        params[name] = value
    return params


# ------------------------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------------------------

def run_model(testbench, folder, params_path, seed, plusargs=None):
    """Output of the model with unawin_digital and the testbench in Icarus."""
    testbench = Path(ROOT, testbench)
    folder = Path(folder)
    image = folder / f"{testbench.stem}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                            *map(str, RTL), str(testbench)], capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog: {(build.stdout + build.stderr).strip()}")

    if isinstance(plusargs, dict):
        plusargs = [f"+{name}={value}" for name, value in plusargs.items()]
    command = ["vvp", "-n", str(image), f"+params={Path(params_path).resolve()}",
               f"+seed={int(seed)}", *(plusargs or [])]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{testbench.stem}.log").write_text(text)
    if result.returncode != 0 or VVP_ERROR.search(text):
        problem = next((line for line in text.split("\n") if VVP_ERROR.search(line)), "")
        raise ModelError(f"{testbench.stem}: vvp exited with {result.returncode} {problem}".strip())
    return result.stdout
