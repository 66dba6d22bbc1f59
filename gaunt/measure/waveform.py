"""Waveforms written by ngspice's wrdata, and the timing helpers that the transient measurements share."""

import os
import sys
from pathlib import Path

import numpy as np

from gaunt.blocks import amux_core
from gaunt.params import ParameterError

DESIGN = Path("designs/amux_core/design.yaml")


class MeasureError(Exception):
    """A waveform or a result that a measurement cannot stand on."""


def run_folder() -> Path:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def interface() -> dict:
    """The core's interface levels, from its design file in the project root."""
    try:
        return amux_core.load(DESIGN)["interface"]
    except ParameterError as error:
        raise MeasureError(str(error)) from None


def read(path: Path, names: list[str], least_rows: int = 2) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The first name is the scale, which must rise strictly from row to row.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    if header != names:
        raise MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {least_rows} needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(row)} fields, expected {len(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} does not rise strictly")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time: np.ndarray, values: np.ndarray, rising: bool) -> np.ndarray:
    """Times at which the waveform crosses zero in one direction, by linear interpolation."""
    before, after = values[:-1], values[1:]
    found = np.flatnonzero((before < 0) & (after >= 0)) if rising else np.flatnonzero((before > 0) & (after <= 0))
    share = before[found] / (before[found] - after[found])
    return time[found] + share * (time[found + 1] - time[found])


def fundamental(time: np.ndarray, values: np.ndarray, frequency: float, points: int = 4096) -> complex:
    """Complex amplitude of the fundamental over the last whole period of a waveform."""
    start = time[-1] - 1 / frequency
    if start < time[0] - 1e-6 / frequency:
        raise MeasureError(f"the waveform lasts {time[-1] - time[0]:.4g} s, less than a period at {frequency:.4g} Hz")
    grid = start + np.arange(points) / (points * frequency)
    samples = np.interp(grid, time, values)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start)))


def main(name: str, measure) -> int:
    """Prints a measurement's figures, or its error on stderr with exit code 1 and no figure at all."""
    try:
        lines = measure(run_folder())
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
