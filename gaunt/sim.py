"""Plain ngspice runs on the kit's models, for the level plan and the hand figures."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from gaunt import tech

LIMITS = Path("signoff/amux_core.limits.toml")
# Lines that void a run. ngspice goes on after many of these and exits 0, so its log is read.
ERROR = re.compile(r"\b(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"no such vector|is not a valid .* line|undefined parameter|unable to open|unable to find definition|"
                   r"too (few|many) parameters for subcircuit|can't find|not found|is not available", re.IGNORECASE)
NOT_A_NUMBER = re.compile(r"^\s*\w+\s*=\s*[-+]?(nan|inf)", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_][\w\[\]().@:-]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def corners(limits: Path = LIMITS) -> dict[str, dict]:
    """The specification's corners by name."""
    data = tomllib.loads(Path(limits).read_text())
    return {corner["name"]: corner for corner in data["corner"]}


SECTIONS = {None: "typ", "wcs": "wcs", "bcs": "bcs"}
SHUNT = ".option rshunt=1e12"  # as in the signoff runs: the slow corner does not converge without it


def model_lines(corner: dict, shunt: bool = True) -> list[str]:
    """Model libraries, temperature and supply of a corner; an unknown corner value is an error."""
    sections = {}
    for kind in ("hbt", "res"):
        if corner.get(kind) not in SECTIONS:
            raise SimulationError(f"corner {corner.get('name')}: {kind} = {corner.get(kind)!r} is not wcs or bcs")
        sections[kind] = SECTIONS[corner.get(kind)]
    lines = [f".lib cornerHBT.lib hbt_{sections['hbt']}", f".lib cornerRES.lib res_{sections['res']}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return lines + [SHUNT] if shunt else lines


def fault(log: str) -> str | None:
    """The first line that voids a run: an ngspice error, or a figure printed as nan or inf."""
    for line in log.splitlines():
        if ERROR.search(line) or NOT_A_NUMBER.match(line):
            return line.strip()
    return None


def simulate(deck: Path, log: Path) -> str:
    """Runs ngspice in batch on a deck in its own folder, one thread, and writes its output to log.

    Any ngspice error, a figure printed as nan or inf, or a non-zero exit is an error.
    """
    deck, log = Path(deck), Path(log)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    environment = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, capture_output=True,
                            text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    problem = fault(text) or (f"exit {result.returncode}" if result.returncode else None)
    if problem:
        raise SimulationError(f"ngspice failed on {deck}: {problem}; see {log}")
    return text


def run(deck: str, folder: Path) -> dict[str, float]:
    """Runs a deck in its own folder with the kit's .spiceinit and returns every 'name = number' it printed.

    A run that prints no figure is an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise tech.KitError(f"{init} does not exist")
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    log = simulate(folder / "deck.sp", folder / "ngspice.log")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"garbled figure in {folder}: {line.strip()}") from None
    if not values:
        raise SimulationError(f"ngspice printed no figure in {folder}")
    return values
