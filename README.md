# Gaunt

Gaunt (Grid-Assembled Units for NPN Tiles) is a library of HBT layout primitives for IHP SG13G2.
Each primitive places the kit's SG13_dev PCells (npn13G2, rppd, rsil, ptap1) on laygo2 grids and
routes them on laygo2 routing grids; klayout.db writes the GDS and draws what laygo2 cannot. The
schematic and the layout of a cell are generated from one parameter file, so LVS holds them together.

The first block is the core of a 2:1 analog multiplexer (`amux_core`) that time-interleaves two
DACs. Its specification is `signoff/amux_core.limits.toml`, a locked copy that is never edited.

## Set-up and use

Two commands do all the set-up on a fresh machine. Both create `.venv` when it is missing.

| command | what it does |
|---|---|
| `make` | builds every view from source and runs every signoff configuration |
| `make test` | builds the views, runs pytest, `make check-layout`, `make hand`, `make kpex` and every `signoff run`, and prints `signoff/pending` |

CI runs `.ci/run`, which installs what the project uses and calls `make test`. It needs `PDK_ROOT`
in the environment, pointing at the folder that holds `ihp-sg13g2`. The Makefile sets
`PDK=ihp-sg13g2`.

Other targets:

| target | what it does |
|---|---|
| `make views` | netlists, testbenches, GDS and klayout-pex's capacitance netlist of the core (`build/kpex/`), only what is out of date |
| `make sim BENCH=ac CORNER=tt` | one testbench of the core on its schematic through spicelib, while designing; it judges nothing |
| `make levels` | the core's level plan, `doc/level_plan.rst` |
| `make results` | the result table `doc/results.rst` from the last `signoff run signoff/amux_core.toml` |
| `make pictures` | a PNG of each cell's GDS under `doc/img/`, for the design notes |
| `make hand` | the hand bandwidth of the core against its extracted netlist (`signoff extract`), with the wiring of the outputs and of the half circuit's inner nodes |
| `make kpex` | klayout-pex's ground and coupling capacitance of the core against Magic's (`signoff extract`) at e1p and x_p, within 20 % |
| `make parasitics` | the extracted wiring capacitance of the signal nets of the core and its primitives against their budgets, the tables in `doc/amux_core.rst` and `doc/primitives.rst` |
| `make plots` | Bode plots, settle waveforms and PAM4 eyes of the core at each corner from the last `signoff run signoff/amux_core.toml` (and `build/schematic` when present), shown in `doc/responses.rst` |

## Tools

The machine must provide these tools. `.ci/run` stops when one is missing.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC with the kit's KLayout deck, LVS, extraction, testbenches over corners, planted faults |
| ngspice, Magic, netgen, KLayout | run by `signoff` |
| Python 3.11 with venv, make, patch, git | build and tests |
| Python 3.12.1 through pyenv (`PYENV_VERSION=3.12.1 python3.12`) | the klayout-pex venv `.venv-kpex` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item is on the pending list `signoff/pending`, which holds everything of the project that
is not met or not built yet.

Python packages come from PyPI into `.venv` (see `pyproject.toml`): laygo2 0.6.9, klayout, Jinja2,
PyYAML, spicelib, scikit-rf, sympy and pytest. laygo2 imports numpy and matplotlib without declaring them, and the kit's PCell
library imports psutil, so these are listed too.

klayout-pex 0.6.12 comes from PyPI into `.venv-kpex` (Python 3.12), which `make` and `.ci/run` create. It
brings its own klayout module and SG13G2 technology data.

## Layout of the repository

| folder | contents |
|---|---|
| `gaunt/tech/` | SG13G2 for laygo2: layer map and rule values read from the kit, grids, via table |
| `gaunt/devices.py` | laygo2 templates for the SG13_dev PCells, measured in klayout.db |
| `gaunt/gds.py` | writes a laygo2 design as GDS with PCell instances and gaunt designs as subcells |
| `gaunt/primitives/` | the primitives (`doc/primitives.rst`) and the parts they share |
| `gaunt/checks/` | the layout checks of substrate rings, paired routes, current density and path resistance, run by `make check-layout` |
| `gaunt/build.py`, `gaunt/templates/` | layout, schematic and testbench of a cell from its parameter file |
| `gaunt/blocks/amux_core.py`, `designs/amux_core/` | the AMUX core's design file, schematic, testbenches and layout |
| `gaunt/blocks/wiring.py` | placement of primitive cells in a block, and the straps, via arrays and pins between them |
| `gaunt/measure/` | the testbenches' scripts (S-parameters, compression, settling, eye, VCE) |
| `gaunt/sim.py`, `gaunt/run.py`, `gaunt/levels.py`, `gaunt/hand.py`, `gaunt/results.py` | plain ngspice runs, one testbench through spicelib, level plan, hand figures, result table |
| `gaunt/budget.py`, `gaunt/parasitics.py` | the budget entry of a checks section, and its figures on signoff's extracted netlists |
| `gaunt/plots.py` | pictures of the core's extracted responses |
| `gaunt/kpex.py` | klayout-pex's capacitance against Magic's, net by net |
| `gaunt/wired.py` | the core's schematic with the Gm emitter wiring measured on its GDS in series with RE |
| `designs/primitives/` | parameter files of the signed-off primitive cells |
| `cells/`, `benches/` | generated schematics and testbenches, committed |
| `signoff/` | signoff configurations, limits and the pending list |
| `doc/` | design notes, among them the table of design review findings |
| `tests/` | pytest suite, with its own inputs in `tests/cases/` |

## Cells

| cell | contents | signoff |
|---|---|---|
| `degpair_eq` | degenerated pair, 4 npn13G2 (Nx = 1) a side in ABBA order, RE of two rppd units (4.5 um by 0.55 um) a side | `signoff/primitives.toml` |
| `degpair_uneq` | the same pair with one rppd unit on the n side | `signoff/primitives.toml` |
| `degpair_core` | the core's transconductor: 4 instances a side, RE of three 3.6 um by 2.85 um rppd units in parallel a side, 2.45 mA an instance, emitter buses apart, emitter path of 2.37 ohm a side by hand | `signoff/primitives.toml` |
| `quad`, `quad_reversed` | switching quad with crossed collectors at 9.8 mA, dummies at one end with straps out at the top and out devices at the other with buses out of the side, and the same with one pair's bases swapped | `signoff/primitives.toml` |
| `cascode` | cascode pair on one base strap, 9.8 mA | `signoff/primitives.toml` |
| `tail_array` | two split tails of 8 npn13G2 (Nx = 1) interleaved ABBA, each over its own rppd unit, 5.94 mA a tail, collector buses apart | `signoff/primitives.toml` |
| `bias_group` | reference resistor, diode-connected reference device and cascode divider in one ring | `signoff/primitives.toml` |
| `load_rppd`, `load_rsil` | load arrays with end dummies | `signoff/primitives.toml` |
| `route_crossed` | symmetric differential route with one crossing | `signoff/primitives.toml` |
| `ring_bias` | substrate ring around a bias device | `signoff/primitives.toml` |
| `amux_core` | the AMUX core with internal bias, laid out whole from the primitives above (241.4 um by 181.3 um), a dummy branch for each input; every testbench judged on Magic's extracted netlist | `signoff/amux_core.toml` |

## CI timing

CI must end within 60 minutes on 2 cores, installs included.

Stage times of `.ci/run` on a clean clone with an empty HOME, held to two cores with `taskset -c 0,1`
on this machine, at commit 4608e14. The core is laid out, extracted with Magic and klayout-pex and
judged after extraction at three corners, over each corner's common-mode range and at the two
crossings of supply and temperature, with all ten of its faults, and `make check-layout` runs the
ring, route, current-density and path-resistance checks on every cell. A clean clone of commit
95d9564, before the crossing rows, ran on two other cores at the same time and took 63.7 minutes in
all, against 38.7 minutes for commit 9d7b6cb in an earlier measurement here. The machine's speed
varies that much, so the 57.6 minutes of this commit leave little room under the limit.

| stage | 2 cores (s) |
|---|---|
| install (apt, two venvs, pip) | 150 |
| `make views` | 166 |
| pytest | 355 |
| `make check-layout` | 40 |
| `make hand` | 5 |
| `make kpex` | 3 |
| `signoff run signoff/primitives.toml` | 32 |
| `signoff run signoff/amux_core.toml` | 2704 |
| install and `make test` together | 3455 |
