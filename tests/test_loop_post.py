import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from sndr import sndr_db  # noqa: E402

CLOCK_HZ = 64e6
PERIOD = 1 / CLOCK_HZ
FIRST_EDGE = 5 * PERIOD
VDD = 1.2
VCMO = 0.55
ROWS_PER_CLOCK = 10


def modulator(inputs):
    """Second-order loop with a 16-level quantizer, levels (2k - 15)/15."""
    x1 = x2 = 0.0
    codes = []
    for u in inputs:
        k = int(np.clip(np.floor((u + 2 * x1 + x2 + 1) * 7.5 + 0.5), 0, 15))
        v = (2 * k - 15) / 15
        x1, x2 = x1 + 14 / 15 * u - v, x2 + x1
        codes.append(k)
    return np.array(codes)


def write_codes(path, codes, x1, x2, cm1=0.0, cm2=0.0, drop=()):
    """Write a wrdata-style file, one row every tenth of a clock.

    The first half of every clock holds wrong values (code 15 - k, large
    swings, 50 mV of common mode), so a script that samples anywhere but late
    in the clock gets a different answer. Bits are set in shuffled positions,
    so only a count of ones gives k.
    """
    rng = np.random.default_rng(7)
    names = ["time"] + [f"v(t{bit})" for bit in range(15)] + ["x1p", "x1n", "x2p", "x2n", "vcmo"]
    keep = [index for index, name in enumerate(names) if name not in drop]
    lines = [" ".join(names[index] for index in keep)]
    for clock, k in enumerate(codes):
        order = rng.permutation(15)
        for step in range(ROWS_PER_CLOCK):
            late = step >= ROWS_PER_CLOCK // 2
            ones = k if late else 15 - k
            bits = np.full(15, 0.02)
            bits[order[:ones]] = VDD - 0.05
            d1, d2 = (x1[clock], x2[clock]) if late else (0.9, -0.9)
            c1, c2 = (cm1, cm2) if late else (0.05, 0.05)
            time = FIRST_EDGE + (clock + step / ROWS_PER_CLOCK) * PERIOD
            row = [time, *bits, VCMO + c1 + d1 / 2, VCMO + c1 - d1 / 2,
                   VCMO + c2 + d2 / 2, VCMO + c2 - d2 / 2, VCMO]
            lines.append(" ".join(f"{row[index]:.9e}" for index in keep))
    path.write_text("\n".join(lines) + "\n")


def run(script, folder, *options, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    result = subprocess.run([sys.executable, f"python/{script}", *options], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# loop_sine_post

SKIP, CLOCKS = 32, 256
SINE_OPTIONS = ["--clock-hz", str(CLOCK_HZ), "--first-edge-s", repr(FIRST_EDGE), "--band-hz", "2e6",
                "--skip", str(SKIP), "--clocks", str(CLOCKS)]


@pytest.fixture
def sine_run(tmp_path):
    total = SKIP + CLOCKS
    n = np.arange(total)
    codes = modulator(0.7 * np.sin(2 * np.pi * 3 * n / CLOCKS))
    x1 = 0.2 * np.sin(0.37 * n)
    x2 = -0.25 * np.cos(0.11 * n)
    x1[SKIP - 1] = 0.8  # dropped with the skipped clocks
    return tmp_path, codes, x1, x2


def test_sine_known_answer(sine_run):
    folder, codes, x1, x2 = sine_run
    write_codes(folder / "codes.txt", codes, x1, x2)
    result, figures = run("loop_sine_post.py", folder, *SINE_OPTIONS)
    assert result.returncode == 0, result.stderr

    levels = (2 * codes[SKIP:] - 15) / 15
    expected = sndr_db(levels, CLOCK_HZ, 2e6, window="hann", leakage_bins=1)
    assert 40 < expected < 80
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.01)
    assert figures["x1_peak_v"] == pytest.approx(np.max(np.abs(x1[SKIP:])), rel=1e-4)
    assert figures["x2_peak_v"] == pytest.approx(np.max(np.abs(x2[SKIP:])), rel=1e-4)


def test_sine_missing_column(sine_run):
    folder, codes, x1, x2 = sine_run
    write_codes(folder / "codes.txt", codes, x1, x2, drop={"x2n"})
    result, figures = run("loop_sine_post.py", folder, *SINE_OPTIONS)
    assert result.returncode != 0
    assert "missing column x2n" in result.stderr
    assert "sndr_db" not in figures


def test_sine_truncated_file(sine_run):
    folder, codes, x1, x2 = sine_run
    path = folder / "codes.txt"
    write_codes(path, codes, x1, x2)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40 * ROWS_PER_CLOCK]) + "\n")
    result, _ = run("loop_sine_post.py", folder, *SINE_OPTIONS)
    assert result.returncode != 0
    assert "record ends" in result.stderr


def test_sine_cut_mid_line(sine_run):
    folder, codes, x1, x2 = sine_run
    path = folder / "codes.txt"
    write_codes(path, codes, x1, x2)
    path.write_text(path.read_text()[:-100])
    result, _ = run("loop_sine_post.py", folder, *SINE_OPTIONS)
    assert result.returncode != 0
    assert "fields" in result.stderr


def test_sine_missing_file(tmp_path):
    result, _ = run("loop_sine_post.py", tmp_path, *SINE_OPTIONS)
    assert result.returncode != 0
    assert "not found" in result.stderr


# loop_dc_post

DC_OPTIONS = ["--clock-hz", str(CLOCK_HZ), "--first-edge-s", repr(FIRST_EDGE),
              "--window", "10:60:0.57", "--window", "80:40:-0.5"]


@pytest.fixture
def dc_run(tmp_path):
    codes = np.zeros(130, dtype=int)
    codes[10:70] = np.where(np.arange(60) % 2, 11, 12)    # mean level 8/15
    codes[80:120] = np.where(np.arange(40) % 2, 3, 4)     # mean level -8/15
    x1 = np.full(codes.size, 0.1)
    x2 = np.full(codes.size, -0.2)
    return tmp_path, codes, x1, x2


def test_dc_known_answer(dc_run):
    folder, codes, x1, x2 = dc_run
    write_codes(folder / "codes.txt", codes, x1, x2, cm1=0.003, cm2=-0.0045)
    result, figures = run("loop_dc_post.py", folder, *DC_OPTIONS)
    assert result.returncode == 0, result.stderr

    # estimates are mean level * 15/14, so +-0.571429 against 0.57 and -0.5
    assert figures["error_fs"] == pytest.approx(8 / 14 - 0.5, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(4.5, abs=1e-3)
    assert figures["code_mean_w1"] == pytest.approx(8 / 15, abs=1e-6)
    assert figures["code_mean_w2"] == pytest.approx(-8 / 15, abs=1e-6)


def test_dc_single_window(dc_run):
    folder, codes, x1, x2 = dc_run
    write_codes(folder / "codes.txt", codes, x1, x2, cm1=0.003)
    options = ["--clock-hz", str(CLOCK_HZ), "--first-edge-s", repr(FIRST_EDGE), "--window", "10:60:0.57"]
    result, figures = run("loop_dc_post.py", folder, *options)
    assert result.returncode == 0, result.stderr
    assert figures["error_fs"] == pytest.approx(8 / 14 - 0.57, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(3.0, abs=1e-3)


def test_dc_missing_column(dc_run):
    folder, codes, x1, x2 = dc_run
    write_codes(folder / "codes.txt", codes, x1, x2, drop={"vcmo"})
    result, _ = run("loop_dc_post.py", folder, *DC_OPTIONS)
    assert result.returncode != 0
    assert "missing column vcmo" in result.stderr


def test_dc_truncated_file(dc_run):
    folder, codes, x1, x2 = dc_run
    write_codes(folder / "codes.txt", codes[:100], x1, x2)
    result, _ = run("loop_dc_post.py", folder, *DC_OPTIONS)
    assert result.returncode != 0
    assert "record ends" in result.stderr


def test_dc_garbled_file(dc_run):
    folder, codes, x1, x2 = dc_run
    path = folder / "codes.txt"
    write_codes(path, codes, x1, x2)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    result, _ = run("loop_dc_post.py", folder, *DC_OPTIONS)
    assert result.returncode != 0
    assert "line 301 is not numeric" in result.stderr


def test_dc_needs_vdd(dc_run):
    folder, codes, x1, x2 = dc_run
    write_codes(folder / "codes.txt", codes, x1, x2)
    result, _ = run("loop_dc_post.py", folder, *DC_OPTIONS, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


def test_dc_bad_window(dc_run):
    folder, codes, x1, x2 = dc_run
    write_codes(folder / "codes.txt", codes, x1, x2)
    result, _ = run("loop_dc_post.py", folder, "--clock-hz", "64e6", "--first-edge-s", "0", "--window", "10:60")
    assert result.returncode != 0
    assert "SKIP:COUNT:U" in result.stderr
