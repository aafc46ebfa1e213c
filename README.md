# Sugra

Sugra is a Python library of analog layout primitives for the SKY130 process at 1.8 V. Release 0.1 contains the primitives and a stochastic flash, which is a digitally controlled comparator built from 31 identical StrongARM comparators whose offset spread serves as the reference, followed by a ones count and a threshold compare. Release 0.2 adds a compute-in-memory column that is read by a programmable quantizer.

## 1 Building and testing

On a fresh machine, two commands are used from the repository root.

| command     | result                                                  |
|-------------|---------------------------------------------------------|
| `make`      | every layout and netlist is built from source, and the logic block is placed and routed |
| `make logic`| the ones count and threshold compare are synthesised, placed and routed by OpenROAD-flow-scripts into `build/sflash_logic/` |
| `make test` | pytest, the layout checks and the sign-off of every block are run side by side, and each prints its output when it ends |
| `make sizes`| the input pair's width is solved again for its length in `designs/sflash/sizes.toml`, with a 200-sample Monte Carlo of the unit (about 23 minutes on four cores) |
| `make wiring` | the comparator unit is extracted and the wiring capacitance of its latch, clock and drain nets is reported |
| `make release` | sign-off with the release bars and the faults marked for release, outside CI |

The CI entry `.ci/run` installs the Debian packages the project needs and then runs `make test`. It is run as root and needs no standard input.

The kit is sky130A under `$PDK_ROOT`. Device cells are drawn by Magic's sky130 generators and placed with the KLayout Python module.

## 2 Tools

The following tools must be on `PATH` or installed in the Python environment.

| tool        | use                                                              |
|-------------|------------------------------------------------------------------|
| Magic       | device generation, DRC and extraction                            |
| netgen      | LVS against the schematic netlist                                |
| KLayout     | DRC with the kit's deck, and `klayout.db` for placement          |
| xschem      | schematics and their netlists                                    |
| ngspice     | simulation of the testbenches                                    |
| Icarus Verilog | the logic's testbenches, on the RTL and on the routed netlist |
| Verilator   | the logic's bench under sign-off                                 |
| Yosys, OpenROAD | synthesis, place and route of the logic, and its static timing in the timing bench |
| OpenROAD-flow-scripts | the flow under `$FLOW_HOME` that runs Yosys and OpenROAD |
| Python 3.11 | with numpy, scipy, klayout, matplotlib and pytest                |
| GNU make    | the build                                                        |
| `signoff`   | the project's sign-off command                                   |

Every Python package named in the specification is served from PyPI (numpy, scipy, klayout, matplotlib and pytest), so none is replaced by a substitute. `make` installs them from `pyproject.toml` into the virtual environment `.venv`.

## 3 Sign-off

Each block is judged by `signoff`, a tool the project needs, against its configuration in `signoff/`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items that are listed in `signoff/pending`, and those items are still open.

## 4 Repository layout

The repository is organized as shown below.

| folder      | contents                                                   |
|-------------|------------------------------------------------------------|
| `sugra/`    | the Python package, with device generation and primitives  |
| `designs/`  | device sizes and settings of each design                   |
| `xschem/`   | schematics                                                 |
| `rtl/`      | Verilog of the logic block                                 |
| `tb/`       | testbenches of the logic block                             |
| `flow/`     | flow settings and timing constraints of the logic block    |
| `benches/`  | ngspice testbenches                                        |
| `signoff/`  | sign-off configurations, limits and the pending list       |
| `tests/`    | pytest tests, their fixtures and fault cases               |
| `doc/`      | datasheets, with figures drawn by `python -m sugra.report` from a sign-off run |

Build output is written to `build/`, which is not kept in git.
