import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hasmo.devices.spice import DONE, model_library, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "distortion.sp"
SCRIPT = ROOT / "benches" / "thd.py"
CELLS = ["ota", "cgm_bias", "ota_pair", "ota_mirror_p", "ota_mirror_n", "ota_cc"]
FIGURE = re.compile(r"^(thd_db|thd_fourier_db) = (\S+)$", re.M)

FREQUENCY = 5e6
STEP = 1 / FREQUENCY / 200


def sine(path, harmonic_dbc=-40, periods=5, start=1e-6, step=STEP):
    time = start + step * np.arange(periods * 200 + 1)
    phase = 2 * math.pi * FREQUENCY * time
    value = 0.9 + 0.5 * np.sin(phase) + 0.5 * 10 ** (harmonic_dbc / 20) * np.sin(3 * phase + 0.3)
    lines = [" time            v(out)"] + [f" {t:.8e}  {v:.8e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


def thd(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(text):
    found = dict(FIGURE.findall(text))
    return {name: float(value) for name, value in found.items()}


def test_third_harmonic_at_minus_40_dbc(tmp_path):
    result = thd(sine(tmp_path / "distortion.txt"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["thd_db"] == pytest.approx(-40, abs=0.5)


def test_reads_the_run_folder(tmp_path):
    sine(tmp_path / "distortion.txt", harmonic_dbc=-60)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["thd_db"] == pytest.approx(-60, abs=0.5)


def test_missing_file_fails(tmp_path):
    result = thd(tmp_path / "distortion.txt")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "thd_db" not in result.stdout


def test_cut_short_file_fails(tmp_path):
    path = sine(tmp_path / "distortion.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:700]) + "\n")
    result = thd(path)
    assert result.returncode != 0
    assert "less than the 5 periods" in result.stderr
    assert "thd_db" not in result.stdout


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [], "no samples"),
    (lambda lines: lines[:400] + [" 1.4e-06  nan-ish"] + lines[401:], "not a time and a value"),
    (lambda lines: lines[:400] + lines[401:], "not evenly spaced"),
])
def test_damaged_file_fails(tmp_path, damage, message):
    path = sine(tmp_path / "distortion.txt")
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    result = thd(path)
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.slow
def test_fft_agrees_with_fourier_on_a_real_run(tmp_path):
    title, body = BENCH.read_text().split("\n", 1)
    body = body.replace("{vdd}", "1.8").replace(".endc", f"echo {DONE}\n.endc")
    includes = [f'.lib "{model_library()}" tt'] + [f'.include "{ROOT / "cells" / (cell + ".spice")}"'
                                                  for cell in CELLS]
    log = run_deck("\n".join([title, *includes, body]), tmp_path, "distortion")

    result = thd(tmp_path / "distortion.txt")
    assert result.returncode == 0, result.stderr
    fft = figures(result.stdout)["thd_db"]
    fourier = figures(log.read_text())["thd_fourier_db"]
    assert math.isfinite(fourier)
    assert fft == pytest.approx(fourier, abs=1)
