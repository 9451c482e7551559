"""Transistor sweeps: the decks, the runs and the stored tables of build/devices."""

import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .pool import run_tasks, worker_number
from .spice import DONE, SpiceError, library_section, model_library, read_raw, run_deck

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "n"),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "p"),
}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
LENGTHS = (0.15, 0.30, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
HANDOUT_LENGTHS = (0.15, 0.30, 0.75)

# one finger of 4 um, the finger width that the layout generators draw; the kit bins
# its models by the width of one finger, so a table holds for devices of such fingers
FINGER_W = 4.0
# drain and source diffusion of one finger, as the kit's schematic symbols compute it
SD_LENGTH = 0.29

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd",
              "cdg", "cds", "cbg", "cbd", "cbs")
DEVICE_PARAMS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd",
                 "cdg", "cds", "cbg", "cbd", "cbs", "cgso", "cgdo", "cgbo", "capbd", "capbs")


def steps(stop, step):
    return np.round(np.arange(0, stop + step / 2, step), 6)


@dataclass(frozen=True)
class Grid:
    vgs_step: float = 0.025
    vds_step: float = 0.025
    vsb_step: float = 0.2
    # up to the highest supply of the specification, 1.98 V
    vgs_max: float = 2.0
    vds_max: float = 2.0
    vsb_max: float = 1.0
    temps: tuple = TEMPS

    @property
    def vgs(self):
        return steps(self.vgs_max, self.vgs_step)

    @property
    def vds(self):
        return steps(self.vds_max, self.vds_step)

    @property
    def vsb(self):
        return steps(self.vsb_max, self.vsb_step)


@dataclass(frozen=True)
class Job:
    device: str
    l: float
    corner: str

    @property
    def name(self):
        return f"{self.device}_l{self.l:g}_{self.corner}"


@dataclass
class Plan:
    devices: tuple = tuple(DEVICES)
    lengths: tuple = LENGTHS
    corners: tuple = CORNERS
    grid: Grid = field(default_factory=Grid)
    kit: str = "sky130A"

    def jobs(self):
        return [Job(device, l, corner) for device in self.devices
                for l in self.lengths for corner in self.corners]


def junctions(width, fingers=1):
    """Source (or drain) area and perimeter of a device of this total width in um, with
    SD_LENGTH of diffusion beside every finger, as the tables are characterised."""
    return round(width * SD_LENGTH, 6), round(2 * (width + SD_LENGTH * fingers), 6)


def instance_line(device, l, w=FINGER_W):
    model, _ = DEVICES[device]
    area, perimeter = junctions(w)
    return (f"xm d g 0 b {model} w={w:g} l={l:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def sweep_deck(job, grid, library):
    model, kind = DEVICES[job.device]
    sign = 1 if kind == "n" else -1
    probe = f"@m.xm.m{model}"
    lines = [
        f"* {job.device} at L = {job.l:g} um, corner {job.corner}, "
        "written by python3 -m hasmo characterise",
        *library_section(library, job.corner),
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        instance_line(job.device, job.l),
        ".control",
        "set filetype=binary",
        "save v(g) v(d) v(b) " + " ".join(f"{probe}[{p}]" for p in DEVICE_PARAMS),
    ]
    for t, temp in enumerate(grid.temps):
        lines.append(f"option temp={temp}")
        for b, vsb in enumerate(grid.vsb):
            lines += [
                f"alter vb dc={-sign * vsb:g}",
                f"dc vg 0 {sign * grid.vgs_max:g} {sign * grid.vgs_step:g} "
                f"vd 0 {sign * grid.vds_max:g} {sign * grid.vds_step:g}",
                f"write sweep_{t}_{b}.raw",
            ]
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, job, grid, vsb):
    """One raw file as arrays of shape (vds, vgs), magnitudes, totals of the capacitances."""
    model, kind = DEVICES[job.device]
    sign = 1 if kind == "n" else -1
    vectors = read_raw(path)
    probe = f"@m.xm.m{model}"

    def vector(name):
        for key in (name, f"i({name})", f"v({name})"):
            if key in vectors:
                return vectors[key]
        raise SpiceError(f"{path}: vector {name} missing")

    shape = (len(grid.vds), len(grid.vgs))
    applied = {"v(g)": np.tile(grid.vgs, shape[0]), "v(d)": np.repeat(grid.vds, shape[1]),
               "v(b)": np.full(shape[0] * shape[1], -vsb)}
    for node, expected in applied.items():
        found = vector(node)
        if found.shape != expected.shape or np.max(np.abs(sign * found - expected)) > 1e-6:
            raise SpiceError(f"{path}: {node} is not the expected sweep")
    raw = {p: vector(f"{probe}[{p}]").reshape(shape) for p in DEVICE_PARAMS}
    return {
        "id": np.abs(raw["id"]),
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmbs"],
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdsat"]),
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
        # the rest of the capacitance matrix, which is not symmetric in saturation
        "cdg": -raw["cdg"] + raw["cgdo"],
        "cds": -raw["cds"],
        "cbg": -raw["cbg"] + raw["cgbo"],
        "cbd": -raw["cbd"] + raw["capbd"],
        "cbs": -raw["cbs"] + raw["capbs"],
    }


def table_path(root, device, l, corner):
    return Path(root) / "tables" / f"{Job(device, l, corner).name}.npz"


def run_job(job, grid, library, folder, root):
    """Run one deck in the worker's folder and store its table."""
    for old in Path(folder).glob("sweep_*.raw"):
        old.unlink()
    run_deck(sweep_deck(job, grid, library), folder, job.name)
    shape = (len(grid.temps), len(grid.vsb), len(grid.vds), len(grid.vgs))
    data = {q: np.empty(shape) for q in QUANTITIES}
    for t in range(len(grid.temps)):
        for b, vsb in enumerate(grid.vsb):
            path = Path(folder) / f"sweep_{t}_{b}.raw"
            for name, values in read_sweep(path, job, grid, vsb).items():
                data[name][t, b] = values
            path.unlink()
    target = table_path(root, job.device, job.l, job.corner)
    target.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(
        target, device=job.device, corner=job.corner, l_um=job.l, w_um=FINGER_W,
        temp_c=np.array(grid.temps, dtype=float), vsb=grid.vsb, vds=grid.vds, vgs=grid.vgs,
        **{q: data[q].astype(np.float32) for q in QUANTITIES})
    return target


def sweep_task(job, grid, library, runs, root):
    return run_job(job, grid, library, Path(runs) / f"w{worker_number()}", root)


def sweep_tasks(plan, root, library, first=()):
    """Tasks of run_tasks for every job of the plan, the jobs in first ahead of the rest."""
    jobs = sorted(plan.jobs(), key=lambda job: job not in first)
    return [(job, sweep_task, (job, plan.grid, library, Path(root) / "run", root))
            for job in jobs]


def run_sweeps(plan, root, workers=1, beside=()):
    """Every job of the plan, one at a time on each worker, each worker with a run folder
    of its own. beside holds (function, arguments) pairs that run first in the same pool,
    such as the passives, which use a folder of their own."""
    library = model_library(plan.kit)
    root = Path(root)
    shutil.rmtree(root / "run", ignore_errors=True)
    tasks = sweep_tasks(plan, root, library)
    others = [(("beside", k), function, arguments)
              for k, (function, arguments) in enumerate(beside)]
    results = run_tasks(others + tasks, min(workers, len(tasks) + len(others)))
    return [results[job] for job, _, _ in tasks]
