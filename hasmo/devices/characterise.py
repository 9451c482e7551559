"""python3 -m hasmo characterise: sweeps, passives, level-1 extraction and report."""

import shutil
import time
from pathlib import Path

from . import extract, report
from .sweep import CORNERS, HANDOUT_LENGTHS, TEMPS, run_sweeps


def run_passives_in(root, kit):
    from .passives import run_passives

    return run_passives(root, Path(root) / "run" / "passives", kit=kit)


def full_plan(plan):
    return (set(HANDOUT_LENGTHS) <= set(plan.lengths) and set(plan.corners) == set(CORNERS)
            and tuple(plan.grid.temps) == TEMPS)


def characterise(plan, root, workers, doc=None, passives=True):
    """Run every deck over the workers, then extract; returns the files written."""
    started = time.monotonic()
    root = Path(root)
    shutil.rmtree(root / "tables", ignore_errors=True)
    beside = [(run_passives_in, (root, plan.kit))] if passives else []
    tables = run_sweeps(plan, root, workers, beside)
    swept = time.monotonic() - started
    if passives and full_plan(plan):
        from .mismatch import run_mismatch

        run_mismatch(root, root / "run" / "mismatch", root, kit=plan.kit, workers=workers)

    rows, fits = extract.extract_all(root, plan.devices, plan.lengths, plan.corners,
                                     plan.grid.temps)
    extract.write_parameters(root / "parameters.csv", rows)
    extract.write_fits(root / "model_fit.csv", fits)
    written = [root / "parameters.csv", root / "model_fit.csv"]
    if doc and passives and full_plan(plan):
        written += report.write_tables(root, doc, plan.grid.temps)
        written += report.write_plots(root, doc, plan.devices)
    elif doc:
        print("characterise: the doc tables need every corner, the three temperatures, "
              "the handout lengths and the passives; not written")
    total = time.monotonic() - started
    print(f"characterise: {len(tables)} transistor decks"
          f"{' and the passives' if passives else ''} on {workers} workers, "
          f"sweeps {swept:.0f} s, total {total:.0f} s")
    return tables + written
