"""The sized design held against a stored reference: ota.json whole and the predicted figures
at three points."""

import argparse
import json
import math
import sys
from pathlib import Path

from .predict import FIGURES, PredictionError, read_predictions, where
from .spec import DesignError

# relative tolerance of every number, and the absolute one of figures in dB and deg
RELATIVE = 1e-3
ABSOLUTE = {"dB": 0.01, "deg": 0.01}
# ota.json rounds the currents to 1e-4 uA, so a zero may read half of that
ROUNDING = 5e-5
POINTS = (("tt", 1.8, 27.0), ("ss", 1.62, 125.0), ("ss_rclow", 1.62, 125.0))
# keys of ota.json that measure the run, not the design
RUN_KEYS = ("seconds",)
REFERENCE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "sized_reference.json"
UNITS = {figure.name: figure.unit for figure in FIGURES}


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise DesignError(f"{what} {path} is garbled: {error}") from None


def design_part(data):
    return {key: value for key, value in data.items() if key not in RUN_KEYS}


def write(design="build/design", out=REFERENCE, points=POINTS):
    folder = Path(design)
    data = design_part(read_json(folder / "ota.json", "sized design"))
    predictions = read_predictions(folder / "predictions.csv", list(points))
    rows = [{"figure": figure.name, "corner": point[0], "vdd": point[1], "temp": point[2],
             "value": predictions[figure.name][point]}
            for point in points for figure in FIGURES]
    reference = {"written_by": f"python3 -m hasmo.sizing.reference write --design {design}",
                 "design": data, "predictions": rows}
    Path(out).write_text(json.dumps(reference, indent=1) + "\n")
    return Path(out)


def near(found, expected, absolute=None):
    """Within RELATIVE, or within an absolute bound where one is given (dB and deg)."""
    bound = absolute if absolute is not None else max(RELATIVE * abs(expected), ROUNDING)
    return abs(found - expected) <= bound * (1 + 1e-9)


def leaves(expected, found, path, out):
    """Differences between two parsed JSON values, named by their path."""
    if isinstance(expected, dict):
        if not isinstance(found, dict):
            out.append(f"{path}: {found!r} where a table was expected")
            return
        for key in sorted(set(expected) | set(found)):
            if key not in found:
                out.append(f"{path}.{key}: missing")
            elif key not in expected:
                out.append(f"{path}.{key}: not in the reference")
            else:
                leaves(expected[key], found[key], f"{path}.{key}", out)
    elif isinstance(expected, list):
        if not isinstance(found, list) or len(found) != len(expected):
            out.append(f"{path}: {found!r} where a list of {len(expected)} was expected")
            return
        for index, (first, second) in enumerate(zip(expected, found)):
            leaves(first, second, f"{path}[{index}]", out)
    elif isinstance(expected, (int, float)) and not isinstance(expected, bool):
        if (not isinstance(found, (int, float)) or isinstance(found, bool)
                or not math.isfinite(found) or not near(found, expected)):
            out.append(f"{path}: {found!r} against {expected!r}")
    elif found != expected:
        out.append(f"{path}: {found!r} against {expected!r}")


def differences(reference, design="build/design"):
    """Every difference of the built design from the reference past its tolerance."""
    stored = read_json(reference, "reference")
    try:
        expected, rows = stored["design"], stored["predictions"]
        points = [(row["corner"], float(row["vdd"]), float(row["temp"])) for row in rows]
        values = [(row["figure"], float(row["value"])) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"reference {reference} is garbled: {error!r}") from None
    if not rows:
        raise DesignError(f"reference {reference} holds no predicted figure")
    folder = Path(design)
    out = []
    leaves(expected, design_part(read_json(folder / "ota.json", "sized design")), "ota.json",
           out)
    try:
        predictions = read_predictions(folder / "predictions.csv", sorted(set(points)))
    except PredictionError as error:
        raise DesignError(str(error)) from None
    for point, (figure, value) in zip(points, values):
        if figure not in UNITS:
            raise DesignError(f"reference {reference} names no predicted figure {figure!r}")
        found = predictions[figure][point]
        if not near(found, value, ABSOLUTE.get(UNITS[figure])):
            out.append(f"{figure} at {where(point)}: {found:g} {UNITS[figure]} against "
                       f"{value:g}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hasmo.sizing.reference")
    parser.add_argument("action", choices=("write", "check"))
    parser.add_argument("--design", default="build/design")
    parser.add_argument("--reference", default=str(REFERENCE))
    args = parser.parse_args(argv)
    try:
        if args.action == "write":
            print(f"reference: {write(args.design, args.reference)}")
            return 0
        found = differences(args.reference, args.design)
    except (DesignError, PredictionError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(f"reference: differs: {line}")
    print(f"reference: {len(found)} differences from {args.reference}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
