"""Sdd21 figures of the ac testbench, from the raw files its deck writes."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf
from spicelib import RawRead

# Port numbers of the deck's port sources
PORTS = {"in1_p": 1, "in1_n": 2, "in2_p": 3, "in2_n": 4, "out_p": 5, "out_n": 6}

# Transparent and deselected input of each selection, in the deck's order
SELECTIONS = (("in1", "in2"), ("in2", "in1"))

REFERENCE_HZ = 1e9
ISOLATION_HZ = 20e9
DROP_DB = 3.0
AGREEMENT_DB = 0.1

PIN_GAIN = re.compile(r"^pin_gain_db\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# READING
def pin_gains(log: Path) -> list[float]:
    """The deck's Vout_d/Vin_d at the pins at 1 GHz, in dB, one a selection."""
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    gains = []
    for line in log.read_text(errors="replace").splitlines():
        line = line.strip()
        if not line.lower().startswith("pin_gain_db"):
            continue
        match = PIN_GAIN.match(line)
        try:
            value = float(match.group(1)) if match else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise MeasureError(f"{log}: cannot read '{line}'")
        gains.append(value)
    if len(gains) != len(SELECTIONS):
        raise MeasureError(f"{log}: {len(gains)} pin_gain_db lines, expected {len(SELECTIONS)}")
    return gains


def read_network(path: Path) -> skrf.Network:
    """The six-port S-parameters of one sp sweep."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), verbose=False)
        names = {name.lower(): name for name in raw.get_trace_names()}
        if not names:
            raise MeasureError(f"{path}: holds no traces")
        frequency = np.real(raw.get_trace(names["frequency"]).get_wave())
        count = len(frequency)
        s = np.empty((count, len(PORTS), len(PORTS)), dtype=complex)
        for row in range(len(PORTS)):
            for column in range(len(PORTS)):
                s[:, row, column] = raw.get_trace(names[f"s_{row + 1}_{column + 1}"]).get_wave()
        declared = int(raw.get_raw_property("No. Points"))
    except MeasureError:
        raise
    except KeyError as error:
        raise MeasureError(f"{path}: no trace {error}") from None
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({error.__class__.__name__}: {error})") from None

    # spicelib reads what a cut file holds, so the point count is checked against the header.
    if count != declared or count < 2:
        raise MeasureError(f"{path}: {count} points, the header declares {declared}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s))):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


# FIGURES
def sdd21(network: skrf.Network, inputs: str) -> np.ndarray:
    """Sdd21 from one input pair to the output, the other ports terminated in 50 ohm."""
    ports = [PORTS[f"{inputs}_p"], PORTS[f"{inputs}_n"], PORTS["out_p"], PORTS["out_n"]]
    four = network.subnetwork([port - 1 for port in ports])
    four.se2gmm(p=2)
    return four.s[:, 1, 0]


def decibels(values: np.ndarray) -> np.ndarray:
    """Magnitude in dB, -inf where the transmission is zero."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def value_at(frequency: np.ndarray, gain_db: np.ndarray, target_hz: float) -> float:
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise MeasureError(f"{target_hz / 1e9:g} GHz lies outside the sweep, "
                           f"{frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    return float(np.interp(np.log10(target_hz), np.log10(frequency), gain_db))


def from_reference(frequency: np.ndarray, gain_db: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The sweep from 1 GHz up, starting with the 1 GHz value."""
    reference = value_at(frequency, gain_db, REFERENCE_HZ)
    above = frequency > REFERENCE_HZ
    return np.concatenate(([REFERENCE_HZ], frequency[above])), np.concatenate(([reference], gain_db[above]))


def bandwidth(frequency: np.ndarray, gain_db: np.ndarray) -> float:
    """First frequency where the gain falls 3 dB below its 1 GHz value, in Hz."""
    frequency, gain_db = from_reference(frequency, gain_db)
    limit = gain_db[0] - DROP_DB
    below = np.flatnonzero(gain_db < limit)
    if below.size == 0:
        raise MeasureError(f"the gain never falls {DROP_DB:g} dB below its 1 GHz value "
                           f"up to {frequency[-1] / 1e9:g} GHz")
    index = below[0]

    # Linear in dB against log frequency, between the last point above the limit and the first below
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    fraction = (gain_db[index - 1] - limit) / (gain_db[index - 1] - gain_db[index])
    return float(10 ** (low + fraction * (high - low)))


def peaking(frequency: np.ndarray, gain_db: np.ndarray) -> float:
    """Largest gain above the 1 GHz value, in dB, or 0."""
    frequency, gain_db = from_reference(frequency, gain_db)
    return float(np.max(gain_db) - gain_db[0])


def figures(frequency: np.ndarray, transparent_db: np.ndarray,
            deselected_db: np.ndarray) -> tuple[dict[str, float], dict[str, str]]:
    """Each figure that can be found, and the reason for each that cannot."""
    rules = {
        "gain_db": lambda: value_at(frequency, transparent_db, REFERENCE_HZ),
        "bw_ghz": lambda: bandwidth(frequency, transparent_db) / 1e9,
        "isolation_db": lambda: (value_at(frequency, transparent_db, ISOLATION_HZ)
                                 - value_at(frequency, deselected_db, ISOLATION_HZ)),
        "peaking_db": lambda: peaking(frequency, transparent_db),
    }
    found, missing = {}, {}
    for name, rule in rules.items():
        try:
            value = rule()
        except MeasureError as error:
            missing[name] = str(error)
            continue
        if np.isfinite(value):
            found[name] = value
        else:
            missing[name] = f"{value} from a transmission of zero"
    return found, missing


def check_agreement(sdd21_db: float, pin_db: float, selection: str) -> None:
    difference = abs(sdd21_db - pin_db)
    if not difference <= AGREEMENT_DB:
        raise MeasureError(f"{selection} selected: Sdd21 of {sdd21_db:.4f} dB and Vout_d/Vin_d at the pins of "
                           f"{pin_db:.4f} dB differ by {difference:.4f} dB at 1 GHz, more than {AGREEMENT_DB:g} dB")


def measure(folder: Path) -> tuple[list[dict[str, float]], list[str]]:
    """Figures of each selection, input 1 first, and a line for each figure that was not found."""
    results, missing = [], []
    for (transparent, deselected), pin_db in zip(SELECTIONS, pin_gains(folder / "run.log")):
        network = read_network(folder / f"ac_{transparent}.raw")
        frequency = network.f
        found, reasons = figures(frequency, decibels(sdd21(network, transparent)),
                                 decibels(sdd21(network, deselected)))
        # Without the gain at 1 GHz the cross-check with the pins cannot be made, so no figure of the
        # selection stands.
        if "gain_db" not in found:
            raise MeasureError(f"{transparent} selected: no gain_db, {reasons['gain_db']}")
        check_agreement(found["gain_db"], pin_db, transparent)
        results.append(found)
        missing += [f"{transparent} selected: no {name}, {reason}" for name, reason in reasons.items()]
    return results, missing


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.measure.ac")
    parser.add_argument("folder", type=Path, nargs="?", help="run folder; $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    folder = args.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print("gaunt.measure.ac: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # A broken run prints nothing. A figure that cannot be found is left out and named on stderr, so
    # that its own row fails while the others are still judged.
    try:
        results, missing = measure(folder)
    except MeasureError as error:
        print(f"gaunt.measure.ac: {error}", file=sys.stderr)
        return 1
    for result in results:
        for name, value in result.items():
            print(f"{name} = {value:.4f}")
    for line in missing:
        print(f"gaunt.measure.ac: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
