import fcntl
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def built_once(tmp_path_factory):
    """folder(name, build) gives the run's folder called name, filled by build(folder) for the
    first test that asks and reused by every later one.

    Under xdist each worker has a base folder of its own inside the run's, so the folder is
    placed in the run's base folder and a lock holds the other workers until the first build
    is done. Otherwise every worker would run its own sweep, and run it again after each
    teardown of a module fixture. Tests must only read what the folder contains."""
    base = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        base = base.parent

    def folder(name, build):
        path = base / name
        done = base / f"{name}.done"
        with open(base / f"{name}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            # a build that failed part way is started afresh, never reused
            if not done.exists():
                shutil.rmtree(path, ignore_errors=True)
                path.mkdir()
                build(path)
                done.touch()
        return path

    return folder
