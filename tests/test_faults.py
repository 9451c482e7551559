import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())["fault"]
BUILT = [fault for fault in FAULTS if (ROOT / fault["patch"]).is_file()]


def test_every_fault_is_listed_with_a_patch_or_pending():
    pending = (ROOT / "signoff" / "pending").read_text().split()
    for fault in FAULTS:
        if fault not in BUILT:
            assert f"hasmo:fault:{fault['name']}" in pending, fault["name"]


@pytest.mark.parametrize("fault", BUILT, ids=[fault["name"] for fault in BUILT])
def test_fault_patch_applies_to_the_tree(fault, tmp_path):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug: a context that the tree no longer holds.\n\n"
                     "--- a/hasmo/sizing/design.py\n+++ b/hasmo/sizing/design.py\n"
                     "@@ -1,1 +1,2 @@\n-no such line in the file\n+another\n")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(stale)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
