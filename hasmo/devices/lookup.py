"""gm/ID lookup in the stored transistor tables of build/devices."""

import math
import re
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sweep import LENGTHS, QUANTITIES, table_path

OPERANDS = QUANTITIES + ("vgs", "w")
INDEX = {name: k for k, name in enumerate(QUANTITIES)}
NAMED = {"ft": ("gm", "cgg", 1 / (2 * math.pi))}
AXES = ("temp_c", "vsb", "vds", "vgs")

# a request this close to the end of an axis is taken as on it, to absorb the
# rounding of voltages and lengths that a sizing loop computes
EDGE = 1e-9


class OffGrid(ValueError):
    def __init__(self, axis, message):
        super().__init__(f"{axis} {message}")
        self.axis = axis


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Where:
    """The bias of a lookup, for its error messages."""
    device: str
    l: float
    vds: float
    vsb: float
    temp: float

    def __str__(self):
        return (f"{self.device} at L = {self.l:g} um, vds {self.vds:g} V, vsb {self.vsb:g} V, "
                f"{self.temp:g} C")


@dataclass
class Table:
    path: Path
    l: float
    w: float
    temps: np.ndarray
    vsb: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    data: dict
    stack: np.ndarray = None

    def __post_init__(self):
        if self.stack is None:
            self.stack = np.stack([self.data[name] for name in QUANTITIES]).astype(float)
        # logarithms of the positive entries, taken once for the blends of every lookup
        self.positive = self.stack > 0
        self.logs = np.log(np.where(self.positive, self.stack, 1.0))
        self.layers = {}

    def layer(self, temp):
        """Index of a stored temperature."""
        if temp not in self.layers:
            found = np.flatnonzero(np.abs(self.temps - temp) <= 1e-6)
            if not found.size:
                stored = ", ".join(f"{t:g}" for t in self.temps)
                raise OffGrid("temp", f"{temp:g} C is not stored in {self.path} ({stored} C)")
            self.layers[temp] = int(found[0])
        return self.layers[temp]


def parse_quantity(name):
    """Numerator, denominator (or None) and scale of a quantity name."""
    key = "".join(str(name).split()).lower()
    if key in NAMED:
        return NAMED[key]
    top, slash, bottom = key.partition("/")
    if top in OPERANDS and (bottom in OPERANDS if slash else True):
        return top, bottom or None, 1.0
    raise ValueError(f"unknown quantity {name!r}; use one of {', '.join(OPERANDS)}, "
                     f"a ratio of two of them or {', '.join(NAMED)}")


def read_table(path, device, l, corner):
    if not path.is_file():
        raise TableError(f"table missing: {path}")
    try:
        with np.load(path) as stored:
            fields = {key: stored[key] for key in stored.files}
    except (OSError, EOFError, ValueError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"unreadable table {path}: {error}") from None

    missing = [key for key in ("device", "corner", "l_um", "w_um") + AXES + QUANTITIES
               if key not in fields]
    if missing:
        raise TableError(f"table {path} lacks {', '.join(missing)}")
    if (str(fields["device"]) != device or str(fields["corner"]) != corner
            or not math.isclose(float(fields["l_um"]), l, rel_tol=1e-6)):
        raise TableError(f"table {path} holds {fields['device']} at L = {fields['l_um']} um, "
                         f"corner {fields['corner']}")

    axes = [np.asarray(fields[axis], dtype=float) for axis in AXES]
    for axis, values in zip(AXES, axes):
        if values.ndim != 1 or not values.size or np.any(np.diff(values) <= 0):
            raise TableError(f"table {path}: axis {axis} is not an ascending list")
    shape = tuple(values.size for values in axes)
    for quantity in QUANTITIES:
        if fields[quantity].shape != shape:
            raise TableError(f"table {path}: {quantity} has shape {fields[quantity].shape}, "
                             f"not {shape}")
    w = float(fields["w_um"])
    if not w > 0:
        raise TableError(f"table {path}: width {w} um")
    for quantity in QUANTITIES:
        if not np.all(np.isfinite(fields[quantity])):
            raise TableError(f"table {path}: {quantity} holds a value that is not finite")

    # the solver leaves residues near 1e-34 A at VDS = 0, which would give gm/ID
    # there a value; clear them because no current flows without drain voltage
    data = {quantity: np.array(fields[quantity]) for quantity in QUANTITIES}
    for quantity in ("id", "gm"):
        data[quantity][:, :, axes[2] == 0, :] = 0
    return Table(path, l, w, *axes, data)


def blend(first, second, weight):
    """Interpolation between two grid values: on the logarithm where both are positive, since
    currents, conductances and capacitances vary near exponentially with the bias below
    threshold, and straight elsewhere."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if weight == 0:
        return first
    if weight == 1:
        return second
    positive = (first > 0) & (second > 0)
    if positive.all():
        return np.exp((1 - weight) * np.log(first) + weight * np.log(second))
    straight = (1 - weight) * first + weight * second
    logarithmic = np.exp((1 - weight) * np.log(np.where(positive, first, 1.0))
                         + weight * np.log(np.where(positive, second, 1.0)))
    return np.where(positive, logarithmic, straight)


def bracket(axis, value, name, path):
    """Grid indices on either side of value and the weight of the upper one."""
    low, high = axis[0], axis[-1]
    if not low - EDGE <= value <= high + EDGE:
        raise OffGrid(name, f"{value:g} V is outside the {low:g} to {high:g} V of {path}")
    if axis.size == 1:
        return 0, 0, 0.0
    value = min(max(value, low), high)
    lower = min(int(np.searchsorted(axis, value, side="right")) - 1, axis.size - 2)
    return lower, lower + 1, (value - axis[lower]) / (axis[lower + 1] - axis[lower])


def crossing(ratio, valid, gm_id):
    """Segment and weight of the first crossing of gm_id, searched down from the highest VGS."""
    lower, upper = ratio[:-1], ratio[1:]
    with np.errstate(invalid="ignore"):
        inside = (valid[:-1] & valid[1:] & (np.minimum(lower, upper) <= gm_id)
                  & (gm_id <= np.maximum(lower, upper)))
    found = np.flatnonzero(inside)
    if not found.size:
        return None
    upper = int(found[-1]) + 1
    if ratio[upper - 1] == ratio[upper]:
        return upper, 0.0
    return upper, (gm_id - ratio[upper]) / (ratio[upper - 1] - ratio[upper])


class Tables:
    def __init__(self, root, lengths=LENGTHS):
        self.root = Path(root)
        self.lengths = tuple(sorted({float(l) for l in lengths}))
        if not self.lengths:
            raise ValueError("no stored lengths given")
        self.cache = {}

    def lookup(self, device, quantity, *, corner, temp, gm_id, l, vds, vsb=0.0):
        """A stored quantity or ratio at gm/ID, L, VDS and VSB (volts as magnitudes)."""
        return self.interpolate(device, quantity, corner, temp, ("gm_id", gm_id), l, vds, vsb)

    def at_density(self, device, quantity, *, corner, temp, id_w, l, vds, vsb=0.0):
        """The same at a drain current per um of width (A/um) in place of gm/ID."""
        return self.interpolate(device, quantity, corner, temp, ("id_w", id_w), l, vds, vsb)

    def at_vgs(self, device, quantity, *, corner, temp, vgs, l, vds, vsb=0.0):
        """The same at a gate voltage (magnitude) in place of gm/ID."""
        return self.interpolate(device, quantity, corner, temp, ("vgs", vgs), l, vds, vsb)

    def state(self, device, *, corner, temp, l, vds, vsb=0.0, **request):
        """Every stored quantity and vgs of one finger of the table's width, at one of
        gm_id, id_w or vgs; the same interpolation as lookup."""
        if len(request) != 1 or next(iter(request)) not in ("gm_id", "id_w", "vgs"):
            raise ValueError("state needs exactly one of gm_id, id_w and vgs")
        request = next(iter(request.items()))
        names = QUANTITIES + ("vgs",)
        lengths = self.neighbours(l)
        found = [self.at_length(self.table(device, length, corner), device, None, None, temp,
                                request, vds, vsb, names=names) for length in lengths]
        if len(found) == 1:
            return found[0]
        (short, long), (first, second) = lengths, found
        weight = math.log(l / short) / math.log(long / short)
        mixed = {}
        for name in names:
            a, b = first[name], second[name]
            if a > 0 and b > 0:
                mixed[name] = math.exp((1 - weight) * math.log(a) + weight * math.log(b))
            else:
                mixed[name] = (1 - weight) * a + weight * b
        return mixed

    def width(self, device, corner="tt"):
        return self.table(device, self.lengths[0], corner).w

    def interpolate(self, device, quantity, corner, temp, request, l, vds, vsb):
        top, bottom, scale = parse_quantity(quantity)
        lengths = self.neighbours(l)
        values = []
        for length in lengths:
            table = self.table(device, length, corner)
            values.append(scale * self.at_length(table, device, top, bottom, temp, request,
                                                 vds, vsb))
        if len(values) == 1:
            return values[0]

        (short, long), (first, second) = lengths, values
        weight = math.log(l / short) / math.log(long / short)
        if first > 0 and second > 0:
            return math.exp((1 - weight) * math.log(first) + weight * math.log(second))
        return (1 - weight) * first + weight * second

    def neighbours(self, l):
        """The stored length equal to l, or the nearest one on each side."""
        low, high = self.lengths[0], self.lengths[-1]
        if not low * (1 - EDGE) <= l <= high * (1 + EDGE):
            raise OffGrid("l", f"{l:g} um is outside the stored lengths {low:g} to {high:g} um")
        for length in self.lengths:
            if math.isclose(l, length, rel_tol=EDGE):
                return (length,)
        short = max(length for length in self.lengths if length < l)
        long = min(length for length in self.lengths if length > l)
        return short, long

    def table(self, device, l, corner):
        key = (device, l, corner)
        if key not in self.cache:
            path = table_path(self.root, device, l, corner)
            if not path.is_file():
                self.check_stored(device, corner)
            self.cache[key] = read_table(path, device, l, corner)
        return self.cache[key]

    def check_stored(self, device, corner):
        folder = self.root / "tables"
        name = re.compile(rf"{re.escape(device)}_l[0-9.e+-]+_(\w+)\.npz")
        corners = {found.group(1) for path in folder.glob("*.npz")
                   if (found := name.fullmatch(path.name))}
        if not corners:
            raise OffGrid("device", f"{device} has no table in {folder}")
        if corner not in corners:
            raise OffGrid("corner", f"{corner} has no table of {device} in {folder} "
                          f"(stored: {', '.join(sorted(corners))})")

    def at_length(self, table, device, top, bottom, temp, request, vds, vsb, names=None):
        layer = table.layer(temp)
        (b0, b1, tb), (d0, d1, td) = (bracket(table.vsb, vsb, "vsb", table.path),
                                      bracket(table.vds, vds, "vds", table.path))

        def surface(quantities, at):
            # the stored quantities over the VGS points at, blended at the request's VSB
            # and VDS; the first blend takes the stored logarithms
            select = (quantities, layer, ((b0,), (b1,)), (d0, d1), at)
            values = table.stack[select]
            if td == 0:
                rows = values[:, :, 0]
            elif td == 1:
                rows = values[:, :, 1]
            else:
                logs, positive = table.logs[select], table.positive[select]
                both = positive[:, :, 0] & positive[:, :, 1]
                rows = np.exp((1 - td) * logs[:, :, 0] + td * logs[:, :, 1])
                if not both.all():
                    rows = np.where(both, rows, (1 - td) * values[:, :, 0] + td * values[:, :, 1])
            return blend(rows[:, 0], rows[:, 1], tb)

        # the tables hold finite values only, so gm/ID is finite wherever current flows and
        # the gm curve is needed for a gm/ID request alone
        axis, target = request
        if axis == "gm_id":
            current, gain = surface(slice(0, 2), slice(None))
            valid = current > 0
            ratio = np.where(valid, gain / np.where(valid, current, 1.0), np.nan)
        else:
            current = surface(slice(0, 1), slice(None))[0]
            valid = current > 0
        point = Where(device, table.l, vds, vsb, temp)
        if not valid.any():
            raise OffGrid("vds", f"{vds:g} V carries no drain current, so no gm/ID "
                          f"({point})")
        if axis == "id_w":
            ratio = np.where(valid, current / table.w, np.nan)
        elif axis == "vgs":
            ratio = np.where(valid, table.vgs, np.nan)
        label = {"gm_id": "gm/ID", "id_w": "ID/W", "vgs": "VGS"}[axis]
        largest, smallest = ratio[valid].max(), ratio[valid].min()
        if target > largest:
            raise OffGrid(axis, f"{target:g} is above the largest {label} ({largest:.4g}) "
                          f"of {point}")
        if not target >= smallest:
            raise OffGrid(axis, f"{target:g} is below the smallest {label} ({smallest:.4g}) "
                          f"of {point}")
        # the drain current is near exponential in VGS below threshold, so a density or a
        # gm/ID is found on its logarithm, as the quantities are interpolated
        if axis != "vgs":
            found = crossing(np.log(np.where(valid, ratio, 1.0)), valid, math.log(target))
        else:
            found = crossing(ratio, valid, target)
        if found is None:
            raise OffGrid(axis, f"{target:g} is not on the {label} curve of {point}")

        # only the two grid rows around the crossing are interpolated
        upper, weight = found
        near = slice(upper - 1, upper + 1)
        vgs = table.vgs[near]
        if weight in (0.0, 1.0):
            row = 1 - int(weight)
            gate = vgs[row]

            def along(values):
                return values[..., row]
        else:
            gate = (1 - weight) * vgs[1] + weight * vgs[0]

            def along(values):
                return blend(values[..., 1], values[..., 0], weight)

        if names:
            values = dict(zip(QUANTITIES, along(surface(slice(None), near)).tolist()))
            values["vgs"] = float(gate)
            return {name: values[name] for name in names}

        def pick(name):
            if name == "vgs":
                return float(gate)
            if name == "w":
                return float(along(np.full(2, table.w)))
            index = INDEX[name]
            return float(along(surface(slice(index, index + 1), near)[0]))

        value = pick(top)
        if bottom:
            below = pick(bottom)
            value = value / below if below else math.nan
        if not math.isfinite(value):
            name = f"{top}/{bottom}" if bottom else top
            raise ValueError(f"{name} is not finite at {label} {target:g} of {point}")
        return value
