"""python3 -m hasmo characterise: sweeps, passives, level-1 extraction and report."""

import shutil
import time
from pathlib import Path

from . import extract, mismatch, report
from .pool import run_tasks
from .spice import model_library
from .sweep import CORNERS, HANDOUT_LENGTHS, TEMPS, Job, sweep_tasks


def run_passives_in(root, kit):
    from .passives import run_passives

    return run_passives(root, Path(root) / "run" / "passives", kit=kit)


def full_plan(plan):
    return (set(HANDOUT_LENGTHS) <= set(plan.lengths) and set(plan.corners) == set(CORNERS)
            and tuple(plan.grid.temps) == TEMPS)


class Schedule:
    """Sends the mismatch decks to the pool once the tables of their gate voltages are
    written, and notes when each stage ends."""

    def __init__(self, root, library, sweeps, needed):
        self.root, self.library = root, library
        self.left = {"sweeps": set(sweeps), "tables": set(needed), "mismatch": set()}
        self.decks = []
        self.ends = {}

    def finished(self, key, result):
        for stage, keys in self.left.items():
            if key in keys:
                keys.discard(key)
                if not keys:
                    self.ends[stage] = time.monotonic()
        if "tables" not in self.ends or self.decks:
            return []
        self.decks = mismatch.plan_decks(self.root)
        tasks = mismatch.deck_tasks(self.decks, mismatch.SAMPLES, self.library,
                                    self.root / "run" / "mismatch")
        self.left["mismatch"] = {key for key, _, _ in tasks}
        return tasks


def characterise(plan, root, workers, doc=None, passives=True):
    """Run every deck over the workers, then extract; returns the files written."""
    started = time.monotonic()
    root = Path(root)
    library = model_library(plan.kit)
    shutil.rmtree(root / "tables", ignore_errors=True)
    shutil.rmtree(root / "run", ignore_errors=True)

    # the tables of the mismatch decks first, then the passives and the other sweeps
    with_mismatch = passives and full_plan(plan)
    needed = set()
    if with_mismatch:
        needed = {Job(device, l, corner) for device, l, corner in mismatch.needed_tables()}
        missing = sorted(job.name for job in needed - set(plan.jobs()))
        if missing:
            raise mismatch.MismatchError(f"the mismatch decks need the tables "
                                         f"{', '.join(missing)}, which the plan leaves out")
    sweeps = sweep_tasks(plan, root, library, first=needed)
    tasks = list(sweeps)
    if passives:
        tasks.insert(len(needed), ("passives", run_passives_in, (root, plan.kit)))
    schedule = Schedule(root, library, [job for job, _, _ in sweeps], needed)
    results = run_tasks(tasks, min(workers, len(tasks)), schedule.finished)
    tables = [results[job] for job, _, _ in sweeps]
    pooled = time.monotonic()
    if with_mismatch:
        path, count = mismatch.store(root, schedule.decks, results, mismatch.SAMPLES,
                                     mismatch.SEED)
        print(f"mismatch: {count} points of {mismatch.SAMPLES} pairs in "
              f"{len(schedule.decks)} decks, "
              f"{schedule.ends['mismatch'] - schedule.ends['tables']:.0f} s")

    rows, fits = extract.extract_all(root, plan.devices, plan.lengths, plan.corners,
                                     plan.grid.temps)
    extract.write_parameters(root / "parameters.csv", rows)
    extract.write_fits(root / "model_fit.csv", fits)
    written = [root / "parameters.csv", root / "model_fit.csv"]
    extracted = time.monotonic()
    if doc and passives and full_plan(plan):
        written += report.write_tables(root, doc, plan.grid.temps)
        written += report.write_plots(root, doc, plan.devices)
    elif doc:
        print("characterise: the doc tables need every corner, the three temperatures, "
              "the handout lengths and the passives; not written")
    done = time.monotonic()
    print(f"characterise: {len(tables)} transistor decks"
          f"{' and the passives' if passives else ''} on {workers} workers, "
          f"sweeps {schedule.ends['sweeps'] - started:.0f} s, "
          f"all decks {pooled - started:.0f} s, "
          f"extraction {extracted - pooled:.0f} s, report {done - extracted:.0f} s, "
          f"total {done - started:.0f} s")
    return tables + written
