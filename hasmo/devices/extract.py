"""Level-1 parameters of the swept devices, as the handout extracts them.

VT is the gate voltage at the handout's current at |VDS| = VDD/2. uCox and lambda come
from the slopes of sqrt(ID) against VGS and of ID against VDS in saturation (Allen and
Holberg, CMOS Analog Circuit Design, chapter 3).
"""

import csv
from dataclasses import dataclass

import numpy as np

from .lookup import TableError, read_table
from .sweep import DEVICES, table_path

VDD = 1.8
VT_VDS = VDD / 2
# handout's threshold currents per square, nMOS and pMOS
VT_CURRENT = {"n": 300e-9, "p": 70e-9}

# saturation bias points of the two slopes, as overdrive above VT
UCOX_VDS = VT_VDS
UCOX_OVERDRIVE = (0.1, 0.3)
LAMBDA_OVERDRIVE = 0.4
LAMBDA_VDS = (0.9, 1.8)

# region of the model-fit errors: overdrive range, with VDS from VGS - VT to VDD
FIT_OVERDRIVE = (0.1, 0.5)


class ExtractionError(ValueError):
    pass


@dataclass
class Parameters:
    device: str
    l_um: float
    corner: str
    temp_c: float
    vt_v: float
    ucox_ua_per_v2: float
    lambda_per_v: float


def load(root, device, l, corner):
    """One stored table as a dict of its axes and quantities, read and checked by the lookup."""
    try:
        table = read_table(table_path(root, device, l, corner), device, l, corner)
    except TableError as error:
        raise ExtractionError(str(error)) from None
    return {"device": device, "corner": corner, "l_um": table.l, "w_um": table.w,
            "temp_c": table.temps, "vsb": table.vsb, "vds": table.vds, "vgs": table.vgs,
            **table.data}


def where(table, temp):
    label = f"{table['device']} at L = {float(table['l_um']):g} um, {table['corner']}, {temp:g} C"
    return label


def axis_index(values, value, name, label):
    found = np.flatnonzero(np.isclose(values, value, atol=1e-9))
    if not len(found):
        raise ExtractionError(f"{label}: {name} = {value:g} is not on the sweep")
    return int(found[0])


def curve(table, quantity, temp, vds, vsb=0.0):
    """One quantity against VGS at a stored temperature, VSB and VDS (VDS interpolated)."""
    label = where(table, temp)
    t = axis_index(table["temp_c"], temp, "temp", label)
    b = axis_index(table["vsb"], vsb, "vsb", label)
    grid = table["vds"]
    if not grid[0] <= vds <= grid[-1]:
        raise ExtractionError(f"{label}: vds = {vds:g} is off the sweep")
    upper = min(int(np.searchsorted(grid, vds)), len(grid) - 1)
    lower = max(upper - 1, 0)
    values = np.asarray(table[quantity][t, b], dtype=float)
    if grid[upper] == grid[lower]:
        return values[upper]
    weight = (vds - grid[lower]) / (grid[upper] - grid[lower])
    return values[lower] * (1 - weight) + values[upper] * weight


def at_vgs(vgs, values, point):
    return float(np.interp(point, vgs, values))


def threshold(table, temp):
    """VGS where ID first rises through the handout's current, log-linear between points."""
    label = where(table, temp)
    kind = DEVICES[str(table["device"])][1]
    target = VT_CURRENT[kind] * float(table["w_um"]) / float(table["l_um"])
    vgs = table["vgs"]
    current = curve(table, "id", temp, VT_VDS)
    above = np.flatnonzero(current >= target)
    if not len(above) or above[0] == 0:
        raise ExtractionError(
            f"{label}: ID never crosses {target * 1e6:.3g} uA between "
            f"VGS = {vgs[0]:g} V and {vgs[-1]:g} V")
    k = int(above[0])
    low, high = np.log(max(current[k - 1], 1e-30)), np.log(current[k])
    return float(vgs[k - 1] + (np.log(target) - low) / (high - low) * (vgs[k] - vgs[k - 1]))


def line_slope(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def saturation_points(vgs, start, stop):
    chosen = (vgs >= start - 1e-9) & (vgs <= stop + 1e-9)
    if chosen.sum() < 2:
        raise ExtractionError(f"fewer than two sweep points between {start:.3f} V and {stop:.3f} V")
    return chosen


def channel_modulation(table, temp, vt):
    """lambda from a straight line through ID against VDS at VT + 0.2 V: slope over intercept."""
    label = where(table, temp)
    vgs = vt + LAMBDA_OVERDRIVE
    if vgs > table["vgs"][-1]:
        raise ExtractionError(f"{label}: VGS = {vgs:.3f} V for lambda is off the sweep")
    vds = table["vds"]
    chosen = (vds >= LAMBDA_VDS[0] - 1e-9) & (vds <= LAMBDA_VDS[1] + 1e-9)
    t = axis_index(table["temp_c"], temp, "temp", label)
    currents = [at_vgs(table["vgs"], table["id"][t, 0, d], vgs) for d in np.flatnonzero(chosen)]
    slope, intercept = line_slope(vds[chosen], np.array(currents))
    if intercept <= 0:
        raise ExtractionError(f"{label}: ID against VDS has no positive intercept")
    return slope / intercept


def transconductance_parameter(table, temp, vt, lam):
    """uCox from the slope of sqrt(ID) against VGS at VDS = VDD/2, less the lambda term."""
    label = where(table, temp)
    vgs = table["vgs"]
    current = curve(table, "id", temp, UCOX_VDS)
    try:
        chosen = saturation_points(vgs, vt + UCOX_OVERDRIVE[0], vt + UCOX_OVERDRIVE[1])
    except ExtractionError as error:
        raise ExtractionError(f"{label}: {error}") from None
    slope, _ = line_slope(vgs[chosen], np.sqrt(current[chosen]))
    aspect = float(table["w_um"]) / float(table["l_um"])
    return 2 * slope ** 2 / (aspect * (1 + lam * UCOX_VDS))


def extract(table, temp):
    vt = threshold(table, temp)
    lam = channel_modulation(table, temp, vt)
    ucox = transconductance_parameter(table, temp, vt, lam)
    return Parameters(str(table["device"]), float(table["l_um"]), str(table["corner"]),
                      float(temp), vt, ucox * 1e6, lam)


def level1(parameters, w, vgs, vds):
    """Saturation current of the level-1 model; zero below VT."""
    overdrive = np.maximum(np.asarray(vgs) - parameters.vt_v, 0)
    return (parameters.ucox_ua_per_v2 * 1e-6 / 2 * w / parameters.l_um * overdrive ** 2
            * (1 + parameters.lambda_per_v * np.asarray(vds)))


def worst_index(errors):
    """Index of the error of largest magnitude; the first of equal ones."""
    errors = np.asarray(errors, dtype=float)
    if not errors.size:
        raise ExtractionError("no points to judge")
    return int(np.argmax(np.abs(errors)))


def worst(errors):
    return float(np.asarray(errors, dtype=float)[worst_index(errors)])


def fit_errors(table, parameters):
    """Relative error of the level-1 model against the sweep over the saturation region, in %."""
    label = where(table, parameters.temp_c)
    t = axis_index(table["temp_c"], parameters.temp_c, "temp", label)
    vgs, vds = table["vgs"], table["vds"]
    overdrive = vgs - parameters.vt_v
    columns = (overdrive >= FIT_OVERDRIVE[0] - 1e-9) & (overdrive <= FIT_OVERDRIVE[1] + 1e-9)
    errors, points = [], []
    for g in np.flatnonzero(columns):
        for d in np.flatnonzero((vds >= overdrive[g] - 1e-9) & (vds <= VDD + 1e-9)):
            simulated = float(table["id"][t, 0, d, g])
            model = float(level1(parameters, float(table["w_um"]), vgs[g], vds[d]))
            errors.append(100 * (model - simulated) / simulated)
            points.append((vgs[g], vds[d]))
    if not errors:
        raise ExtractionError(f"{label}: no saturation points for the model fit")
    errors = np.array(errors)
    k = worst_index(errors)
    return {"rms_pct": float(np.sqrt(np.mean(errors ** 2))), "worst_pct": float(errors[k]),
            "worst_vgs_v": float(points[k][0]), "worst_vds_v": float(points[k][1]),
            "points": len(errors)}


PARAMETER_COLUMNS = ["device", "l_um", "corner", "temp_c", "vt_v", "ucox_ua_per_v2",
                     "lambda_per_v"]
FIT_COLUMNS = ["device", "l_um", "corner", "temp_c", "rms_pct", "worst_pct", "worst_vgs_v",
               "worst_vds_v", "points"]


def extract_all(root, devices, lengths, corners, temps):
    rows, fits = [], []
    for device in devices:
        for l in lengths:
            for corner in corners:
                table = load(root, device, l, corner)
                for temp in temps:
                    parameters = extract(table, temp)
                    rows.append(parameters)
                    fit = fit_errors(table, parameters)
                    fits.append({"device": device, "l_um": l, "corner": corner,
                                 "temp_c": temp, **fit})
    return rows, fits


def write_parameters(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(PARAMETER_COLUMNS)
        for row in rows:
            writer.writerow([row.device, f"{row.l_um:g}", row.corner, f"{row.temp_c:g}",
                             f"{row.vt_v:.4f}", f"{row.ucox_ua_per_v2:.2f}",
                             f"{row.lambda_per_v:.4f}"])


def write_fits(path, fits):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(FIT_COLUMNS)
        for fit in fits:
            writer.writerow([fit["device"], f"{fit['l_um']:g}", fit["corner"],
                             f"{fit['temp_c']:g}", f"{fit['rms_pct']:.1f}",
                             f"{fit['worst_pct']:.1f}", f"{fit['worst_vgs_v']:.3f}",
                             f"{fit['worst_vds_v']:.3f}", fit["points"]])
