"""One testbench of a signoff configuration run through spicelib on the schematic, while designing.

This is no sign-off: it judges nothing, and only `signoff run` does. It gives the figures that a
bench prints at one corner in a few seconds, from the same deck, post script or command.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from gaunt import sim, tech

# spicelib asks ngspice for LTspice and KiCad compatibility by default, which reads '.lib FILE
# SECTION' as an include of SECTION, so the kit's corner libraries fail. Plain ngspice is wanted.
NGspiceSimulator.set_compatibility_mode(None)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class RunError(RuntimeError):
    pass


def configuration(path: Path) -> dict:
    """The configuration with its included limits file's corners."""
    try:
        data = tomllib.loads(Path(path).read_text())
        included = tomllib.loads(Path(data["include"]).read_text())
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: cannot read the configuration and its include ({error})") from None
    data["corners"] = {corner["name"]: corner for corner in included.get("corner", [])}
    return data


def header(config: dict, corner: dict) -> str:
    lines = sim.model_lines(corner, shunt=False)
    options = config.get("spice", {}).get("options")
    if options:
        lines.append(f".option {options}")
    return "\n".join(lines) + "\n"


def figures(text: str) -> list[str]:
    """Every 'name = number' line; a figure printed as nan or inf is an error, never dropped."""
    bad = [line.strip() for line in text.splitlines() if sim.NOT_A_NUMBER.match(line)]
    if bad:
        raise RunError(f"a figure is not a number: {bad[0]}")
    return [line.strip() for line in text.splitlines() if FIGURE.match(line)]


def run(config_path: Path, bench_name: str, corner_name: str, netlist: Path, folder: Path) -> list[str]:
    config = configuration(config_path)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if bench_name not in benches:
        raise RunError(f"{config_path} has no bench {bench_name}; it has {', '.join(sorted(benches))}")
    if corner_name not in config["corners"]:
        raise RunError(f"no corner {corner_name}")
    bench, corner = benches[bench_name], config["corners"][corner_name]
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "header.spice").write_text(header(config, corner))
    environment = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1", SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner_name,
                       SIGNOFF_PROCESS=str(corner.get("process", "")), SIGNOFF_VDD=str(corner["vdd"]),
                       SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_SEED="0",
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(Path(netlist).resolve()))
    printed = []
    if "deck" in bench:
        title, _, body = Path(bench["deck"]).read_text().partition("\n")
        deck = folder / "run.sp"
        deck.write_text(f"{title}\n{header(config, corner)}.include {Path(netlist).resolve()}\n{body}")
        # spicelib starts ngspice with this process's environment, so one thread is asked for here.
        os.environ.update(PDK=tech.KIT, OMP_NUM_THREADS="1")
        with (folder / "console.log").open("w") as console:
            code = NGspiceSimulator.run(deck, cwd=folder, stdout=console, stderr=subprocess.STDOUT)
        # spicelib has ngspice write its output to run.log (-o) beside the deck; the console gets the rest.
        log = (folder / "console.log").read_text() + ((folder / "run.log").read_text()
                                                      if (folder / "run.log").is_file() else "")
        problem = sim.fault(log) or (f"exit {code}" if code else None)
        if problem:
            raise RunError(f"ngspice failed in {folder}: {problem}")
        printed += figures(log)
        commands = [bench["post"]] if "post" in bench else []
    else:
        commands = [bench["command"]]
    for command in commands:
        result = subprocess.run(command, shell=True, env=environment, capture_output=True, text=True)
        if result.returncode != 0:
            raise RunError(f"{command} failed: {(result.stderr or result.stdout).strip().splitlines()[-1:]}")
        printed += figures(result.stdout)
    if not printed:
        raise RunError(f"bench {bench_name} printed no figure")
    return printed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.run")
    parser.add_argument("bench")
    parser.add_argument("--config", type=Path, default=Path("signoff/amux_core.toml"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", type=Path, default=Path("cells/amux_core.spice"))
    args = parser.parse_args(argv)
    try:
        lines = run(args.config, args.bench, args.corner, args.netlist, Path("build/run") / f"{args.bench}_{args.corner}")
    except (RunError, tech.KitError, OSError) as error:
        print(f"gaunt.run: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
