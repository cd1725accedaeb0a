# ------------------------------------------------------------------------------------------------
# test_bench_kickback.py       known answers for the kickback residual
# ------------------------------------------------------------------------------------------------

import numpy as np
import pytest

import kickback_residual

VREFB = 0.7
VREFT = 1.1
LSB = 0.025
STEP = 0.05e-9
STOP = 355e-9


def waves(clocked, residual=None, vin_steps=((0, 0.72), (60e-9, 0.90), (120e-9, 1.08))):
    """Columns as the kickback deck writes them. residual(node, time) adds to the clocked run."""
    time = np.arange(0, STOP, STEP)
    clock = np.zeros_like(time)
    if clocked:
        phase = (time - 2e-9) % 10e-9
        clock = np.where((time >= 2e-9) & (phase < 5e-9), 1.8, 0.0)
    vin = np.zeros_like(time)
    for start, level in vin_steps:
        vin[time >= start] = level
    columns = {
        "time": time, "clk_src": clock, "vin_src": vin, "vtest_src": np.full_like(time, 0.9),
        "test_src": np.zeros_like(time), "vreft": np.full_like(time, VREFT),
        "vrefb": np.full_like(time, VREFB),
    }
    for node in kickback_residual.NODES:
        value = np.full_like(time, 0.9)
        if clocked and residual:
            value = value + residual(node, time)
        columns[node] = value
    return columns


def write(path, columns, drop=None):
    names = [name for name in columns if name != drop]
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row)
                                              for row in rows) + "\n")


def run(tmp_path, capsys, clocked, stopped):
    write(tmp_path / "kick_clocked.txt", clocked)
    write(tmp_path / "kick_stopped.txt", stopped)
    status = kickback_residual.main(["kickback_residual.py", str(tmp_path)])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return status, printed


def test_no_kick_leaves_no_residual(tmp_path, capsys):
    status, printed = run(tmp_path, capsys, waves(True), waves(False))
    assert status == 0
    assert printed["kick_residual_lsb"] == 0
    # edges every 10 ns, the two after each change skipped: 4 + 4 + 22
    assert printed["kick_edges"] == 30


def test_held_offset_on_one_tap_in_lsb(tmp_path, capsys):
    # T9 sits 1 mV low while the clock runs: 0.04 LSB, on node 9.
    def residual(node, time):
        return np.full_like(time, -1e-3 if node == "xadc.t9" else 0.0)
    status, printed = run(tmp_path, capsys, waves(True, residual), waves(False))
    assert status == 0
    assert printed["kick_residual_lsb"] == pytest.approx(0.04, abs=1e-6)
    assert printed["kick_residual_node"] == 9


@pytest.mark.parametrize("order", ["vx_first", "tap_first"])
def test_the_worst_node_wins_in_both_orders(tmp_path, capsys, order):
    big, small = (0.5e-3, 0.25e-3) if order == "vx_first" else (0.25e-3, 0.5e-3)
    def residual(node, time):
        if node == "xadc.vx":
            return np.full_like(time, big)
        if node == "xadc.t15":
            return np.full_like(time, -small)
        return np.zeros_like(time)
    status, printed = run(tmp_path, capsys, waves(True, residual), waves(False))
    assert status == 0
    assert printed["kick_residual_lsb"] == pytest.approx(0.02, abs=1e-6)
    assert printed["kick_residual_node"] == (0 if order == "vx_first" else 15)


def test_kick_that_has_settled_by_the_edge_is_not_counted(tmp_path, capsys):
    # 20 mV after each rising edge, gone 3 ns later: nothing left just before the next edge.
    def residual(node, time):
        phase = (time - 2e-9) % 10e-9
        return np.where((time >= 2e-9) & (phase < 3e-9), 0.02, 0.0)
    status, printed = run(tmp_path, capsys, waves(True, residual), waves(False))
    assert status == 0
    assert printed["kick_residual_lsb"] == 0


def test_edges_after_a_level_change_are_skipped(tmp_path, capsys):
    # A 5 mV error in the first cycle after each change is the slew, not kickback.
    def residual(node, time):
        near = np.zeros_like(time, dtype=bool)
        for change in (60e-9, 120e-9):
            near |= (time > change) & (time < change + 12e-9)
        return np.where(near, 5e-3, 0.0)
    status, printed = run(tmp_path, capsys, waves(True, residual), waves(False))
    assert status == 0
    assert printed["kick_residual_lsb"] == 0


@pytest.mark.parametrize("damage", ["missing_column", "garbled", "no_file", "stopped_clock_runs",
                                    "clock_never_runs", "too_few_edges"])
def test_a_bad_input_is_an_error(tmp_path, capsys, damage):
    clocked, stopped = waves(True), waves(False)
    write(tmp_path / "kick_clocked.txt", clocked)
    write(tmp_path / "kick_stopped.txt", stopped)
    if damage == "missing_column":
        write(tmp_path / "kick_stopped.txt", stopped, drop="xadc.t7")
    elif damage == "garbled":
        text = (tmp_path / "kick_clocked.txt").read_text().splitlines()
        text[40] = text[40].replace("e-", "x-", 1)
        (tmp_path / "kick_clocked.txt").write_text("\n".join(text) + "\n")
    elif damage == "no_file":
        (tmp_path / "kick_stopped.txt").unlink()
    elif damage == "stopped_clock_runs":
        write(tmp_path / "kick_stopped.txt", clocked)
    elif damage == "clock_never_runs":
        write(tmp_path / "kick_clocked.txt", stopped)
    else:
        steps = [(start, level) for start, level in zip(np.arange(0, STOP, 25e-9),
                                                         [0.72, 0.9] * 10)]
        write(tmp_path / "kick_clocked.txt", waves(True, vin_steps=steps))
        write(tmp_path / "kick_stopped.txt", waves(False, vin_steps=steps))
    assert kickback_residual.main(["kickback_residual.py", str(tmp_path)]) == 1
    assert "kickback_residual:" in capsys.readouterr().err
