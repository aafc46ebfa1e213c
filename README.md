# Sugra

Sugra is a Python library of analog layout primitives for the SKY130 process at 1.8 V. Release 0.1 contains the primitives and a stochastic flash, which is a digitally controlled comparator built from 31 identical StrongARM comparators whose offset spread serves as the reference, followed by a ones count and a threshold compare. Release 0.2 adds a compute-in-memory column that is read by a programmable quantizer.

## 1 Setting up and testing

A new checkout is set up and tested with two commands, run from the repository root.

| command     | what it does                                            | needs                                     |
|-------------|---------------------------------------------------------|-------------------------------------------|
| `make`      | the virtual environment `.venv` is made and filled from `pyproject.toml`, every layout and netlist is built from source, and the logic block is placed and routed (3.4 minutes on a fresh checkout) | Python 3.11 with venv, access to PyPI, the tools of section 2 on `PATH`, the kit under `PDK_ROOT` and OpenROAD-flow-scripts under `FLOW_HOME` |
| `make test` | pytest, the layout checks and the sign-off of every block are run side by side, each stage printing its output and time when it ends, and the open items of `signoff/pending` are listed | what `make` needs, `signoff` on `PATH`, and the folder `../shared` beside the checkout |

`PDK_ROOT` defaults to `/opt/pdk` and `FLOW_HOME` to `/opt/orfs/flow` in the Makefile, as in `.ci/run`, so neither has to be set on the machine image. `make test` takes about 40 minutes on 8 cores (2411 s in the CI run of commit 1b07c0f), most of it the sign-off of sflash (2184 s), whose bank ramp runs 93 extracted bank simulations. The CI entry `.ci/run` installs the Debian packages the project needs and then runs `make test`. It is run as root and needs no standard input.

The folder `../shared` beside the checkout holds the team's shared documents: the architecture plan, its design review, the reference paper, the style guide and, in `lock/`, the locked limits files and the locked pending list. `signoff` compares the project's copies in `signoff/` with `../shared/lock` in its lock check, so a checkout that lies elsewhere fails that check. A new issue starts with `rsync -rl --exclude pending ../shared/lock/ .`, which brings the locked files up to date.

The other targets are used while designing.

| command     | result                                                  |
|-------------|---------------------------------------------------------|
| `make logic`| the ones count and threshold compare are synthesised, placed and routed by OpenROAD-flow-scripts into `build/sflash_logic/` |
| `make sizes`| the input pair's width is solved again for its length in `designs/sflash/sizes.toml`, with a 200-sample Monte Carlo of the unit (about 23 minutes on four cores) |
| `make wiring` | the comparator unit is extracted and the wiring capacitance of its latch, clock and drain nets is reported |
| `make hit-load` | the load on every hit of the joined block sfcomp is read from its extraction, with the largest rounded up to the next fF for `signoff/hit_load.spice` |
| `make release` | sign-off with the release bars and the faults marked for release, outside CI |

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
| Icarus Verilog | the logic's testbenches, on the RTL and on the routed netlist, and the logic under ngspice's d_cosim in the whole-block bench |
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
