#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# overrange.py                 first decision after an overrange sample
# ------------------------------------------------------------------------------------------------
"""Approaches each of the fifteen thresholds of the whole transistor converter on the first sample
after an overrange sample, from above (VIN at 1.20 V the sample before) and from below (0.60 V).

A case is a slice k and a direction. Its approach sample lies on the far side of the slice's trip
point from the array deck, by an offset o, so the slice's history pushes it towards the wrong
code. The case is right when the code is the one that the level gives with no history:

    expected  = k        when the level is above trip_k, else k - 1
    level     = trip_k - o lsb   from above,   trip_k + o lsb   from below
    lsb       = (V(VREFT) - V(VREFB)) / 16, from the ladder's own pins

shift   The thirty cases share one bisection of o over 0 to RANGE_LSB, one record of the whole
        converter a step, each case at its own probe. A case right at o has shifted by less than
        o. Its shift is the upper end of its bracket, so the first probe decides the row's bar
        exactly. A case never right is at least at the last probe and is printed at the edge.
count   One record holds every case at COUNT_LSB on the far side and again on the near side,
        and the codes that differ from the expected ones are counted.

Every record opens with LEAD samples at the centre of code 8, and every approach follows exactly
one overrange sample. An overrange sample that does not read 15 (or 0) voids the run, as does a
record that cannot be read.
"""

import sys
from pathlib import Path

import model_parameters
import thresholds
from thresholds import ThresholdError

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "overrange"

TAPS  = 15
CODES = 16

# ---- cases -------------------------------------------------------------------------------------
DIRECTIONS = ("above", "below")
OVERRANGE  = {"above": 1.20, "below": 0.60}
READS      = {"above": CODES - 1, "below": 0}

# Reset ends at 10 ns, so sample 0 is lost and sample 1 is the first overrange sample.
LEAD       = 1
LEAD_LEVEL = 0.9

# ---- bisection and count -----------------------------------------------------------------------
RANGE_LSB = 0.2
STEPS     = 2
COUNT_LSB = 0.1
SHIFT_BAR = 0.1
SIDES     = ("far", "near")

# ---- simulation --------------------------------------------------------------------------------
# The time step is set by the latches' regeneration, not by the bound: 1 ns costs 2 to 13 % less
# CPU than 200 ps and gives the same codes at tt_027C_1v80 and ss_125C_1v62. Seven array steps
# leave each trip point within 0.16 mV, against 0.63 mV at the model bench's five.
TRAN_STEP   = 1e-9
ARRAY_STEPS = 7

NOMINAL_SEED = thresholds.NOMINAL_SEED


class OverrangeError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------------------------

def cases(order=DIRECTIONS):
    """(k, direction) of every case, both directions of each slice in the given order."""
    if sorted(order) != sorted(DIRECTIONS):
        raise OverrangeError(f"order {order} is not both of {DIRECTIONS}")
    return [(k, direction) for k in range(1, TAPS + 1) for direction in order]


def approach_level(trip, direction, offset_lsb, lsb, far=True):
    """The approach sample's level, offset_lsb beyond trip on the far side, or the near side."""
    sign = -1 if direction == "above" else 1
    return trip + (sign if far else -sign) * offset_lsb * lsb


def expected_code(k, level, trip):
    return k if level > trip else k - 1


def record(approaches):
    """(levels, index of each approach sample) of a record of the given approach levels, each
    (direction, level), after the opening samples and each behind its own overrange sample."""
    levels = [LEAD_LEVEL] * LEAD
    indices = []
    for direction, level in approaches:
        levels.append(OVERRANGE[direction])
        indices.append(len(levels))
        levels.append(level)
    return levels, indices


def verdicts(codes, plan, trips, indices):
    """(right, codes) of each case of a record. plan holds (k, direction, level) a case."""
    if len(codes) != LEAD + 2 * len(plan) or len(indices) != len(plan):
        raise OverrangeError(f"{len(codes)} codes for {len(plan)} cases and {LEAD} lead-in samples")
    right, found = [], []
    for (k, direction, level), index in zip(plan, indices):
        if codes[index - 1] != READS[direction]:
            raise OverrangeError(f"the overrange sample at {OVERRANGE[direction]} V ahead of "
                                 f"slice {k} from {direction} reads {codes[index - 1]}")
        right.append(codes[index] == expected_code(k, level, trips[k - 1]))
        found.append(codes[index])
    return right, found


# ------------------------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------------------------

def start(count):
    """Brackets [low, high] in LSB of count cases: wrong at low (or none there), right at high."""
    return [[0.0, RANGE_LSB] for _ in range(count)]


def probes(brackets):
    return [(low + high) / 2 for low, high in brackets]


def narrow(brackets, right):
    """The brackets after one record, with right holding each case's verdict at its probe."""
    if len(right) != len(brackets):
        raise OverrangeError(f"{len(right)} verdicts for {len(brackets)} cases")
    narrowed = []
    for (low, high), verdict in zip(brackets, right):
        middle = (low + high) / 2
        narrowed.append([low, middle] if verdict else [middle, high])
    return narrowed


def shifts(brackets):
    """(shift, at the edge) of each case: the upper end of its bracket, and whether the case was
    right at no probe, so that its shift is at least the last probe."""
    return [(high, high >= RANGE_LSB) for _, high in brackets]


def worst(found, selected=None):
    """(shift, k, direction, at the edge) of the largest shift among the selected directions.
    found maps (k, direction) to (shift, at the edge)."""
    chosen = [(value, k, direction, edge) for (k, direction), (value, edge) in found.items()
              if selected is None or direction == selected]
    if not chosen:
        raise OverrangeError("no cases")
    return max(chosen, key=lambda item: (item[0], item[3], -item[1]))


# ------------------------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------------------------

def record_include(levels, step=TRAN_STEP):
    return thresholds.pwl_source(levels) + f".param tran_step = {step:.4e}\n"


def converter_run(levels, folder, header, netlist, step=TRAN_STEP):
    """Codes of the whole transistor converter, one a level, and the run's CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "converter_codes.txt").unlink(missing_ok=True)
    (folder / "record.inc").write_text(record_include(levels, step))
    thresholds.converter_deck(BENCH / "converter.sp", folder, header, netlist)
    log = (folder / "converter.log").read_text()
    cpu = model_parameters.figures("converter", log, ["cpu_s"])["cpu_s"]
    return thresholds.converter_codes(folder / "converter_codes.txt", len(levels)), cpu


def array_trips(folder, header, netlist, steps=ARRAY_STEPS):
    """(trip points, lsb, CPU seconds) from the array deck without its decision probes."""
    text = model_parameters.array_deck(steps)
    decision = ".include benches/model/array_decision.inc\n"
    if text.count(decision) != 1:
        raise OverrangeError("the array deck does not include its decision probes once")
    deck = model_parameters.write_deck(Path(folder), "array", text.replace(decision, ""),
                                       str(header), str(netlist))
    log = model_parameters.run_deck(deck)
    params = model_parameters.thresholds_from_log(log)
    faults = model_parameters.figures("array", log, ["search_faults", "cpu_s"])
    if faults["search_faults"] != 0:
        raise OverrangeError(f"the array deck reports {faults['search_faults']:.0f} search faults")
    trips = [params[f"threshold_{k}"] for k in range(1, TAPS + 1)]
    lsb = (params["vreft_pin"] - params["vrefb_pin"]) / CODES
    if not lsb > 0:
        raise OverrangeError(f"VREFT ({params['vreft_pin']:.6f} V) is not above VREFB "
                             f"({params['vrefb_pin']:.6f} V)")
    return trips, lsb, faults["cpu_s"]


def run_plan(plan, trips, folder, header, netlist, step=TRAN_STEP):
    """(right, codes, CPU seconds) of one record of the plan's cases."""
    levels, indices = record([(direction, level) for _, direction, level in plan])
    codes, cpu = converter_run(levels, folder, header, netlist, step)
    right, found = verdicts(codes, plan, trips, indices)
    return right, found, cpu


# ------------------------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------------------------

def measure_shift(folder, header, netlist, order=DIRECTIONS, step=TRAN_STEP):
    """(cases, brackets, probe history, trip points, lsb, CPU seconds by run) of the bisection."""
    trips, lsb, array_cpu = array_trips(folder, header, netlist)
    chosen = cases(order)
    brackets = start(len(chosen))
    history = [[] for _ in chosen]
    cpu = {"array": array_cpu}
    for number in range(1, STEPS + 1):
        offsets = probes(brackets)
        plan = [(k, direction, approach_level(trips[k - 1], direction, offset, lsb))
                for (k, direction), offset in zip(chosen, offsets)]
        right, codes, cpu[f"step{number}"] = run_plan(plan, trips, folder / f"step{number}",
                                                      header, netlist, step)
        for entry, offset, verdict, code in zip(history, offsets, right, codes):
            entry.append((offset, verdict, code))
        brackets = narrow(brackets, right)
    return chosen, brackets, history, trips, lsb, cpu


def measure_count(folder, header, netlist, order=DIRECTIONS, step=TRAN_STEP):
    """(plan with each case's side, right, codes, lsb, CPU seconds by run) of one record that
    holds every case at COUNT_LSB on the far side and then on the near side."""
    trips, lsb, array_cpu = array_trips(folder, header, netlist)
    sides = [(side, k, direction) for side in SIDES for k, direction in cases(order)]
    plan = [(k, direction, approach_level(trips[k - 1], direction, COUNT_LSB, lsb,
                                          far=side == "far"))
            for side, k, direction in sides]
    right, codes, cpu = run_plan(plan, trips, folder / "count", header, netlist, step)
    placed = [(side, k, direction, level) for (side, _, _), (k, direction, level)
              in zip(sides, plan)]
    return placed, right, codes, lsb, {"array": array_cpu, "count": cpu}


# ------------------------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------------------------

def report_shift(folder, chosen, brackets, history, trips, lsb, cpu):
    found = dict(zip(chosen, shifts(brackets)))
    with open(folder / "overrange.txt", "w") as table:
        table.write("slice  from   trip_v    " + "".join(f"probe{n}_lsb  code{n}  "
                                                         for n in range(1, STEPS + 1))
                    + "shift_lsb\n")
        for (k, direction), entry in zip(chosen, history):
            value, edge = found[(k, direction)]
            probed = "".join(f"{offset:10.4f}  {code:5d}{' ' if verdict else '*'} "
                             for offset, verdict, code in entry)
            table.write(f"{k:5d}  {direction:5s}  {trips[k - 1]:.6f}  {probed}"
                        f"{'>=' if edge else '  '}{value:.4f}\n")

    for (k, direction), (value, edge) in found.items():
        if edge:
            print(f"overrange: slice {k} from {direction} reads wrong at every probe, so its shift "
                  f"is at least {history[chosen.index((k, direction))][-1][0]:.4f} LSB",
                  file=sys.stderr)

    value, k, direction, _ = worst(found)
    print(f"shift_lsb = {value:.4f}")
    print(f"worst_slice = {k}")
    print(f"worst_from_above = {int(direction == 'above')}")
    for side in DIRECTIONS:
        value, k, _, _ = worst(found, side)
        print(f"shift_{side}_lsb = {value:.4f}")
        print(f"worst_slice_{side} = {k}")
    print(f"cases_over_bar = {sum(1 for value, _ in found.values() if value > SHIFT_BAR)}")
    print(f"cases_at_edge = {sum(1 for _, edge in found.values() if edge)}")
    print(f"resolution_lsb = {RANGE_LSB / 2 ** STEPS:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    report_cpu(cpu)


def report_count(folder, placed, right, codes, lsb, cpu):
    with open(folder / "overrange_count.txt", "w") as table:
        table.write("slice  from   side  level_v   code  right\n")
        for (side, k, direction, level), verdict, code in zip(placed, right, codes):
            table.write(f"{k:5d}  {direction:5s}  {side:4s}  {level:.6f}  {code:4d}  "
                        f"{'yes' if verdict else 'no'}\n")

    for (side, k, direction, level), verdict, code in zip(placed, right, codes):
        if not verdict:
            print(f"overrange_count: slice {k} from {direction}, {side} side at {level:.6f} V, "
                  f"reads {code}", file=sys.stderr)
    wrong = {side: sum(1 for (placed_side, *_), verdict in zip(placed, right)
                       if placed_side == side and not verdict) for side in SIDES}
    print(f"wrong_codes = {sum(wrong.values())}")
    for side, count in wrong.items():
        print(f"wrong_{side} = {count}")
    print(f"approaches = {len(right)}")
    print(f"offset_lsb = {COUNT_LSB:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    report_cpu(cpu)


def report_cpu(cpu):
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {model_parameters.cpu_seconds():.1f}")


def main(argv=None):
    argv = sys.argv if argv is None else argv
    if len(argv) != 2 or argv[1] not in ("shift", "count"):
        sys.exit("usage: overrange.py shift|count")
    mode = argv[1]
    name = "overrange" if mode == "shift" else "overrange_count"
    folder, header, netlist, _ = model_parameters.signoff_environment(name, NOMINAL_SEED)

    try:
        if mode == "shift":
            report_shift(folder, *measure_shift(folder, header, netlist))
        else:
            report_count(folder, *measure_count(folder, header, netlist))
    except (OverrangeError, ThresholdError, model_parameters.ModelError, OSError) as error:
        sys.exit(f"{name}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
