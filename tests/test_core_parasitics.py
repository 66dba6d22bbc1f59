import subprocess
from pathlib import Path

import pytest

from gaunt import parasitics

ROOT = Path(__file__).resolve().parent.parent
PRIMITIVES = ("quad", "cascode", "degpair_core", "tail_array", "load_rppd")
INPUTS = [(Path("designs/amux_core/design.yaml"), Path("build/extracted/amux_core.spice")),
          *((Path(f"designs/primitives/{cell}.yaml"), Path(f"build/extracted/{cell}.spice")) for cell in PRIMITIVES)]

# Worst figure of each line that misses, from make parasitics on the layout of steps 6a and 6b with the
# tail array's collectors on Metal5 (commit ec20edd).
MISSES = {
    "amux_core.g": "g1n 62.25 fF against 40 fF",
    "amux_core.g_pair": "g1p to g1n 25.43 fF against 10 fF",
    "amux_core.out": "out_p 21.44 fF against 10 fF",
    "amux_core.emitter": "e1p with e1n twice 52.35 fF against 10 fF",
    "quad.g": "g_n 26.35 fF against 15 fF",
    "quad.g_pair": "g_p to g_n 6.49 fF against 4 fF",
    "cascode.collector_side": "c_p 3.32 fF against 2 fF",
    "degpair_core.collector": "c_n 33.16 fF against 15 fF",
    "degpair_core.collector_pair": "c_p to c_n 16.68 fF against 4 fF",
    "degpair_core.emitter": "e_p with e_n twice 25.68 fF against 4 fF",
    "tail_array.emitter": "e1n with e1p twice 20.73 fF against 4 fF",
    "load_rppd.output": "a 7.27 fF against 5 fF",
}


def lines() -> list:
    found = []
    for parameters, _ in INPUTS:
        budget = parasitics.load(ROOT / parameters)
        for line in budget.lines:
            key = f"{budget.cell}.{line.name}"
            marks = ([pytest.mark.xfail(strict=True, reason=f"listed miss gaunt:budget:{key}: {MISSES[key]}")]
                     if key in MISSES else [])
            found.append(pytest.param(key, id=key, marks=marks))
    return found


@pytest.fixture(scope="module")
def judged():
    """Every budget line of the core and the primitives, from Magic's extractions of the layouts that make views drew."""
    layouts = ["build/gds/amux_core.gds", *(f"build/gds/{cell}.gds" for cell in PRIMITIVES)]
    for command in (["make", "--no-print-directory", *layouts, "build/extracted/amux_core.spice"],
                    ["signoff", "extract", "signoff/primitives.toml", *PRIMITIVES]):
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    found = {}
    for parameters, netlist in INPUTS:
        _, _, results = parasitics.judge(parasitics.load(ROOT / parameters), ROOT / netlist)
        found.update({result.key: result for result in results})
    return found


def test_every_listed_miss_is_a_budget_line(judged):
    assert set(MISSES) <= set(judged)


@pytest.mark.parametrize("key", lines())
def test_budget_line_is_held(judged, key):
    assert judged[key].passes, parasitics.describe(judged[key])
