# ------------------------------------------------------------------------------------------------
# test_cli.py                  command-line tests
# ------------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from unawin import encode_stream, expected_counts
from unawin.cli import main

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
SAMPLES = 1 << 17
IDEAL   = 0.7125 + 0.025 * np.arange(15)
STEP    = IDEAL + 0.025 * np.where((np.arange(15) >= 3) & (np.arange(15) <= 10), 0.3, 0.0)


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def run(argv, capsys):
    status = main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def data_lines(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("#")]


def write(tmp_path, text):
    path = tmp_path / "input.txt"
    path.write_text(text)
    return str(path)


# ------------------------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------------------------

def test_case_files_match_their_derivation():
    ideal = expected_counts(IDEAL, centre=0.8875, amplitude=0.2, samples=SAMPLES)
    step = expected_counts(STEP, centre=0.8875, amplitude=0.2, samples=SAMPLES)

    assert [int(line) for line in data_lines(CASES / "ideal_counts.txt")] == ideal.tolist()
    assert "".join(data_lines(CASES / "step_stream.txt")) == encode_stream(step)


# ------------------------------------------------------------------------------------------------
# dnl
# ------------------------------------------------------------------------------------------------

def test_dnl_of_ideal_counts(capsys):
    status, out, _ = run(["dnl", str(CASES / "ideal_counts.txt")], capsys)
    result = figures(out)

    assert status == 0
    assert result["dnl_max_lsb"] < 0.01
    assert result["inl_max_lsb"] < 0.01
    assert result["amplitude_lsb"] == pytest.approx(8.0, abs=0.01)
    rows = [line.split() for line in out.splitlines()[1:17]]
    assert [int(row[0]) for row in rows] == list(range(16))


def test_dnl_of_step_stream(capsys):
    status, out, _ = run(["dnl", "--bits", "4", "--samples", "131072",
                          str(CASES / "step_stream.txt")], capsys)
    result = figures(out)

    assert status == 0
    assert result["dnl_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert result["dnl_max_code"] == 3
    assert result["inl_max_lsb"] == pytest.approx(0.3, abs=0.01)
    assert 3 <= result["inl_max_code"] <= 10
    assert result["offset_lsb"] == pytest.approx(-0.3, abs=0.01)
    rows = {int(row[0]): float(row[1]) for row in (line.split() for line in out.splitlines()[1:17])}
    assert rows[3] == pytest.approx(0.3, abs=0.01)
    assert rows[11] == pytest.approx(-0.3, abs=0.01)


def bad_histograms():
    ideal = expected_counts(IDEAL, centre=0.8875, amplitude=0.2, samples=SAMPLES)
    stream = encode_stream(ideal)
    counts = "\n".join(str(c) for c in ideal)
    return {
        "truncated_counts": "\n".join(str(c) for c in ideal[:-1]),
        "truncated_stream": stream[:-1],
        "long_stream": stream + "0",
        "garbled_count": counts.replace("5229", "52a9", 1),
        "negative_count": counts.replace("5229", "-5229", 1).replace("5313", "15771", 1),
        "fraction": counts.replace("5229", "5229.5", 1),
        "bad_bit": stream[:40] + "2" + stream[41:],
        "missing_sum": counts.replace("5229", "5228", 1),
        "empty": "",
        "comment_only": "# nothing here\n",
    }


@pytest.mark.parametrize("name", list(bad_histograms()))
def test_dnl_bad_input_fails(name, tmp_path, capsys):
    status, out, err = run(["dnl", write(tmp_path, bad_histograms()[name])], capsys)

    assert status != 0
    assert err.startswith("unawin: ")
    assert "dnl_max_lsb" not in out


def test_dnl_missing_file_fails(tmp_path, capsys):
    status, _, err = run(["dnl", str(tmp_path / "absent.txt")], capsys)

    assert status != 0
    assert "absent.txt" in err


def test_dnl_wrong_sample_count_fails(capsys):
    status, _, err = run(["dnl", "--samples", "65536", str(CASES / "ideal_counts.txt")], capsys)

    assert status != 0
    assert "add up" in err


# ------------------------------------------------------------------------------------------------
# sndr
# ------------------------------------------------------------------------------------------------

def product_record(cycles=409, size=4096):
    x = 0.9 + 0.2 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * cycles * np.arange(size) / size)
    return np.searchsorted(IDEAL, x, side="right")


def test_sndr_of_ideal_record(tmp_path, capsys):
    path = write(tmp_path, "\n".join(str(code) for code in product_record()))

    status, out, _ = run(["sndr", path], capsys)
    result = figures(out)

    assert status == 0
    assert result["cycles"] == 409
    assert result["samples"] == 4096
    assert result["sndr_db"] == pytest.approx(24.70, abs=0.05)
    assert result["enob_bits"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02, abs=0.002)


def test_sndr_with_named_bin(tmp_path, capsys):
    path = write(tmp_path, " ".join(str(code) for code in product_record()))

    status, out, _ = run(["sndr", "--cycles", "409", path], capsys)

    assert status == 0
    assert figures(out)["sndr_db"] == pytest.approx(24.70, abs=0.05)


@pytest.mark.parametrize(
    "change",
    [
        lambda codes: codes[:100] + ["16"] + codes[101:],
        lambda codes: codes[:100] + ["-1"] + codes[101:],
        lambda codes: codes[:100] + ["8.5"] + codes[101:],
        lambda codes: codes[:100] + ["x"] + codes[101:],
        lambda codes: codes[:3],
        lambda codes: ["8"] * len(codes),
    ],
    ids=["above_range", "below_range", "fraction", "letter", "short", "no_signal"],
)
def test_sndr_bad_record_fails(change, tmp_path, capsys):
    codes = [str(code) for code in product_record()]
    status, out, err = run(["sndr", write(tmp_path, "\n".join(change(codes)))], capsys)

    assert status != 0
    assert err.startswith("unawin: ")
    assert "sndr_db" not in out


# ------------------------------------------------------------------------------------------------
# Module entry point
# ------------------------------------------------------------------------------------------------

def test_module_entry_point(tmp_path):
    good = subprocess.run(
        [sys.executable, "-m", "unawin", "dnl", str(CASES / "ideal_counts.txt")],
        cwd=ROOT, capture_output=True, text=True,
    )
    bad = subprocess.run(
        [sys.executable, "-m", "unawin", "dnl", write(tmp_path, "1 2 3")],
        cwd=ROOT, capture_output=True, text=True,
    )

    assert good.returncode == 0, good.stderr
    assert "dnl_max_lsb = " in good.stdout
    assert bad.returncode != 0
    assert "truncated" in bad.stderr
