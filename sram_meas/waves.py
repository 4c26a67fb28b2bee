"""Waveform files written by the benches."""
import math
import os
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A bench's output is missing, garbled or holds no answer."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict from lower-case vector name to a numpy array; the scale is 'time'
    (or the sweep's name) as ngspice wrote it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")

    # check the header
    names = [name.lower() for name in lines[0].split()]
    if not names or any(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: no header of vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a vector name repeats (set wr_singlescale)")

    # parse every row, refusing anything short or unreadable
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def run_dir():
    """The folder of the run that signoff gives a post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def vdd():
    """The corner's supply from signoff's environment."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasurementError("SIGNOFF_VDD is not set")

    # refuse text, NaN and a supply of zero, which would pass every comparison against VDD/2
    try:
        supply = float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is not a number: {value!r}") from None
    if not (math.isfinite(supply) and supply > 0):
        raise MeasurementError(f"SIGNOFF_VDD is not a positive supply: {value!r}")
    return supply


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
