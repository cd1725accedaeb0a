#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# offset_schematic.py          slice offset on the SPICE schematics
# ------------------------------------------------------------------------------------------------
"""Run the offset deck on the SPICE schematics of the preamplifier and latch, and print offset_mv.

The schematics are included ahead of $SIGNOFF_NETLIST because ngspice keeps the first definition
of a subcircuit, so the row stays on the schematic once the slice has a layout.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"
SCHEMATICS = ["unawin_preamp", "unawin_latch"]
FIGURE = "offset_mv"

# The deck's own includes nest relative paths (benches/, analog/), which ngspice finds through
# the project root on the source path.
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command"
                   r"|undefined parameter|unable to open|failed!", re.I)
INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------

def deck_text(deck, header, netlist, root=ROOT):
    """The offset deck with the corner's header, the schematics first, and whole include paths."""
    lines = deck.read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line.strip())
        if match:
            path = os.path.expandvars(match[1])
            if "$" in path:
                raise BenchError(f"{deck.name}: unset variable in '{line.strip()}'")
            line = f'.include "{Path(root, path)}"'
        body.append(line)

    return "\n".join([
        "UNAWIN offset on the SPICE schematics",
        f'.include "{header}"',
        *(f'.include "{root / "analog" / (name + ".spice")}"' for name in SCHEMATICS),
        f'.include "{netlist}"',
        *body,
        ".end",
    ]) + "\n"


# ------------------------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------------------------

def offset_from_log(text):
    """The single offset_mv that the deck printed. Raises on an error line or a missing figure."""
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0]}")
    found = re.findall(rf"(?m)^\s*{FIGURE}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"expected one {FIGURE}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{FIGURE} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise BenchError(f"{FIGURE} is {value}")
    return value


# ------------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"offset_schematic: {missing.args[0]} is not set")

    try:
        deck = folder / "offset_schematic.sp"
        deck.write_text(deck_text(DECK, header, netlist))
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                capture_output=True, text=True)
        (folder / "offset_schematic.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode}")
        value = offset_from_log(result.stdout)
    except (BenchError, OSError) as error:
        sys.exit(f"offset_schematic: {error}")

    print(f"{FIGURE} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
