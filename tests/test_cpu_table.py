# ------------------------------------------------------------------------------------------------
# test_cpu_table.py            CPU table from small run trees
# ------------------------------------------------------------------------------------------------

import pytest

import cpu_table


def write_run(folder, log, text):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def tree(root):
    """A converter run: two ramp corners, one command sample and one fault rerun."""
    out = root / "unawin"
    write_run(out / "spec" / "ramp" / "tt_027C_1v80", "run.log", "code = 3\n\ncpu_s = 600.00\n")
    write_run(out / "spec" / "ramp" / "ss_125C_1v62", "run.log", "cpu_s = 660.00\n")
    write_run(out / "spec" / "offset_schematic" / "tt_027C_1v80_sample_1", "command.log",
              "offset_mv = 1.2\ncpu_s = 24.5\n")
    write_run(out / "faults" / "swapped_preamp_inputs" / "run" / "spec" / "ramp" / "ff_n40C_1v98",
              "run.log", "cpu_s = 90\n")
    (out / "spec" / "table.md").write_text("| Row |\n")
    return out


def rows(capsys):
    """{bench: cells} of the printed table, less its heading and rule."""
    lines = capsys.readouterr().out.strip().split("\n")[2:]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    return {row[1]: row for row in cells}


def test_known_sums_are_recovered(tmp_path, capsys):
    out = tree(tmp_path)
    assert cpu_table.main(["cpu_table.py", str(out)]) == 0
    table = rows(capsys)

    assert table["ramp"] == ["unawin", "ramp", "3", "21.0", "1.5", "22.5"]
    assert table["offset_schematic"] == ["unawin", "offset_schematic", "1", "0.4", "0.0", "0.4"]
    assert table["all"] == ["all", "all", "4", "21.4", "1.5", "22.9"]


def test_run_without_cpu_fails(tmp_path, capsys):
    out = tree(tmp_path)
    write_run(out / "spec" / "power" / "tt_027C_1v80", "run.log", "avdd_mw = 1.93\n")
    assert cpu_table.main(["cpu_table.py", str(out)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "power/tt_027C_1v80/run.log: expected one cpu_s line, found 0" in captured.err


@pytest.mark.parametrize("line", ["cpu_s = 12.x", "cpu_s =", "cpu_s = nan", "cpu_s = -3"])
def test_garbled_cpu_fails(tmp_path, capsys, line):
    out = tree(tmp_path)
    write_run(out / "spec" / "mux" / "tt_027C_1v80", "run.log", f"ron_vin_kohm = 0.6\n{line}\n")
    assert cpu_table.main(["cpu_table.py", str(out)]) == 1
    assert "is not a number of seconds" in capsys.readouterr().err


def test_two_cpu_lines_fail(tmp_path):
    out = tree(tmp_path)
    write_run(out / "spec" / "mux" / "tt_027C_1v80", "run.log", "cpu_s = 1\ncpu_s = 2\n")
    table, errors = cpu_table.collect([out])
    assert errors == [f"{out}/spec/mux/tt_027C_1v80/run.log: expected one cpu_s line, found 2"]


def test_run_folder_without_log_fails(tmp_path):
    out = tree(tmp_path)
    (out / "spec" / "decision" / "tt_027C_1v80").mkdir(parents=True)
    table, errors = cpu_table.collect([out])
    assert errors == [f"{out}/spec/decision/tt_027C_1v80: no command.log or run.log"]


def test_folder_without_a_run_fails(tmp_path, capsys):
    assert cpu_table.main(["cpu_table.py", str(tmp_path / "empty")]) == 1
    assert "no spec folder" in capsys.readouterr().err
