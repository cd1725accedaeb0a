#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# on_schematic.py              a bench deck on the SPICE schematics
# ------------------------------------------------------------------------------------------------
"""Run a bench deck on the SPICE schematics of the bias, preamplifier and latch, and print the
named figures, each of which the deck must print exactly once.

    python3 benches/on_schematic.py benches/offset.sp offset_mv

The schematics are included ahead of $SIGNOFF_NETLIST because ngspice keeps the first definition
of a subcircuit, so a row stays on the schematic once the cells are drawn. The preamp bench needs
this because it reads device operating points (vdsat), which the extracted netlist renumbers.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ["unawin_bias", "unawin_preamp", "unawin_latch"]

# The deck's own includes nest relative paths (benches/, analog/), which ngspice finds through
# the project root on the source path.
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

# signoff's patterns for a worthless log, and a failed measure besides, because every figure here
# must come from this run
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error"
                   r"|timestep too small|no such command|is not a valid .* line, ignored"
                   r"|^\s*undefined parameter|unable to open|message: .*(failed to|cannot open|mismatched)"
                   r"|^\s*too (few|many) parameters for subcircuit|failed!", re.I)
INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------

def deck_text(deck, header, netlist, root=ROOT, schematics=SCHEMATICS):
    """The deck with the corner's header, the schematics (if any) first, and whole include paths."""
    lines = deck.read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        # ngspice reads the includes itself, so $ROOT there is an ngspice variable, as signoff's
        # own runs write the root in its place
        if line.strip().lower() == ".control":
            body += [line, f"setcs ROOT = '{root}'"]
            continue
        match = INCLUDE.match(line.strip())
        if match:
            path = os.path.expandvars(match[1])
            if "$" in path:
                raise BenchError(f"{deck.name}: unset variable in '{line.strip()}'")
            line = f'.include "{Path(root, path)}"'
        body.append(line)

    return "\n".join([
        f"UNAWIN {deck.stem} on the SPICE schematics" if schematics else f"UNAWIN {deck.stem}",
        f'.include "{header}"',
        *(f'.include "{root / "analog" / (name + ".spice")}"' for name in schematics),
        f'.include "{netlist}"',
        *body,
        ".end",
    ]) + "\n"


# ------------------------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------------------------

def figures_from_log(text, names):
    """{name: value} of the figures printed once each. Raises on an error line or a missing figure."""
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0]}")
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"expected one {name}, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        figures[name] = value
    return figures


# ------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv if argv is None else argv
    if len(argv) < 3:
        sys.exit("usage: on_schematic.py DECK FIGURE [FIGURE ...]")
    deck, names = Path(ROOT, argv[1]), argv[2:]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"on_schematic: {missing.args[0]} is not set")

    try:
        run = folder / f"{deck.stem}_schematic.sp"
        run.write_text(deck_text(deck, header, netlist))
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, env=environment,
                                capture_output=True, text=True)
        # "simulation(s) aborted" goes to stderr while ngspice still exits 0
        text = result.stdout + result.stderr
        (folder / f"{deck.stem}_schematic.log").write_text(text)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode}")
        figures = figures_from_log(text, names)
    except (BenchError, OSError) as error:
        sys.exit(f"on_schematic: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    sys.exit(main())
