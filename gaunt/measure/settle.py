"""Settling error at the middle of each output symbol, from the settle testbench."""

import sys
from pathlib import Path

import numpy as np

from gaunt.measure.waveform import MeasureError, crossings, interface, main, read

SKIPPED_PERIODS = 2
SYMBOLS = 40                    # measured symbols, both inputs together
LEAST_LEVEL_V = 0.01
SWING_TOLERANCE = 0.01          # share of the held input level
STATIC = ["v-sweep", "vout"]
TRANSIENT = ["time", "clock", "vout", "vin1", "vin2"]


def static_levels(path: Path) -> dict[int, float]:
    """Output level of each input's clock state, from a two-point sweep of the clock."""
    sweep = read(path, STATIC)
    if len(sweep["v-sweep"]) != 2 or not sweep["v-sweep"][0] < 0 < sweep["v-sweep"][1]:
        raise MeasureError(f"{path}: expected one point in each clock state, input 2 selected first")
    levels = {1: float(sweep["vout"][1]), 2: float(sweep["vout"][0])}
    for number, level in levels.items():
        if abs(level) < LEAST_LEVEL_V:
            raise MeasureError(f"{path}: the static output with input {number} selected is {level * 1000:.3g} mV")
    return levels


def zero_crossings(time: np.ndarray, signal: np.ndarray, name: str) -> np.ndarray:
    edges = np.sort(np.concatenate([crossings(time, signal, rising=True), crossings(time, signal, rising=False)]))
    if len(edges) < 3:
        raise MeasureError(f"the {name} crosses zero {len(edges)} times")
    return edges


def symbol_middles(time: np.ndarray, clock: np.ndarray, output: np.ndarray) -> np.ndarray:
    """Middles of the output symbols, midway between the output's own zero crossings.

    The output lags the clock by a few ps, so the clock's crossings would put the sample early in
    each output symbol. The clock only sets the period and the skipped start.
    """
    period = 2 * np.median(np.diff(zero_crossings(time, clock, "clock")))
    edges = zero_crossings(time, output, "output")
    middles = (edges[:-1] + edges[1:]) / 2
    return middles[middles > time[0] + SKIPPED_PERIODS * period]


def measure(folder: Path, static_v: float | None = None) -> list[str]:
    if static_v is None:
        static_v = interface()["static_v"]
    levels = static_levels(folder / "settle_static.txt")
    wave = read(folder / "settle_tran.txt", TRANSIENT, least_rows=100)
    middles = symbol_middles(wave["time"], wave["clock"], wave["vout"])
    if len(middles) < SYMBOLS:
        raise MeasureError(f"{len(middles)} symbols after the first {SKIPPED_PERIODS} clock periods, {SYMBOLS} needed")

    selected = np.where(np.interp(middles, wave["time"], wave["clock"]) > 0, 1, 2)
    output = np.interp(middles, wave["time"], wave["vout"])
    window = (wave["time"] >= middles[0]) & (wave["time"] <= middles[-1])
    lines = [f"{len(middles)} symbols measured from {middles[0] * 1e12:.1f} ps to {middles[-1] * 1e12:.1f} ps"]
    for number, intended in ((1, static_v), (2, -static_v)):
        mine = selected == number
        if not np.any(mine):
            raise MeasureError(f"no symbol selects input {number}")
        level = levels[number]
        errors = 100 * np.abs(output[mine] - level) / abs(level)
        worst = int(np.argmax(errors))
        held = float(np.mean(wave[f"vin{number}"][window]))
        if abs(held - intended) > SWING_TOLERANCE * abs(intended):
            raise MeasureError(f"input {number} is held at {held:.5g} V at the pins, not {intended:.5g} V within {SWING_TOLERANCE:.0%}")
        lines += [f"input {number} selected: {np.count_nonzero(mine)} symbols, static level {level * 1000:.2f} mV, "
                  f"worst at {middles[mine][worst] * 1e12:.1f} ps",
                  f"settle_error_pct = {errors[worst]:.4f}", f"vin_v = {held:.5f}"]
    return lines


if __name__ == "__main__":
    sys.exit(main("settle", measure))
