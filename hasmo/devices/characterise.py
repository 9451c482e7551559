"""python3 -m hasmo characterise: sweeps, passives, level-1 extraction and report."""

import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import extract, report
from .spice import model_library
from .sweep import CORNERS, HANDOUT_LENGTHS, TEMPS, run_worker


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
    library = model_library(plan.kit)
    shutil.rmtree(root / "run", ignore_errors=True)
    shutil.rmtree(root / "tables", ignore_errors=True)
    jobs = plan.jobs()
    workers = max(1, workers)
    shares = [share for share in (jobs[k::workers] for k in range(workers)) if share]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        extra = [pool.submit(run_passives_in, root, plan.kit)] if passives else []
        futures = [pool.submit(run_worker, share, plan.grid, library, root / "run" / f"w{k}", root)
                   for k, share in enumerate(shares)]
        tables = [path for future in futures for path in future.result()]
        for future in extra:
            future.result()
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
