# SNDR script tests

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "sndr.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sndr  # noqa: E402

RATE = 16e6
BAND = 500e3
POINTS = 65536


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    print(result.stdout + result.stderr, end="")
    return result


def write_column(path, values):
    with open(path, "w") as stream:
        for value in values:
            stream.write(f"{value:.12e}\n")


def noisy_tone(tone_bin, amplitude=0.5, sigma=1e-3, seed=20):
    # Sine plus seeded white noise, and its in-band SNR by calculation
    generator = np.random.default_rng(seed)
    time = np.arange(POINTS)
    values = amplitude * np.sin(2 * np.pi * tone_bin * time / POINTS + 0.3)
    values += generator.normal(0.0, sigma, POINTS)
    band_bins = math.floor(BAND / RATE * POINTS)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * band_bins / POINTS))
    return values, expected


def test_known_snr(tmp_path):
    values, expected = noisy_tone(641)
    path = tmp_path / "tone.txt"
    write_column(path, values)
    result = run("measure", str(path), "--rate", str(RATE), "--band", str(BAND), "--bin", "641")
    assert result.returncode == 0
    figure = float(result.stdout.split("sndr_db = ")[1].split()[0])
    print(f"expected {expected:.2f} dB, measured {figure:.2f} dB")
    assert abs(figure - expected) < 0.5


def test_swapped_signal_bin_fails(tmp_path):
    values, _ = noisy_tone(641)
    path = tmp_path / "tone.txt"
    write_column(path, values)
    result = run("measure", str(path), "--rate", str(RATE), "--band", str(BAND), "--bin", "643")
    assert result.returncode != 0
    assert "largest in-band bin is 641" in result.stderr


@pytest.mark.parametrize("figures", [["65.4", "61.2"], ["61.2", "65.4"]])
def test_worst_takes_minimum(figures):
    assert sndr.worst(figures) == 61.2
    result = run("worst", *figures)
    assert result.returncode == 0
    assert result.stdout.strip() == "sndr_db = 61.20"


def test_worst_of_nothing_fails():
    assert run("worst").returncode != 0
    assert run("worst", "65", "nan").returncode != 0


def test_missing_file_fails(tmp_path):
    result = run("measure", str(tmp_path / "absent.txt"), "--rate", "16e6", "--band", "500e3", "--bin", "41")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert "sndr_db = -1000" in result.stdout


def test_garbled_file_fails():
    result = run("measure", os.path.join(CASES, "codes_garbled.txt"), "--rate", "16e6", "--band", "500e3",
                 "--bin", "41")
    assert result.returncode != 0


def test_short_file_fails(tmp_path):
    values, _ = noisy_tone(641)
    path = tmp_path / "short.txt"
    write_column(path, values[:3000])
    result = run("measure", str(path), "--rate", str(RATE), "--band", str(BAND), "--bin", "41")
    assert result.returncode != 0
    result = run("measure", str(path), "--rate", str(RATE), "--band", str(BAND), "--bin", "41", "--points", "4096")
    assert result.returncode != 0


def test_model_output_column(tmp_path):
    # The y16 column of a model output reads as the same codes in one column
    time = np.arange(4096)
    codes = 2 * np.floor(4 * np.sin(2 * np.pi * 41 * time / 4096)) + 1
    model = tmp_path / "model.txt"
    with open(model, "w") as stream:
        stream.write("# clock u v1 v2 coarse fine y16 unit_select clear overload data valid us\n")
        for clock, code in enumerate(codes):
            stream.write(f"{clock} 0 0 0 3 1 {int(code)} 000000001111111 0 0 0 0 0\n")
    column = tmp_path / "codes.txt"
    write_column(column, codes)
    figures = []
    for path in (model, column):
        result = run("measure", str(path), "--rate", "16e6", "--band", "500e3", "--bin", "41")
        assert result.returncode == 0
        figures.append(result.stdout)
    assert figures[0] == figures[1]
