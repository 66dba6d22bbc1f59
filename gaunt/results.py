"""Result table of a signoff run: each row's worst figure at each corner, extracted and on the schematic, with its margin."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

NETLISTS = {"layout": "extracted", "schematic": "schematic"}  # signoff's name, column name
RATIO_ROW = "bandwidth"


class ResultError(RuntimeError):
    pass


def rows(path: Path) -> list[dict]:
    return tomllib.loads(Path(path).read_text()).get("spec", [])


def read_values(path: Path) -> dict[str, dict[tuple[str, str], list[float]]]:
    """Values by netlist, then by (row, corner), from signoff's values.csv. A missing file, column or netlist,
    or an unparsed line, is an error."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: no such file")
    found = {netlist: {} for netlist in NETLISTS}
    count = 0
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise ResultError(f"{path}: empty file")
        if not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultError(f"{path}: expected the columns row, where, value and netlist")
        for number, line in enumerate(reader, start=2):
            netlist = line["netlist"]
            if netlist not in NETLISTS:
                raise ResultError(f"{path}:{number}: netlist {netlist!r} is neither layout nor schematic")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ResultError(f"{path}:{number}: value {line['value']} is not finite")
            corner = line["where"].split(",")[0].split()[0] if line["where"] and line["where"].strip() else ""
            found[netlist].setdefault((line["row"], corner), []).append(value)
            count += 1
    if not count:
        raise ResultError(f"{path}: no values")
    return found


def worst(row: dict, values: list[float]) -> tuple[float, float]:
    """The value nearest to (or furthest past) the row's limits, and its margin (negative when unmet)."""
    if not values:
        raise ResultError(f"row {row['name']}: no values")
    signed = "statistic" in row
    margins = []
    for value in values:
        judged = abs(value) if signed else value
        bounds = []
        if "min" in row:
            bounds.append(judged - row["min"])
        if "max" in row:
            bounds.append(row["max"] - judged)
        margins.append((min(bounds), value))
    margin, value = min(margins)
    return value, margin


def ratio(row: dict, values: dict, corner: str) -> tuple[float | None, float | None, float | None]:
    """Worst extracted and schematic values of a row at one corner, and their ratio; None where a side is missing."""
    sides = []
    for netlist in ("layout", "schematic"):
        found = values[netlist].get((row["name"], corner))
        sides.append(None if found is None else worst(row, found)[0])
    extracted, schematic = sides
    if extracted is None or schematic is None:
        return extracted, schematic, None
    if schematic == 0:
        raise ResultError(f"row {row['name']}: schematic value at {corner} is zero, so it has no ratio")
    return extracted, schematic, extracted / schematic


def list_table(title: str, header: list[str], body: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header, *body]:
        lines += [f"   * - {line[0]}", *[f"     - {text}".rstrip() for text in line[1:]]]
    return lines + [""]


def cell(row: dict, values: dict, netlist: str, corner: str, corners: list[str]) -> str:
    found = values[netlist].get((row["name"], corner))
    if found is None:
        return "not measured" if corner in row.get("corners", corners) else ""
    value, margin = worst(row, found)
    return f"{value:.4g} ({margin:+.3g})"


def rows_table(title: str, spec_rows: list[dict], values: dict, corners: list[str]) -> list[str]:
    header = ["row", "limit", "unit", *[f"{corner} {NETLISTS[netlist]}" for corner in corners for netlist in NETLISTS]]
    body = []
    for row in spec_rows:
        limit = " and ".join(text for text in (f"at least {row['min']}" if "min" in row else "",
                                               f"at most {row['max']}" if "max" in row else "") if text)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        body.append([name, limit, row.get("unit", ""),
                     *[cell(row, values, netlist, corner, corners) for corner in corners for netlist in NETLISTS]])
    return list_table(title, header, body)


def ratio_table(row: dict, values: dict, corners: list[str]) -> list[str]:
    unit = row.get("unit", "")
    body = []
    for corner in corners:
        extracted, schematic, share = ratio(row, values, corner)
        body.append([corner, *["not measured" if side is None else f"{side:.4g}" for side in (extracted, schematic)],
                     "not measured" if share is None else f"{share:.3f}"])
    return list_table(f"The {row['name']} row, extracted against the schematic",
                      ["corner", f"extracted ({unit})", f"schematic ({unit})", "extracted / schematic"], body)


def gather(files: list[tuple[Path, str]]) -> tuple[dict, dict[str, str]]:
    """Values of every file by netlist, and the run that gave each netlist's. Two runs of one netlist are an error."""
    values = {netlist: {} for netlist in NETLISTS}
    runs = {}
    for path, run in files:
        for netlist, found in read_values(path).items():
            if not found:
                continue
            if netlist in runs:
                raise ResultError(f"{path}: the {NETLISTS[netlist]} figures come from two runs")
            runs[netlist] = run
            values[netlist] = found
    return values, runs


def sources(runs: dict[str, str]) -> list[str]:
    lines = []
    for netlist, column in NETLISTS.items():
        if netlist in runs:
            what = "Magic's extracted netlist" if netlist == "layout" else "the schematic"
            lines.append(f"The {column} columns give the figures of {what} from ``{runs[netlist]}``.")
        else:
            lines.append(f"No run gives figures of the {column} netlist, and its columns read not measured.")
    return lines


def table(limits: Path, files: list[tuple[Path, str]], corners: list[str], config: Path | None = None) -> str:
    values, runs = gather(files)
    spec_rows = rows(limits)
    bandwidth = next((row for row in spec_rows if row["name"] == RATIO_ROW), None)
    if bandwidth is None:
        raise ResultError(f"{limits}: no row {RATIO_ROW}")

    names = " and ".join(Path(path).as_posix() for path, _ in files)
    lines = [f".. Generated by gaunt.results from {names}; do not edit.", "",
             "AMUX core results", "=================", "",
             *sources(runs), "",
             "Each cell gives the worst value of the row at that corner, over both selections and over the",
             "common-mode range where the row has one, and its margin to the limit in brackets.",
             "Stretch rows gate nothing.", "",
             *rows_table("Rows of the specification", spec_rows, values, corners)]
    if config is not None and rows(config):
        lines += ["The project's own rows hold the binding rows at the ends of each corner's common-mode",
                  "range, each at its one corner, the least DC gain of each path, the systematic offset of",
                  "each selection and their difference, and the mismatch offset of each selection on its own.", "",
                  *rows_table("The project's own rows", rows(config), values, corners)]

    # BANDWIDTH RATIO
    lines += [f"The cost of the layout shows in the ratio of the extracted {RATIO_ROW} to the schematic's at",
              "each corner, each the least over both selections.", "",
              *ratio_table(bandwidth, values, corners)]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m gaunt.results")
    parser.add_argument("limits", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--values", type=Path, action="append", required=True,
                        help="a values.csv that signoff wrote; give one for each run")
    parser.add_argument("--run", action="append", required=True,
                        help="the command and commit of the run that wrote the values, once for each --values")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--config", type=Path, help="a configuration whose own rows get a table of their own")
    args = parser.parse_args(argv)
    try:
        if len(args.values) != len(args.run):
            raise ResultError(f"{len(args.values)} --values for {len(args.run)} --run; give one run for each file")
        text = table(args.limits, list(zip(args.values, args.run)), args.corners.split(","), args.config)
        args.out.write_text(text)
    except (ResultError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"gaunt.results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
