"""Decks, terms and stored table (build/devices/passives.csv) of the poly resistors and the MIM."""

import math
import os
from pathlib import Path

import numpy as np

from .spice import DONE, SpiceError, library_section, model_library, read_raw, run_deck
from .sweep import TEMPS

ROOT = Path("build/devices")

RESISTORS = {
    "res_high_po": "sky130_fd_pr__res_high_po",
    "res_xhigh_po": "sky130_fd_pr__res_xhigh_po",
}
MIM = "cap_mim_m3_1"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# corner name and the section of the combined library that holds it
SECTIONS = {"nom": "tt", "high": "hh", "low": "ll"}
CORNERS = tuple(SECTIONS)

# the width of the resistors the layout draws; the terms hold for this width only
RES_W = 1.41
RES_LENGTHS = (10.0, 40.0)
# res_xhigh_po's body has a voltage coefficient, which moves its value by about 1e-5 at 0.1 V
RES_VOLTAGE = 0.1
MIM_SIDES = (10.0, 20.0, 40.0)
FREQUENCY = 1e6

TERMS = {
    "res_high_po": ("sheet", "end"),
    "res_xhigh_po": ("sheet", "end"),
    MIM: ("area", "perimeter"),
}
UNITS = {"sheet": "ohm/sq", "end": "ohm", "area": "fF/um2", "perimeter": "fF/um"}
COLUMNS = ("device", "corner", "temp_c", "term", "value", "unit", "spread")

# a fit that misses one of its own points by more than this is not a sheet and end
# (or area and perimeter) model, so the run fails instead of storing it
FIT_TOLERANCE = 0.01


class PassiveError(RuntimeError):
    pass


def tag(value):
    return f"{value:g}".replace(".", "p")


def resistor_name(device, l):
    return f"{device}_l{tag(l)}"


def mim_name(side):
    return f"{MIM}_s{tag(side)}"


def passive_deck(corner, library):
    lines = [
        f"* poly resistors and MIM capacitor at corner {corner}, "
        "written by python3 -m hasmo characterise",
        *library_section(library, SECTIONS[corner]),
    ]

    # r0 is driven and r1 is grounded with the body, because the substrate term of
    # res_xhigh_po reads v(sub, r1) and drops out only then
    for device, model in RESISTORS.items():
        for l in RES_LENGTHS:
            name = resistor_name(device, l)
            lines += [f"v{name} n{name} 0 dc {RES_VOLTAGE:g}",
                      f"x{name} n{name} 0 0 {model} w={RES_W:g} l={l:g}"]

    # mim capacitors
    for side in MIM_SIDES:
        name = mim_name(side)
        lines += [f"v{name} n{name} 0 dc 0 ac 1",
                  f"x{name} n{name} 0 {MIM_MODEL} w={side:g} l={side:g}"]
    lines += [".control", "set filetype=ascii"]

    resistors = [resistor_name(device, l) for device in RESISTORS for l in RES_LENGTHS]
    mims = [mim_name(side) for side in MIM_SIDES]
    for index, temp in enumerate(TEMPS):
        # operating point, then one ac point
        lines += [f"option temp={temp}", "op"]
        lines += [f"let current_{name} = i(v{name})" for name in resistors]
        lines += [f"let voltage_{name} = v(n{name})" for name in resistors]
        lines += ["set opplot = $curplot", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  "let frequency_hz = real(frequency)"]
        lines += [f"let imag_{name} = imag(i(v{name}))" for name in mims]

        # ac vectors are complex and read_raw takes real files only, so the real
        # parts are copied into a new plot and written from there
        lines += ["set acplot = $curplot", "setplot new",
                  "let frequency_hz = {$acplot}.frequency_hz"]
        saved = ["frequency_hz"]
        for name in resistors:
            lines += [f"let current_{name} = {{$opplot}}.current_{name}",
                      f"let voltage_{name} = {{$opplot}}.voltage_{name}"]
            saved += [f"current_{name}", f"voltage_{name}"]
        for name in mims:
            lines.append(f"let imag_{name} = {{$acplot}}.imag_{name}")
            saved.append(f"imag_{name}")
        lines.append(f"write {raw_name(corner, index)} " + " ".join(saved))
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def raw_name(corner, index):
    return f"passives_{corner}_{index}.raw"


def read_point(path):
    """Resistances in ohm and capacitances in F of one raw file, by instance name."""
    vectors = read_raw(path)

    def vector(name):
        for key in (name, f"i({name})", f"v({name})"):
            if key in vectors:
                found = vectors[key]
                if found.shape != (1,):
                    raise SpiceError(f"{path}: {name} holds {found.size} points, not one")
                return float(found[0])
        raise SpiceError(f"{path}: vector {name} missing")

    frequency = vector("frequency_hz")
    if not math.isclose(frequency, FREQUENCY, rel_tol=1e-9):
        raise SpiceError(f"{path}: ac run at {frequency:g} Hz, not {FREQUENCY:g} Hz")
    values = {}
    for device in RESISTORS:
        for l in RES_LENGTHS:
            name = resistor_name(device, l)
            voltage = vector(f"voltage_{name}")
            if not math.isclose(voltage, RES_VOLTAGE, rel_tol=1e-9):
                raise SpiceError(f"{path}: {name} is driven at {voltage:g} V, "
                                 f"not {RES_VOLTAGE:g} V")

            # the source's current flows from its plus node through the source, so
            # current drawn by the resistor reads negative
            resistance = -voltage / vector(f"current_{name}")
            if not resistance > 0:
                raise SpiceError(f"{path}: {name} reads {resistance:g} ohm")
            values[name] = resistance
    for side in MIM_SIDES:
        name = mim_name(side)
        capacitance = -vector(f"imag_{name}") / (2 * math.pi * frequency)
        if not capacitance > 0:
            raise SpiceError(f"{path}: {name} reads {capacitance:g} F")
        values[name] = capacitance
    return values


def fit(columns, measured, what):
    matrix = np.column_stack(columns)
    terms, *_ = np.linalg.lstsq(matrix, measured, rcond=None)
    miss = np.max(np.abs(matrix @ terms / measured - 1))
    if miss > FIT_TOLERANCE:
        raise SpiceError(f"{what}: the fit misses a point by {100 * miss:.2f} %")
    return terms


def fit_terms(values, where):
    """Sheet and end of each resistor, area and perimeter of the MIM, from one point."""
    terms = {}
    squares = np.array(RES_LENGTHS) / RES_W
    for device in RESISTORS:
        measured = np.array([values[resistor_name(device, l)] for l in RES_LENGTHS])
        sheet, end = fit([squares, np.ones_like(squares)], measured, f"{device} {where}")
        terms[device] = {"sheet": sheet, "end": end}
    sides = np.array(MIM_SIDES)
    measured = np.array([values[mim_name(side)] for side in MIM_SIDES]) * 1e15
    area, perimeter = fit([sides**2, 4 * sides], measured, f"{MIM} {where}")
    terms[MIM] = {"area": area, "perimeter": perimeter}
    return terms


def run_passives(root, folder, kit="sky130A"):
    """Run the three corner decks in folder and write ROOT/passives.csv."""
    library = model_library(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {}
    for corner in CORNERS:
        for old in folder.glob(f"passives_{corner}_*.raw"):
            old.unlink()
        run_deck(passive_deck(corner, library), folder, f"passives_{corner}")
        for index, temp in enumerate(TEMPS):
            point = read_point(folder / raw_name(corner, index))
            for device, terms in fit_terms(point, f"{corner} {temp} C").items():
                for term, value in terms.items():
                    values[device, corner, float(temp), term] = float(value)
    return write_terms(Path(root) / "passives.csv", values)


def write_terms(path, values):
    """Store terms given as {(device, corner, temp_c, term): value}, with their spreads."""
    path = Path(path)
    rows = [",".join(COLUMNS)]
    for (device, corner, temp, term), value in values.items():
        typical = values.get((device, "nom", 27.0, term))
        if typical is None:
            raise PassiveError(f"{device} has no {term} at nom, 27 C to take a spread from")
        rows.append(f"{device},{corner},{temp:g},{term},{value:.9g},{UNITS[term]},"
                    f"{value / typical:.9g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text("\n".join(rows) + "\n")
    os.replace(partial, path)
    return path


def read_terms(root=ROOT):
    path = Path(root) / "passives.csv"
    if not path.is_file():
        raise PassiveError(f"passives.csv missing: {path}")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise PassiveError(f"{path}: truncated, the last line is unfinished")
    lines = text.splitlines()
    if not lines or lines[0] != ",".join(COLUMNS):
        raise PassiveError(f"{path}: header is not {','.join(COLUMNS)}")

    # rows
    terms = {}
    spreads = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise PassiveError(f"{path} line {number}: {len(fields)} fields in {line!r}")
        device, corner, temp, term, value, unit, spread = fields
        if device not in TERMS or term not in TERMS[device] or corner not in SECTIONS:
            raise PassiveError(f"{path} line {number}: unknown device, corner or term "
                               f"in {line!r}")
        if unit != UNITS[term]:
            raise PassiveError(f"{path} line {number}: {term} in {unit}, not {UNITS[term]}")
        try:
            temp, value, spread = float(temp), float(value), float(spread)
        except ValueError:
            raise PassiveError(f"{path} line {number}: a value is not a number "
                               f"in {line!r}") from None
        if temp not in TEMPS:
            raise PassiveError(f"{path} line {number}: temperature {temp:g} C is not "
                               "one of the characterised temperatures")
        if not (math.isfinite(value) and math.isfinite(spread)):
            raise PassiveError(f"{path} line {number}: a value is not finite in {line!r}")
        key = (device, corner, temp, term)
        if key in terms:
            raise PassiveError(f"{path} line {number}: {term} of {device} at {corner}, "
                               f"{temp:g} C appears twice")
        terms[key] = value
        spreads[key] = spread

    # the spread column is redundant, so an edited value or spread shows here
    for (device, corner, temp, term), spread in spreads.items():
        typical = terms.get((device, "nom", 27.0, term))
        if typical is None or not math.isclose(terms[device, corner, temp, term] / typical,
                                               spread, rel_tol=1e-6):
            raise PassiveError(f"{path}: spread of {term} of {device} at {corner}, "
                               f"{temp:g} C does not match its value over nom, 27 C")
    return terms


def lookup(terms, device, corner, temp, name):
    if device not in TERMS:
        raise PassiveError(f"unknown passive device {device}")
    if corner not in SECTIONS:
        raise PassiveError(f"unknown corner {corner} (known: {', '.join(CORNERS)})")
    if float(temp) not in TEMPS:
        raise PassiveError(f"temperature {temp:g} C is not characterised "
                           f"(known: {', '.join(f'{t:g}' for t in TEMPS)})")
    key = (device, corner, float(temp), name)
    if key not in terms:
        raise PassiveError(f"passives.csv has no {name} of {device} at {corner}, {temp:g} C")
    return terms[key]


def resistor_value(terms, device, corner, temp, l):
    if device not in RESISTORS:
        raise PassiveError(f"unknown resistor {device}")
    sheet = lookup(terms, device, corner, temp, "sheet")
    end = lookup(terms, device, corner, temp, "end")
    return sheet * l / RES_W + end


def mim_value(terms, corner, temp, w, l):
    area = lookup(terms, MIM, corner, temp, "area")
    perimeter = lookup(terms, MIM, corner, temp, "perimeter")
    return (area * w * l + perimeter * 2 * (w + l)) * 1e-15


def geometry_value(terms, device, corner, temp, l, w):
    if device == MIM:
        if w is None:
            raise PassiveError(f"{MIM} needs a width")
        return mim_value(terms, corner, temp, w, l)
    if w is not None and w != RES_W:
        raise PassiveError(f"{device} is characterised at w = {RES_W:g} um only, not {w:g}")
    return resistor_value(terms, device, corner, temp, l)


def resistance(device, corner, temp, l, root=ROOT):
    """Resistance in ohm of a resistor of RES_W by l um, heads included."""
    return resistor_value(read_terms(root), device, corner, temp, l)


def capacitance(corner, temp, w, l, root=ROOT):
    """Capacitance in F of a MIM capacitor of w by l um."""
    return mim_value(read_terms(root), corner, temp, w, l)


def spread(device, corner, temp, l, w=None, root=ROOT):
    """Value of a geometry at a corner and temperature over its value at nom, 27 C.

    A resistor takes w = RES_W or no width, the MIM capacitor needs one."""
    terms = read_terms(root)
    return (geometry_value(terms, device, corner, temp, l, w)
            / geometry_value(terms, device, "nom", 27, l, w))


def spread_range(device, l, w=None, root=ROOT):
    """Least and greatest spread of a geometry, each as (spread, corner, temp_c).

    Of equal spreads the first in the order of CORNERS and TEMPS is given."""
    terms = read_terms(root)
    typical = geometry_value(terms, device, "nom", 27, l, w)
    found = [(geometry_value(terms, device, corner, temp, l, w) / typical, corner, temp)
             for corner in CORNERS for temp in TEMPS]
    return min(found, key=lambda item: item[0]), max(found, key=lambda item: item[0])
