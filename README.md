# SAWKIT

SAWKIT is a Python library of sized layout primitives in the SKY130 thick-oxide devices (`nfet_g5v0d10v5` and `pfet_g5v0d10v5`), and the switched-capacitor low-pass biquad built from them, for a 3.3 V analog domain that sags to 2.7 V. Each primitive is a frozen dataclass whose fields carry units and are checked against the kit's rules when it is made. The object writes its own SPICE subcircuit, GDS and LEF, and every layout is judged by `signoff`.

## Commands

| Command | Does |
|---|---|
| `make` | makes the Python environment in `.venv`, builds every view and runs `signoff run` on the primitives |
| `make test` | builds every layout and netlist from source, runs pytest and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make test` is the test command that CI runs (`.ci/run`). It fails when pytest fails or collects no test, or when any `signoff run` ends in SIGNOFF FAIL or SIGNOFF ERROR. Other targets:

| Target | Does |
|---|---|
| `make views` | writes `build/views/netlist/`, `build/views/lef/` and `build/gds/` from the cell objects |
| `make built` | `make views`, and the fit again into `build/fit/`, for `signoff` to compare with the committed copies |
| `make update-views` | copies the built netlists and LEFs into the committed `netlist/` and `lef/` |
| `make check-layout` | the generator's own layout check on every GDS in `build/gds/`: each MOS device inside a closed guard ring of the right type, tied to the body net |
| `make lock` | copies the locked limits from `../shared/lock`, and a first copy of the pending list |
| `make fit` | fits the ACM parameters to ngspice sweeps at tt, ss and ff and writes `data/acm_sky130.toml` |
| `make paper`, `make design-space`, `make bench-sizer` | the reproduction of the paper's design example, its design-space plot and the sizer's benchmark |
| `make square-law` | the square-law sizing case, with its Level 3 run in ngspice |
| `make fixtures` | takes the reference data from `../shared/references` into `tests/fixtures/` |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in `signoff/pending` |
| ngspice | benches and the sizer's sweeps |
| Magic, netgen | DRC, extraction and LVS, run by `signoff` |
| KLayout | DRC run by `signoff`, and the `klayout` Python module for the layout check |
| xschem | symbols and schematic netlists |
| OpenVAF | the Verilog-A model of the biquad |

The kit is `sky130A` under `$PDK_ROOT`. Python 3.11 is needed, and the packages pinned in `pyproject.toml` (numpy, scipy, gdstk, klayout, jinja2, pint, matplotlib, pytest) are installed from PyPI into `.venv`. Every package named in the specification is served at its pinned version.

## Layout

| Path | Contents |
|---|---|
| `sawkit/units.py`, `sawkit/tech.py` | unit-checked fields, and layers and rule values read from the kit's KLayout deck and Magic tech file |
| `sawkit/acm.py`, `sawkit/squarelaw.py`, `sawkit/fit.py`, `sawkit/sizing.py` | the sizer, its fit to the kit and the choice of the input pair's point |
| `data/` | the fitted ACM parameters, written by `make fit` |
| `benches/` | ngspice decks and their post scripts |
| `sawkit/draw/` | finger rows, contact and via stacks, guard rings, and the layout check |
| `sawkit/cells/` | one primitive a file |
| `netlist/`, `lef/` | generated views, committed, compared with fresh ones by `signoff` |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest, with own inputs in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/` | design review table and CI budget |
