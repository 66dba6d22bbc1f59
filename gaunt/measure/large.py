"""Gain compression at full scale from the large testbench, checked against the DC transfer curve."""

import sys
from pathlib import Path

import numpy as np

from gaunt.measure import clocked
from gaunt.measure.waveform import MeasureError, fundamental, interface, main, read

FREQUENCY = 1e9                 # the testbench's sine
PERIODS = 2                     # length of each transient, the last period measured
SWEEP_V = 0.6                   # the DC sweep runs from -SWEEP_V to SWEEP_V
SMALL_VPP = 0.01
SWING_TOLERANCE = 0.01          # share of the intended swing at the pins
AGREEMENT = 0.3                 # share of the DC curve's compression
AGREEMENT_FLOOR_DB = 0.01
GAIN_AGREEMENT = 0.1            # small-signal gain of the DC curve against the transient's
LEVEL_TOLERANCE = clocked.LEVEL_TOLERANCE
TRANSIENT = ["time", "vin", "vout", "input_cm", "clock_cm"]
SWEEP = ["v-sweep", "vin", "vout"]


def levels() -> dict[str, float]:
    """Common modes at the pins for the run's cm_drift and cm_skew, which signoff sets in the environment."""
    try:
        return clocked.common_modes(interface(), *clocked.shifts())
    except clocked.MeasureError as error:
        raise MeasureError(str(error)) from None


def check_common_modes(path: Path, wave: dict[str, np.ndarray], common_modes: dict[str, float]) -> None:
    for kind in ("input", "clock"):
        values = wave[f"{kind}_cm"]
        worst = float(values[np.argmax(np.abs(values - common_modes[kind]))])
        if not abs(worst - common_modes[kind]) <= LEVEL_TOLERANCE:
            raise MeasureError(f"{path}: {kind} common mode {worst:.5g} V at the pins, not {common_modes[kind]:.5g} V "
                               f"within {LEVEL_TOLERANCE * 1000:g} mV")


def transient_gain(path: Path, common_modes: dict[str, float]) -> tuple[float, float]:
    """Gain at the fundamental and the peak-to-peak input over the last period."""
    wave = read(path, TRANSIENT, least_rows=100)
    if wave["time"][-1] < PERIODS / FREQUENCY * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {wave['time'][-1] * 1e9:.4g} ns, before the {PERIODS / FREQUENCY * 1e9:.4g} ns of the run")
    check_common_modes(path, wave, common_modes)
    gain = abs(fundamental(wave["time"], wave["vout"], FREQUENCY)) / abs(fundamental(wave["time"], wave["vin"], FREQUENCY))
    last = wave["time"] >= wave["time"][-1] - 1 / FREQUENCY
    return gain, float(np.ptp(wave["vin"][last]))


def curve_gain(vin: np.ndarray, vout: np.ndarray, vpp: float, points: int = 4096) -> float:
    """Gain at the fundamental of a DC transfer curve driven by a sine of vpp peak-to-peak."""
    amplitude = vpp / 2
    if vin[0] > -amplitude or vin[-1] < amplitude:
        raise MeasureError(f"the DC sweep spans {vin[0]:.4g} V to {vin[-1]:.4g} V, short of +/-{amplitude:.4g} V")
    phase = 2 * np.pi * np.arange(points) / points
    output = np.interp(amplitude * np.sin(phase), vin, vout)
    return abs(2 * np.mean(output * np.exp(-1j * phase))) / amplitude


def curve_gains(path: Path, full_vpp: float) -> tuple[float, float]:
    """Small-signal and full-scale gains of a DC transfer curve."""
    sweep = read(path, SWEEP, least_rows=100)
    if np.any(np.diff(sweep["vin"]) <= 0):
        raise MeasureError(f"{path}: the input at the pins does not rise strictly over the sweep")
    if sweep["vin"][0] > -SWEEP_V + 1e-9 or sweep["vin"][-1] < SWEEP_V - 1e-9:
        raise MeasureError(f"{path}: spans {sweep['vin'][0]:.4g} V to {sweep['vin'][-1]:.4g} V, not the +/-{SWEEP_V:g} V of the run")
    return curve_gain(sweep["vin"], sweep["vout"], SMALL_VPP), curve_gain(sweep["vin"], sweep["vout"], full_vpp)


# Each test is written as "not within", so that a NaN fails it too.
def check_swing(measured: float, intended: float, what: str) -> None:
    if not abs(measured - intended) <= SWING_TOLERANCE * intended:
        raise MeasureError(f"{what}: {measured:.5g} V peak-to-peak at the pins, not {intended:.5g} V within {SWING_TOLERANCE:.0%}")


def check_gain(transient: float, curve: float, what: str) -> None:
    if not (transient > 0 and curve > 0):
        raise MeasureError(f"{what}: small-signal gain {transient:.4g} from the transient and {curve:.4g} from the "
                           "DC transfer curve; a gain must be above zero")
    if not abs(transient - curve) <= GAIN_AGREEMENT * curve:
        raise MeasureError(f"{what}: small-signal gain {transient:.4f} from the transient against {curve:.4f} "
                           f"from the DC transfer curve, more than {GAIN_AGREEMENT:.0%} apart")


def check_agreement(transient_db: float, curve_db: float, what: str) -> None:
    allowed = max(AGREEMENT * abs(curve_db), AGREEMENT_FLOOR_DB)
    if not abs(transient_db - curve_db) <= allowed:
        raise MeasureError(f"{what}: compression {transient_db:.4f} dB from the transient against {curve_db:.4f} dB "
                           f"from the DC transfer curve, more than {allowed:.4f} dB apart")


def selection(folder: Path, number: int, full_vpp: float, common_modes: dict[str, float]) -> tuple[float, float, float]:
    """Compression from the transient and from the DC curve, and the full-scale swing at the pins, of one input."""
    what = f"input {number}"
    small_gain, small_vpp = transient_gain(folder / f"large_small_in{number}.txt", common_modes)
    full_gain, vin_pp = transient_gain(folder / f"large_full_in{number}.txt", common_modes)
    check_swing(small_vpp, SMALL_VPP, f"{what}, small signal")
    check_swing(vin_pp, full_vpp, f"{what}, full scale")
    curve_small, curve_full = curve_gains(folder / f"large_dc_in{number}.txt", full_vpp)
    check_gain(small_gain, curve_small, what)
    check_gain(full_gain, curve_full, f"{what}, full scale")
    compression = 20 * np.log10(small_gain / full_gain)
    curve = 20 * np.log10(curve_small / curve_full)
    check_agreement(compression, curve, what)
    return compression, curve, vin_pp


def measure(folder: Path, full_vpp: float | None = None, common_modes: dict[str, float] | None = None) -> list[str]:
    if full_vpp is None:
        full_vpp = interface()["full_scale_vpp"]
    if common_modes is None:
        common_modes = levels()
    lines = []
    for number in (1, 2):
        compression, curve, vin_pp = selection(folder, number, full_vpp, common_modes)
        lines += [f"input {number} selected: {compression:.4f} dB from the transient, {curve:.4f} dB from the DC curve",
                  f"compression_db = {compression:.5f}", f"vin_pp_v = {vin_pp:.5f}"]
    return lines


if __name__ == "__main__":
    sys.exit(main("large", measure))
