#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# cpu_table.py                 CPU time of each bench from run logs
# ------------------------------------------------------------------------------------------------
"""Prints a Markdown table of the CPU time that each bench took in finished `signoff run`s.

    python3 benches/cpu_table.py build/signoff/unawin build/signoff/unawin_core

Every run of a bench prints its own cpu_s: a deck in run.log (benches/cpu.inc), a command in
command.log. The spec stage leaves its runs in OUT/spec/BENCH/POINT, and each planted fault (and
a clean run that a fault may need) in OUT/faults/FAULT/run/spec/BENCH/POINT.
"""

import re
import sys
from pathlib import Path

CPU = re.compile(r"(?<!\w)cpu_s\s*=\s*(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------

def cpu_seconds(log):
    """The one cpu_s that a run's log holds, or TableError."""
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{log}: {error.strerror}") from None
    found = [match[1].strip() for match in map(CPU.search, text.split("\n")) if match]
    if len(found) != 1:
        raise TableError(f"{log}: expected one cpu_s line, found {len(found)}")
    if not NUMBER.fullmatch(found[0]) or float(found[0]) < 0:
        raise TableError(f"{log}: cpu_s is not a number of seconds: '{found[0]}'")
    return float(found[0])


def run_log(folder):
    """command.log of a command bench's run, else run.log of a deck's."""
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise TableError(f"{folder}: no command.log or run.log")


def stages(out):
    """(stage, spec folder) of one configuration's output tree."""
    found = [("spec", out / "spec")] if (out / "spec").is_dir() else []
    found += [("faults", spec) for spec in sorted(out.glob("faults/*/run/spec")) if spec.is_dir()]
    if not found:
        raise TableError(f"{out}: no spec folder, so no finished signoff run")
    return found


def collect(outs):
    """{(configuration, bench): {"runs": n, "spec": s, "faults": s}}, and the errors met."""
    table, errors = {}, []
    for out in map(Path, outs):
        try:
            found = stages(out)
        except TableError as error:
            errors.append(str(error))
            continue
        for stage, spec in found:
            for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
                entry = table.setdefault((out.name, folder.parent.name),
                                         {"runs": 0, "spec": 0.0, "faults": 0.0})
                try:
                    seconds = cpu_seconds(run_log(folder))
                except TableError as error:
                    errors.append(str(error))
                    continue
                entry["runs"] += 1
                entry[stage] += seconds
    return table, errors


# ------------------------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------------------------

def markdown(table):
    """Rows by configuration and bench, then the sums, in CPU-minutes."""
    lines = ["| Configuration | Bench | Runs | Spec (CPU-min) | Faults (CPU-min) | Total (CPU-min) |",
             "|---|---|---:|---:|---:|---:|"]
    sums = {"runs": 0, "spec": 0.0, "faults": 0.0}
    for (configuration, bench), entry in sorted(table.items()):
        lines.append(f"| {configuration} | {bench} | {entry['runs']} | {entry['spec'] / 60:.1f} | "
                     f"{entry['faults'] / 60:.1f} | {(entry['spec'] + entry['faults']) / 60:.1f} |")
        for key in sums:
            sums[key] += entry[key]
    lines.append(f"| all | all | {sums['runs']} | {sums['spec'] / 60:.1f} | {sums['faults'] / 60:.1f} | "
                 f"{(sums['spec'] + sums['faults']) / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: cpu_table.py OUT [OUT ...], each the folder of one signoff run",
              file=sys.stderr)
        return 2
    table, errors = collect(argv[1:])
    for error in errors:
        print(f"cpu_table: {error}", file=sys.stderr)
    if errors:
        return 1
    print(markdown(table))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
