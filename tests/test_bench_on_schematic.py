# ------------------------------------------------------------------------------------------------
# test_bench_on_schematic.py    decks on the schematics: deck and log
# ------------------------------------------------------------------------------------------------

import os
import re
import stat

import pytest

import on_schematic
from on_schematic import BenchError, deck_text, figures_from_log

LOG_TAIL = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 312
q_before            =  4.402800e-07
Note: Simulation executed from .control section
"""


# ------------------------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------------------------

def offset_from_log(text):
    return figures_from_log(text, ["offset_mv"])["offset_mv"]


@pytest.mark.parametrize("printed", [-4.96094, 1.75781])
def test_offset_read_with_its_sign(printed):
    text = LOG_TAIL.replace("Note:", f"offset_mv = {printed}\nNote:")
    assert offset_from_log(text) == pytest.approx(printed, abs=1e-9)


def test_several_figures_keep_their_names():
    text = LOG_TAIL + "gain = 7.25\npole_mhz = 231.5\ntail_margin_v = 0.062\n"
    figures = figures_from_log(text, ["tail_margin_v", "gain"])
    assert figures == {"tail_margin_v": pytest.approx(0.062), "gain": pytest.approx(7.25)}


def test_one_missing_figure_among_several_fails():
    with pytest.raises(BenchError, match="expected one pole_mhz, found 0"):
        figures_from_log(LOG_TAIL + "gain = 7.25\n", ["gain", "pole_mhz"])


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="found 0"):
        offset_from_log(LOG_TAIL)


def test_two_figures_fail():
    with pytest.raises(BenchError, match="found 2"):
        offset_from_log(LOG_TAIL + "offset_mv = 1.0\noffset_mv = 2.0\n")


@pytest.mark.parametrize("value", ["1.2.3", "abc", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(BenchError):
        offset_from_log(LOG_TAIL + f"offset_mv = {value}\n")


@pytest.mark.parametrize("line", [
    "Error: offset: trip point outside the 20 mV search window",
    " meas tran q_before find v(q) at=11.5n failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
    "ngspice.c: simulation(s) aborted",
    "run simulation interrupted due to error!",
    "Error: unknown subckt: xpreamp vx t1 outp outn nbias avdd avss unawin_preamp",
    "Undefined parameter [lhalf]",
    "Too few parameters for subcircuit type \"unawin_slice\" (instance: xslice1)",
])
def test_error_line_fails_even_with_a_figure(line):
    with pytest.raises(BenchError, match="ngspice reported"):
        offset_from_log(LOG_TAIL + line + "\noffset_mv = 0.5\n")


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------

def write_deck(folder):
    deck = folder / "offset.sp"
    deck.write_text("UNAWIN offset: title\n"
                    ".include analog/unawin_slice.spice\n"
                    ".include $PDK_ROOT/lib/cells.spice\n"
                    "Vx a 0 1\n"
                    ".end\n")
    return deck


def test_deck_puts_schematics_ahead_of_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = deck_text(write_deck(tmp_path), "/run/header.spice", "/run/cells.spice", root=tmp_path)
    lines = text.split("\n")

    assert lines[0].startswith("UNAWIN")
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == f'.include "{tmp_path}/analog/unawin_bias.spice"'
    assert lines[3] == f'.include "{tmp_path}/analog/unawin_preamp.spice"'
    assert lines[4] == f'.include "{tmp_path}/analog/unawin_latch.spice"'
    assert lines[5] == '.include "/run/cells.spice"'
    assert f'.include "{tmp_path}/analog/unawin_slice.spice"' in lines
    assert '.include "/kit/lib/cells.spice"' in lines
    assert "UNAWIN offset: title" not in text
    assert text.count(".end\n") == 1 and text.endswith(".end\n")


def test_deck_gives_ngspice_the_root_in_its_control(tmp_path):
    deck = tmp_path / "power.sp"
    deck.write_text("UNAWIN power: title\nVx a 0 1\n.control\nop\n"
                    ".include benches/cpu.inc\n.endc\n.end\n")
    lines = deck_text(deck, "/run/header.spice", "/run/cells.spice", root=tmp_path).split("\n")

    start = lines.index(".control")
    assert lines[start + 1] == f"setcs ROOT = '{tmp_path}'"
    assert lines[start + 3] == f'.include "{tmp_path}/benches/cpu.inc"'


def test_deck_with_unset_variable_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="unset variable"):
        deck_text(write_deck(tmp_path), "/run/header.spice", "/run/cells.spice", root=tmp_path)


# ------------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------------

def fake_ngspice(folder, output, code, error=""):
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}EOF\ncat >&2 <<'EOF'\n{error}EOF\nexit {code}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return tool.parent


def run_main(tmp_path, monkeypatch, output, code, error=""):
    tools = fake_ngspice(tmp_path, output, code, error)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", "/kit")
    return on_schematic.main(["on_schematic.py", "benches/offset.sp", "offset_mv"])


def test_command_prints_the_figure(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, LOG_TAIL + "offset_mv = -2.5\n", 0) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert lines[0] == "offset_mv = -2.5"
    assert re.fullmatch(r"cpu_s = \d+\.\d\d", lines[1]) and len(lines) == 2
    assert (tmp_path / "offset_schematic.sp").exists()
    assert (tmp_path / "offset_schematic.log").exists()


@pytest.mark.parametrize("output, code", [
    (LOG_TAIL + "offset_mv = -2.5\n", 1),
    (LOG_TAIL, 0),
    (LOG_TAIL + "Error: offset: Q unresolved 2.4 ns after the edge\noffset_mv = 0\n", 0),
])
def test_command_fails_without_a_clean_figure(tmp_path, monkeypatch, capsys, output, code):
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch, output, code)
    assert stop.value.code not in (0, None)
    assert "offset_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("error", [
    "ngspice.c: simulation(s) aborted\n",
    "Error: no such vector v(q)\n",
])
def test_error_on_stderr_fails_with_a_figure_on_stdout(tmp_path, monkeypatch, capsys, error):
    """An aborted op after an alter leaves the previous op's figure on stdout."""
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch, LOG_TAIL + "offset_mv = -2.5\n", 0, error)
    assert "ngspice reported" in str(stop.value.code)
    assert "offset_mv" not in capsys.readouterr().out
    assert error.strip() in (tmp_path / "offset_schematic.log").read_text()


def test_figure_named_like_an_error_is_read(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, LOG_TAIL + "error = 0.5\noffset_mv = -2.5\n", 0) == 0
    assert capsys.readouterr().out.strip().split("\n")[0] == "offset_mv = -2.5"


def test_command_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        on_schematic.main(["on_schematic.py", "benches/offset.sp", "offset_mv"])
    assert "SIGNOFF_DIR" in str(stop.value.code)


def test_command_without_figures_fails():
    with pytest.raises(SystemExit) as stop:
        on_schematic.main(["on_schematic.py", "benches/offset.sp"])
    assert "usage" in str(stop.value.code)
