"""PAM4 eye at the interleaved output of the pam4 testbench."""

import sys
from pathlib import Path

import numpy as np

from gaunt.measure.waveform import MeasureError, crossings, interface, main, read

SKIPPED_PERIODS = 2
SYMBOLS = 128                   # least number of output symbols in the eye
PHASE_STEP = 0.1e-12
LEVEL_TOLERANCE = 0.01          # share of full scale that a selected input may move
SWING_TOLERANCE = 0.01
TRANSIENT = ["time", "clock", "vout", "vin1", "vin2"]


def windows(time: np.ndarray, clock: np.ndarray) -> tuple[np.ndarray, float]:
    """Starts of the output symbols (zero crossings of the clock) that the eye is made of, and the symbol time."""
    edges = np.sort(np.concatenate([crossings(time, clock, rising=True), crossings(time, clock, rising=False)]))
    if len(edges) < 3:
        raise MeasureError(f"the clock crosses zero {len(edges)} times")
    interval = float(np.median(np.diff(edges)))
    starts = edges[:-1]
    starts = starts[(starts + interval / 2 > time[0] + SKIPPED_PERIODS * 2 * interval) & (starts + 1.5 * interval <= time[-1])]
    if len(starts) < SYMBOLS:
        raise MeasureError(f"{len(starts)} output symbols after the first {SKIPPED_PERIODS} clock periods, {SYMBOLS} needed")
    return starts, interval


def codes(wave: dict, starts: np.ndarray, interval: float, full_vpp: float) -> np.ndarray:
    """The code (0 to 3) that the selected input holds over each output symbol, which must not move meanwhile."""
    levels = full_vpp * (np.arange(4) / 3 - 0.5)
    inside = np.linspace(0, 1, 41) * interval
    found = []
    for start in starts:
        number = 1 if np.interp(start + interval / 2, wave["time"], wave["clock"]) > 0 else 2
        held = np.interp(start + inside, wave["time"], wave[f"vin{number}"])
        code = int(np.argmin(np.abs(levels - np.mean(held))))
        moved = float(np.max(np.abs(held - levels[code])))
        if moved > LEVEL_TOLERANCE * full_vpp:
            raise MeasureError(f"input {number} is {moved * 1000:.1f} mV away from a PAM4 level while selected, "
                               f"from {start * 1e12:.1f} ps")
        found.append(code)
    found = np.array(found)
    if missing := [code for code in range(4) if code not in found]:
        raise MeasureError(f"no output symbol carries the code(s) {missing}")
    return found


def eyes(samples: np.ndarray, found: np.ndarray) -> np.ndarray:
    """Opening of each of the three eyes (lowest first) at each phase: samples are symbols by phases."""
    return np.array([samples[found == code + 1].min(axis=0) - samples[found == code].max(axis=0) for code in range(3)])


def opening(phases: np.ndarray, height: np.ndarray, best: int) -> float:
    """Width of the run of phases around the best one where every eye is open, with interpolated ends."""
    if height[best] <= 0:
        return 0.0
    left, right = best, best
    while left > 0 and height[left - 1] > 0:
        left -= 1
    while right < len(height) - 1 and height[right + 1] > 0:
        right += 1
    start, end = phases[left], phases[right]
    if left > 0:
        start -= (phases[left] - phases[left - 1]) * height[left] / (height[left] - height[left - 1])
    if right < len(height) - 1:
        end += (phases[right + 1] - phases[right]) * height[right] / (height[right] - height[right + 1])
    return float(end - start)


def measure(folder: Path, full_vpp: float | None = None) -> list[str]:
    if full_vpp is None:
        full_vpp = interface()["full_scale_vpp"]
    wave = read(folder / "pam4_tran.txt", TRANSIENT, least_rows=100)
    starts, interval = windows(wave["time"], wave["clock"])
    found = codes(wave, starts, interval, full_vpp)

    phases = np.arange(-interval / 2, 1.5 * interval, PHASE_STEP)
    samples = np.interp(starts[:, None] + phases[None, :], wave["time"], wave["vout"])
    openings = eyes(samples, found)
    height = openings.min(axis=0)
    best = int(np.argmax(height))
    # A dead or inverted output has no eye to measure, so it fails rather than reading as a zero opening.
    means = [float(samples[found == code, best].mean()) for code in range(4)]
    if not all(upper > lower for lower, upper in zip(means, means[1:])):
        raise MeasureError("the output's mean levels at the best phase do not rise with the code: "
                           + ", ".join(f"{value * 1000:.2f}" for value in means) + " mV")
    width = opening(phases, height, best)

    span = (wave["time"] >= starts[0]) & (wave["time"] <= starts[-1] + interval)
    lines = [f"{len(starts)} output symbols, best phase {phases[best] * 1e12:.1f} ps after the clock crossing, eyes "
             + ", ".join(f"{value * 1000:.2f}" for value in openings[:, best]) + " mV, lowest first",
             f"eye_height_mv = {height[best] * 1000:.3f}", f"eye_width_ps = {width * 1e12:.2f}"]
    for number in (1, 2):
        swing = float(np.ptp(wave[f"vin{number}"][span]))
        if not abs(swing - full_vpp) <= SWING_TOLERANCE * full_vpp:
            raise MeasureError(f"input {number} spans {swing:.5g} V at the pins, not {full_vpp:.5g} V within {SWING_TOLERANCE:.0%}")
        lines.append(f"vin_pp_v = {swing:.5f}")
    return lines


if __name__ == "__main__":
    sys.exit(main("pam4", measure))
