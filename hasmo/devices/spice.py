"""Batch ngspice runs and the raw files they write."""

import re
import subprocess
from pathlib import Path

import numpy as np

from ..layout.tech import KitError, kit_path

# the same start-up lines as the sign-off's simulations, so a table and a bench
# pick the same model bin (ngbehavior=hsa bins a multi-finger device by W/nf)
SPICEINIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]

DONE = "hasmo deck done"


class SpiceError(RuntimeError):
    pass


def model_library(kit="sky130A"):
    path = kit_path(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library missing: {path}")
    return path


def run_deck(text, folder, name):
    """Run one deck in its own folder; its control section must end by echoing DONE."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        with log.open("w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    stdout=out, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors or DONE not in lines:
        shown = errors[:3] or lines[-5:]
        reason = f"exit {result.returncode}" if result.returncode else "did not finish"
        if errors:
            reason = "reported errors"
        raise SpiceError(f"ngspice {reason} on {deck}: " + " | ".join(shown))
    return log


def read_raw(path):
    """Vectors of a raw file by name, ASCII or binary; a short, garbled or partial file fails."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file missing: {path}")
    data = path.read_bytes()
    marker = re.search(rb"^(Values|Binary):\r?\n", data, re.MULTILINE)
    if not marker:
        raise SpiceError(f"{path}: no Values or Binary section")
    names, points = read_header(path, data[:marker.start()].decode(errors="replace"))
    body = data[marker.end():]
    if marker.group(1) == b"Binary":
        table = binary_values(path, body, points, len(names))
    else:
        table = ascii_values(path, body.decode(errors="replace"), points, len(names))
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path}: a value is not finite")
    return {name: np.ascontiguousarray(table[:, k]) for k, name in enumerate(names)}


def read_header(path, head):
    fields = {}
    names = []
    in_variables = False
    for line in head.splitlines():
        if in_variables:
            parts = line.split()
            if len(parts) < 2 or parts[0] != str(len(names)):
                raise SpiceError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise SpiceError(f"{path}: garbled header line {line!r}")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header has no variable or point count") from None
    if fields.get("Flags") != "real" or len(names) != count:
        raise SpiceError(f"{path}: expected {count} real variables, found {len(names)}")
    return names, points


def ascii_values(path, body, points, count):
    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise SpiceError(f"{path}: {len(tokens)} values where {points} points of {count} "
                         "variables were announced")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise SpiceError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise SpiceError(f"{path}: point indices out of order")
    return table[:, 1:]


def binary_values(path, body, points, count):
    # ngspice writes native doubles, which are little-endian on every host of this flow
    size = points * count * 8
    if len(body) != size:
        raise SpiceError(f"{path}: {len(body)} bytes of values where {points} points of "
                         f"{count} variables ({size} bytes) were announced")
    return np.frombuffer(body, dtype="<f8").reshape(points, count)


def section_lines(library, section):
    lines, inside = [], False
    for line in Path(library).read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == [".lib", section]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            break
        elif inside and words:
            lines.append(line.strip())
    if not inside or not lines:
        raise SpiceError(f"{library} has no section {section!r}")
    return lines


def library_section(library, section):
    """The lines of one section of the combined library, every include made absolute, to
    stand in a deck for its .lib line. ngspice reads every section of the library that a
    .lib line names, which costs more than the sweeps of a deck, while the section's own
    lines give the same models."""
    library = Path(library)
    header = [f"* section {section} of {library}"]
    for line in section_lines(library, section):
        if line.startswith("*"):
            continue
        keyword, *rest = line.split(None, 1)
        if keyword.lower() == ".lib":
            raise SpiceError(f"section {section} of {library} names another section: {line}")
        if keyword.lower() != ".include" or not rest:
            header.append(line)
            continue
        path = library.parent / rest[0].strip().strip("\"'")
        if not path.is_file():
            raise KitError(f"model file missing for section {section}: {path}")
        header.append(f'.include "{path}"')
    return header


# file names of the passive corners in the combined library: parameters, then rescap
PASSIVE_FILES = {"nom": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}


def corner_header(point_process, res, cap, kit="sky130A"):
    """Lines that stand for a section of the combined library with the fets of one process
    and the resistors and capacitors of one passive corner. They are taken from the
    library's own section of the process, with the passive files swapped and every
    include made absolute, so the header can be written into any run folder."""
    library = model_library(kit)
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVE_FILES:
            raise SpiceError(f"no {name} corner {value!r}; use one of {', '.join(PASSIVE_FILES)}")
    lines = section_lines(library, point_process)

    swaps = {"parameters_res_nom.spice": f"parameters_res_{PASSIVE_FILES[res][0]}.spice",
             "parameters_cap_nom.spice": f"parameters_cap_{PASSIVE_FILES[cap][0]}.spice",
             "rescap/res_typical__cap_typical":
                 f"rescap/res_{PASSIVE_FILES[res][1]}__cap_{PASSIVE_FILES[cap][1]}"}
    found = dict.fromkeys(swaps, 0)
    header = [f"* fets of {point_process}, res {res}, cap {cap}, from {library}"]
    for line in lines:
        if line.startswith("*"):
            continue
        if not line.lower().startswith(".include"):
            header.append(line)
            continue
        name = line.split(None, 1)[1].strip().strip("\"'")
        for old, new in swaps.items():
            if old in name:
                name = name.replace(old, new)
                found[old] += 1
        path = library.parent / name
        if not path.is_file():
            raise KitError(f"model file missing for {point_process}, res {res}, cap {cap}: {path}")
        header.append(f'.include "{path}"')
    missing = [old for old, count in found.items() if not count]
    if missing:
        raise SpiceError(f"section {point_process} of {library} does not include "
                         f"{', '.join(missing)}")
    return header
