"""Output offset of the two selections and their difference, from the offset testbench's log."""

import math
import re
import sys
from pathlib import Path

from gaunt.measure.waveform import MeasureError, main

SELECTIONS = ("offset_in1_mv", "offset_in2_mv")
PRINTED = re.compile(r"^\s*(offset_in[12]_mv)\s*=\s*(\S+)\s*$")


def read(log: Path) -> dict[str, float]:
    """The offset of each selection, printed exactly once each by the deck."""
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if not line.strip().lower().startswith(SELECTIONS):
            continue
        match = PRINTED.match(line.lower())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{log}: cannot read '{line.strip()}'")
        name = match.group(1)
        if name in found:
            raise MeasureError(f"{log}: {name} is printed twice")
        found[name] = value
    missing = [name for name in SELECTIONS if name not in found]
    if missing:
        raise MeasureError(f"{log}: no {' or '.join(missing)}")
    return found


def measure(folder: Path) -> list[str]:
    first, second = (read(folder / "run.log")[name] for name in SELECTIONS)
    # A mismatch statistic takes one value a sample, so offset_mv is the selection with the larger
    # magnitude, with its sign. Each selection has rows of its own too, so neither hides the other.
    larger = first if abs(first) >= abs(second) else second
    return [f"offset_mv = {larger:.5f}", f"offset_diff_mv = {first - second:.5f}"]


if __name__ == "__main__":
    sys.exit(main("offset", measure))
