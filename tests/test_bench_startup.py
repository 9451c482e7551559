import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from hasmo.devices.spice import SPICEINIT, model_library

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "startup.sp"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
CELLS = ["ota", "cgm_bias", "ota_pair", "ota_mirror_p", "ota_mirror_n", "ota_cc"]
FIGURE = re.compile(r"^settle_us = (\S+)$", re.M)

pytestmark = pytest.mark.slow


def row_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["name"] == "startup")["max"]


def settle_us(folder, bias):
    cells = [bias if name == "cgm_bias" else ROOT / "cells" / f"{name}.spice" for name in CELLS]
    body = BENCH.read_text().split("\n", 1)[1].replace("{vdd}", "1.8")
    lines = ["* startup bench at tt, 1.8 V, 27 C", f'.lib "{model_library()}" tt']
    lines += [f'.include "{path}"' for path in cells]
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "startup.sp").write_text("\n".join(lines) + "\n" + body)

    result = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=900, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    # batch ngspice exits 0 after an error in the control block, so the log is searched
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    assert result.returncode == 0 and not errors, log[-3000:]

    found = FIGURE.findall(result.stdout)
    assert len(found) == 1, log[-3000:]
    value = float(found[0])
    assert math.isfinite(value), found[0]
    return value


def test_settles_within_limit(tmp_path):
    value = settle_us(tmp_path, ROOT / "cells" / "cgm_bias.spice")
    assert 0 <= value < row_limit()


def test_without_startup_prints_the_run_length(tmp_path):
    lines = (ROOT / "cells" / "cgm_bias.spice").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.upper().startswith("XMSU3 ")]
    assert len(kept) == len(lines) - 1
    bias = tmp_path / "cgm_bias.spice"
    bias.write_text("".join(kept))
    assert settle_us(tmp_path, bias) > row_limit()
