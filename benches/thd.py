import math
import os
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 5e6
PERIODS = 5
HARMONICS = range(2, 10)


class WaveformError(Exception):
    pass


def read_waveform(path):
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]

    # wrdata may put the vector names on the first line
    if lines and not is_number(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise WaveformError(f"{path} holds no samples")

    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2 or not all(is_number(field) for field in fields):
            raise WaveformError(f"{path}: sample {number} is not a time and a value: {' '.join(fields)}")
        rows.append([float(field) for field in fields])
    samples = np.array(rows)
    if not np.all(np.isfinite(samples)):
        raise WaveformError(f"{path} holds a value that is not finite")
    return samples[:, 0], samples[:, 1]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def thd_db(time, value, frequency=FREQUENCY, periods=PERIODS):
    if len(time) < 3:
        raise WaveformError(f"{len(time)} samples are too few")
    steps = np.diff(time)
    step = steps.mean()
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise WaveformError(f"samples are not evenly spaced (steps from {steps.min():.4g} s to {steps.max():.4g} s)")

    per_period = 1 / (frequency * step)
    if abs(per_period - round(per_period)) > 1e-3 or round(per_period) <= 2 * max(HARMONICS):
        raise WaveformError(f"a step of {step:.4g} s does not give a whole number of samples per period")
    count = periods * round(per_period)
    if len(value) < count:
        raise WaveformError(f"{len(value)} samples cover less than the {periods} periods needed ({count} samples)")

    spectrum = np.abs(np.fft.rfft(value[-count:]))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise WaveformError("the fundamental is zero")
    harmonics = math.sqrt(sum(spectrum[k * periods] ** 2 for k in HARMONICS))
    if harmonics == 0:
        raise WaveformError("the harmonics are exactly zero, so the waveform is not a simulated one")
    return 20 * math.log10(harmonics / fundamental)


def main(arguments):
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "distortion.txt"
    else:
        return "thd: give the waveform file, or set SIGNOFF_DIR"
    try:
        figure = thd_db(*read_waveform(path))
    except WaveformError as error:
        return f"thd: {error}"
    print(f"thd_db = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
