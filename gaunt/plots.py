"""Pictures of the core's small-signal and transient responses, drawn from the run folders of a signoff run."""

import argparse
import io
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from gaunt.measure import ac, pam4, settle  # noqa: E402
from gaunt.measure.waveform import MeasureError, read  # noqa: E402

CELL = "amux_core"
CONFIG = Path("signoff/amux_core.toml")
BENCHES = ("ac", "settle", "pam4")
LARGEST_BYTES = 200_000
DPI = 100
PALETTE = 128
LOWEST_HZ, HIGHEST_HZ = 1e9, 300e9
STAIRCASE_SYMBOLS = 40        # output symbols of the PAM4 waveform drawn against time
DELAY_FLOOR_DB = 30.0           # group delay is drawn only where the gain is within this of its 1 GHz value
FIGURE = re.compile(r"^(\w+) = (\S+)$")
COLOURS = {"in1": "tab:blue", "in2": "tab:orange"}
WIDTHS = {"in1": 3.0, "in2": 1.2}
DESELECTED = dict(ac.SELECTIONS)
CODES = ("tab:blue", "tab:orange", "tab:green", "tab:purple")


class PlotError(Exception):
    pass


# RUN FOLDERS
@dataclass
class Run:
    """A signoff run folder (build/signoff/NAME) or a signoff sim folder (--out), and its netlist."""
    root: Path
    netlist: str

    def folder(self, bench: str, corner: str) -> Path:
        path = self.root / "spec" / bench / corner
        if not path.is_dir():
            raise PlotError(f"{self.root}: no run of bench {bench} at corner {corner} ({path} is missing)")
        return path


def open_run(root: Path, netlist: str, corners: list[str]) -> Run:
    root = Path(root)
    if not (root / "spec").is_dir():
        raise PlotError(f"{root}: not a signoff run folder, it holds no spec folder")
    run = Run(root, netlist)
    for bench in BENCHES:
        for corner in corners:
            found = kind(run.folder(bench, corner) / "cells.spice")
            if found != netlist:
                raise PlotError(f"{root}: bench {bench} at corner {corner} ran the {found} netlist, not the {netlist} one")
    return run


def kind(cells: Path) -> str:
    """Which netlist of the core a run simulated, from the header of the cells that signoff gave it."""
    if not cells.is_file():
        raise PlotError(f"{cells}: no such file, so the netlist of the run is unknown")
    header = []
    for line in cells.read_text(errors="replace").splitlines():
        if not line.startswith("*"):
            break
        header.append(line)
    if any(re.match(rf"\* {CELL}, extracted by ", line) for line in header):
        return "extracted"
    if f"* {CELL}" in header:
        return "schematic"
    raise PlotError(f"{cells}: the header names neither the schematic nor an extraction of {CELL}")


# LIMITS
@dataclass
class Limits:
    corners: list[str]
    bandwidth_ghz: float
    peaking_db: float


def limits(config: Path) -> Limits:
    """The corners and the binding bandwidth and peaking rows of a configuration and the files it includes."""
    corners, rows = [], []
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise PlotError(f"{path}: no such configuration")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
        corners += [corner["name"] for corner in data.get("corner", [])]
        rows += [row for row in data.get("spec", []) if not row.get("stretch") and "corners" not in row]
        if "include" in data:
            pending.append(Path(data["include"]))

    def bound(figure: str, side: str) -> float:
        values = [row[side] for row in rows if row.get("figure") == figure and side in row]
        if not values:
            raise PlotError(f"{config}: no binding row on {figure} with a {side}")
        return max(values) if side == "min" else min(values)

    if not corners:
        raise PlotError(f"{config}: no corners")
    return Limits(corners, bound("ac.bw_ghz", "min"), bound("ac.peaking_db", "max"))


# AC BENCH
@dataclass
class Selection:
    frequency: np.ndarray
    transparent: np.ndarray     # complex Sdd21 of the selected input
    deselected: np.ndarray      # complex Sdd21 of the other input
    gain_db: float
    bandwidth_hz: float
    peaking_db: float
    peak_hz: float
    isolation_db: float


def selections(folder: Path) -> dict[str, Selection]:
    """Sdd21 of both selections and the figures that gaunt.measure.ac finds in them."""
    found = {}
    for transparent, deselected in ac.SELECTIONS:
        try:
            network = ac.read_network(folder / f"ac_{transparent}.raw")
        except ac.MeasureError as error:
            raise PlotError(str(error)) from None
        frequency = network.f
        through, leak = ac.sdd21(network, transparent), ac.sdd21(network, deselected)
        through_db = ac.decibels(through)
        figures, missing = ac.figures(frequency, through_db, ac.decibels(leak))
        if missing:
            raise PlotError(f"{folder}: {transparent} selected: " + "; ".join(f"no {name}, {reason}"
                                                                           for name, reason in missing.items()))
        above, above_db = ac.from_reference(frequency, through_db)
        found[transparent] = Selection(frequency, through, leak, figures["gain_db"], figures["bw_ghz"] * 1e9,
                                       figures["peaking_db"], float(above[np.argmax(above_db)]),
                                       figures["isolation_db"])
    return found


def group_delay(frequency: np.ndarray, values: np.ndarray) -> np.ndarray:
    phase = np.unwrap(np.angle(values))
    return -np.gradient(phase, 2 * np.pi * frequency)


# TRANSIENT BENCHES
def printed(lines: list[str]) -> dict[str, list[float]]:
    """The figures among a measurement's lines, each name with its values in the order printed."""
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


@dataclass
class Settle:
    time: np.ndarray
    output: np.ndarray
    clock: np.ndarray
    levels: dict[int, float]
    middles: np.ndarray
    error_pct: list[float]


def settling(folder: Path) -> Settle:
    try:
        figures = printed(settle.measure(folder))
        levels = settle.static_levels(folder / "settle_static.txt")
        wave = read(folder / "settle_tran.txt", settle.TRANSIENT, least_rows=100)
        middles = settle.symbol_middles(wave["time"], wave["clock"], wave["vout"])
    except MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    errors = figures.get("settle_error_pct", [])
    if len(errors) != 2:
        raise PlotError(f"{folder}: gaunt.measure.settle printed {len(errors)} settle_error_pct figures, expected 2")
    return Settle(wave["time"], wave["vout"], wave["clock"], levels, middles, errors)


@dataclass
class Eye:
    phases: np.ndarray
    traces: np.ndarray          # output symbols by phases
    codes: np.ndarray
    best: int
    openings: np.ndarray        # three eyes at the best phase, lowest first
    interval: float
    time: np.ndarray
    output: np.ndarray
    starts: np.ndarray

    def levels(self) -> np.ndarray:
        """Mean output of each code at the best phase."""
        return np.array([self.traces[self.codes == code, self.best].mean() for code in range(4)])


def eye(folder: Path) -> Eye:
    try:
        pam4.measure(folder)
        wave = read(folder / "pam4_tran.txt", pam4.TRANSIENT, least_rows=100)
        starts, interval = pam4.windows(wave["time"], wave["clock"])
        codes = pam4.codes(wave, starts, interval, pam4.interface()["full_scale_vpp"])
    except MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None

    # The same phases and eye openings as gaunt.measure.pam4
    phases = np.arange(-interval / 2, 1.5 * interval, pam4.PHASE_STEP)
    traces = np.interp(starts[:, None] + phases[None, :], wave["time"], wave["vout"])
    openings = pam4.eyes(traces, codes)
    best = int(np.argmax(openings.min(axis=0)))
    return Eye(phases, traces, codes, best, openings[:, best], interval, wave["time"], wave["vout"], starts)


# DRAWING
def title(run: Run, corner: str, what: str) -> str:
    return f"{CELL}, {run.netlist} netlist, {corner}: {what}"


def summary(label: str, selection: Selection) -> str:
    return (f"{label}: {selection.gain_db:.2f} dB at 1 GHz, f-3dB {selection.bandwidth_hz / 1e9:.1f} GHz, "
            f"peak +{selection.peaking_db:.2f} dB at {selection.peak_hz / 1e9:.1f} GHz, "
            f"isolation {selection.isolation_db:.1f} dB at 20 GHz")


def bode(run: Run, corner: str, limits: Limits, schematic: Run | None = None) -> plt.Figure:
    found = selections(run.folder("ac", corner))
    beside = selections(schematic.folder("ac", corner)) if schematic else None
    figure, (magnitude, delay) = plt.subplots(2, 1, figsize=(8, 7.8), sharex=True,
                                              gridspec_kw={"height_ratios": [2.2, 1]})
    text = []
    for name, selection in found.items():
        colour = COLOURS[name]
        ghz = selection.frequency / 1e9
        through_db = ac.decibels(selection.transparent)
        # The two selections often lie on top of each other, so the first is drawn wider.
        width = WIDTHS[name]
        magnitude.semilogx(ghz, through_db, color=colour, linewidth=width, label=f"{name} selected, transparent")
        magnitude.semilogx(ghz, ac.decibels(selection.deselected), color=colour, linewidth=width, linestyle=":",
                           label=f"{name} selected, {DESELECTED[name]} deselected")
        if beside:
            other = beside[name]
            magnitude.semilogx(other.frequency / 1e9, ac.decibels(other.transparent), color=colour, linewidth=0.9,
                               linestyle="--", alpha=0.7, label=f"{name} selected, schematic")

        # -3 dB line, bandwidth and peak
        drop = selection.gain_db - ac.DROP_DB
        magnitude.hlines(drop, LOWEST_HZ / 1e9, selection.bandwidth_hz / 1e9, color=colour, linewidth=0.8,
                         linestyle="-.", gid=f"drop {name}")
        magnitude.plot(selection.bandwidth_hz / 1e9, drop, marker="o", color=colour, markersize=6,
                       gid=f"bandwidth {name}")
        peak_db = selection.gain_db + selection.peaking_db
        magnitude.plot(selection.peak_hz / 1e9, peak_db, marker="^", color=colour, markersize=7, gid=f"peak {name}")
        magnitude.axhline(selection.gain_db + limits.peaking_db, color=colour, linewidth=0.8, linestyle="--",
                          gid=f"peaking row {name}")
        text.append(summary(f"{name}, {run.netlist}", selection))
        if beside:
            text.append(summary(f"{name}, schematic", beside[name]))

        mask = through_db >= selection.gain_db - DELAY_FLOOR_DB
        delay.semilogx(ghz[mask], group_delay(selection.frequency, selection.transparent)[mask] * 1e12,
                       color=colour, linewidth=width, label=f"{name} selected")
        if beside:
            other = beside[name]
            other_db = ac.decibels(other.transparent)
            mask = other_db >= other.gain_db - DELAY_FLOOR_DB
            delay.semilogx(other.frequency[mask] / 1e9,
                           group_delay(other.frequency, other.transparent)[mask] * 1e12, color=colour,
                           linewidth=0.9, linestyle="--", alpha=0.7, label=f"{name} selected, schematic")

    reference = min(selection.gain_db for selection in found.values())
    highest = max(selection.peaking_db for selection in found.values())
    magnitude.axvline(limits.bandwidth_ghz, color="tab:red", linewidth=1.0, gid="bandwidth row")
    magnitude.text(limits.bandwidth_ghz * 1.03, reference + max(1.0, highest) + 5,
                   f"bandwidth row, {limits.bandwidth_ghz:g} GHz min", color="tab:red", fontsize=8)
    magnitude.text(1.1, reference + limits.peaking_db + 0.4, f"peaking row, +{limits.peaking_db:g} dB max",
                   fontsize=8)
    magnitude.set_ylim(reference - 45, reference + max(1.0, highest) + 7)
    magnitude.set_ylabel("|Sdd21| (dB)")
    magnitude.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=7, loc="lower left", ncol=2)
    magnitude.set_title(title(run, corner, "Sdd21") + (", schematic dashed" if schematic else ""), fontsize=9)

    delay.set_xlim(LOWEST_HZ / 1e9, HIGHEST_HZ / 1e9)
    delay.set_xlabel("frequency (GHz)")
    delay.set_ylabel("group delay (ps)")
    delay.grid(True, which="both", alpha=0.3)
    delay.legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, "\n".join(text), fontsize=8, va="bottom", family="monospace")
    figure.tight_layout(rect=(0, 0.018 * len(text) + 0.01, 1, 1))
    return figure


def settle_picture(run: Run, corner: str, schematic: Run | None = None) -> plt.Figure:
    found = settling(run.folder("settle", corner))
    beside = settling(schematic.folder("settle", corner)) if schematic else None
    figure, (output, clock) = plt.subplots(2, 1, figsize=(9, 5.6), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    output.plot(found.time * 1e12, found.output * 1e3, color="black", linewidth=1.0, label=f"{run.netlist}")
    if beside:
        output.plot(beside.time * 1e12, beside.output * 1e3, color="tab:green", linewidth=0.9, linestyle="--",
                    label="schematic")
    for number, colour in ((1, COLOURS["in1"]), (2, COLOURS["in2"])):
        level = found.levels[number]
        output.axhline(level * 1e3, color=colour, linewidth=0.8, linestyle="--",
                       label=f"static level, in{number} selected ({level * 1e3:.1f} mV)")
    samples = np.interp(found.middles, found.time, found.output)
    output.plot(found.middles * 1e12, samples * 1e3, linestyle="none", marker="o", markersize=4, color="tab:red",
                label="symbol middles")
    worst = ", ".join(f"in{number} {value:.1f} %" for number, value in enumerate(found.error_pct, start=1))
    output.set_title(title(run, corner, f"settling at the 28 GHz clock, worst error {worst}")
                     + (", schematic dashed" if schematic else ""), fontsize=9)
    output.set_ylabel("differential output (mV)")
    output.grid(True, alpha=0.3)
    output.legend(fontsize=7, loc="upper right", ncol=2)
    span = max(abs(value) for value in found.levels.values()) * 1e3
    output.set_ylim(-1.8 * span, 1.8 * span)

    clock.plot(found.time * 1e12, found.clock * 1e3, color="gray", linewidth=0.9)
    clock.set_ylabel("clock (mV)")
    clock.set_xlabel("time (ps)")
    clock.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure


def eye_picture(run: Run, corner: str, schematic: Run | None = None) -> plt.Figure:
    found = eye(run.folder("pam4", corner))
    beside = eye(schematic.folder("pam4", corner)) if schematic else None
    figure, (axes, wave) = plt.subplots(2, 1, figsize=(8, 8.4), gridspec_kw={"height_ratios": [3, 2]})
    phases = found.phases * 1e12
    for code, colour in enumerate(CODES):
        traces = found.traces[found.codes == code] * 1e3
        axes.plot(phases, traces.T, color=colour, linewidth=0.5)
    axes.legend(handles=[Line2D([], [], color=colour, label=f"code {code}") for code, colour in enumerate(CODES)],
                fontsize=7, loc="upper left")
    best = phases[found.best]
    axes.axvline(best, color="black", linewidth=0.8, linestyle="--")
    for code in range(3):
        top = found.traces[found.codes == code + 1, found.best].min() * 1e3
        bottom = found.traces[found.codes == code, found.best].max() * 1e3
        axes.annotate("", xy=(best, top), xytext=(best, bottom),
                      arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 1.4})
        axes.text(best + 0.5, (top + bottom) / 2, f"{found.openings[code] * 1e3:.1f} mV", color="black",
                  fontsize=8, va="center", bbox={"facecolor": "white", "alpha": 0.85, "linewidth": 0, "pad": 1})
    axes.set_xlim(phases[0], phases[-1])
    axes.set_xlabel(f"time after the clock crossing that starts the symbol (ps), symbol {found.interval * 1e12:.2f} ps")
    axes.set_ylabel("differential output (mV)")
    axes.grid(True, alpha=0.3)
    axes.set_title(title(run, corner, f"PAM4 eye, {len(found.codes)} symbols, "
                                      f"height {found.openings.min() * 1e3:.1f} mV at {best:.1f} ps")
                   + (", schematic dashed" if schematic else ""), fontsize=9)

    # Output against time, beside the staircase of each symbol's mean level at the best phase
    first = found.starts[0]
    last = found.starts[min(len(found.starts) - 1, STAIRCASE_SYMBOLS)]
    inside = (found.time >= first) & (found.time <= last)
    wave.plot(found.time[inside] * 1e12, found.output[inside] * 1e3, color="black", linewidth=1.0, label=run.netlist)
    if beside:
        inside = (beside.time >= first) & (beside.time <= last)
        wave.plot(beside.time[inside] * 1e12, beside.output[inside] * 1e3, color="tab:green", linewidth=0.9,
                  linestyle="--", label="schematic")
    count = int(np.searchsorted(found.starts, last))
    edges = np.append(found.starts[:count], found.starts[count - 1] + found.interval) + found.phases[found.best] \
        - found.interval / 2
    steps = found.levels()[found.codes[:count]] * 1e3
    wave.stairs(steps, edges * 1e12, color="tab:red", linewidth=0.9, baseline=None,
                label="mean level of each code at the best phase")
    wave.set_xlim(first * 1e12, last * 1e12)
    wave.set_xlabel("time (ps)")
    wave.set_ylabel("differential output (mV)")
    wave.grid(True, alpha=0.3)
    wave.legend(fontsize=7, loc="lower left", ncol=3)
    figure.tight_layout()
    return figure


def render(figure: plt.Figure, name: str) -> bytes:
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # An eye of overlaid, anti-aliased traces holds too many shades to compress, so every picture is
    # cut to a palette.
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)
    buffer = io.BytesIO()
    image.save(buffer, format="png", optimize=True)
    data = buffer.getvalue()
    if len(data) > LARGEST_BYTES:
        raise PlotError(f"{name}: {len(data)} bytes, more than {LARGEST_BYTES}")
    return data


def draw(run_root: Path, out: Path, config: Path = CONFIG, schematic_root: Path | None = None) -> list[Path]:
    """Every picture of every corner, or none: all are drawn in memory before the first is written."""
    rules = limits(config)
    run = open_run(run_root, "extracted", rules.corners)
    schematic = open_run(schematic_root, "schematic", rules.corners) if schematic_root else None
    pictures = {}
    try:
        for corner in rules.corners:
            for name, figure in ((f"{CELL}_bode_{corner}.png", lambda: bode(run, corner, rules, schematic)),
                                 (f"{CELL}_settle_{corner}.png", lambda: settle_picture(run, corner, schematic)),
                                 (f"{CELL}_eye_{corner}.png", lambda: eye_picture(run, corner, schematic))):
                pictures[name] = render(figure(), name)
    finally:
        plt.close("all")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, data in pictures.items():
        (out / name).write_bytes(data)
        written.append(out / name)
    return written


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.plots")
    parser.add_argument("run", type=Path, help="folder of a signoff run of the core (build/signoff/amux_core)")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--schematic", type=Path, help="folder of signoff sim ... --schematic, drawn beside")
    args = parser.parse_args(argv)
    try:
        written = draw(args.run, args.out, args.config, args.schematic)
    except PlotError as error:
        print(f"gaunt.plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
