# ------------------------------------------------------------------
# timing_bench.py    bank decision time and logic setup slack
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from sugra import BUILD, ROOT
from sugra.analysis import hitload, timing

DECK   = ROOT / "benches" / "timing.sp"
SCRIPT = ROOT / "benches" / "timing_sta.tcl"
ODB    = ROOT / "build" / "sflash_logic" / "final.odb"
SDC    = ROOT / "flow" / "sflash_logic" / "sflash_logic.sdc"
JOINED = BUILD / "extracted" / "sfcomp.spice"
BANK   = BUILD / "extracted" / "sflash_bank.spice"
ROUTED = BUILD / "sflash_logic" / "final.v"
ERROR  = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)

# Largest step outside the decision cycles, where the deck's pacer
# holds it under about 25 ps. At tt, with 18 fF on every hit, the
# slower bound read 2689.7 ps at a uniform 10 ps step, 2686.2, 2676.0
# and 2659.2 ps at 20, 30 and 40 ps, and 2687.7 ps with the pacer in
# about half the time of 20 ps. At ff_cold, where tau is 44 ps, a pacer
# at 12.5 ps moved the bound by 7.8 ps (0.4%).
TSTEP = 200e-12

# Liberty corner and extraction rules of each corner
LIBERTY = {"tt":      "tt_025C_1v80",
           "ss_hot":  "ss_100C_1v60",
           "ff_cold": "ff_n40C_1v95"}
RULES   = {"tt":      "nom",
           "ss_hot":  "max",
           "ff_cold": "min"}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------

def kit_files(corner):
    if corner not in LIBERTY:
        raise BenchError(f"no Liberty corner for {corner}")
    pdk = Path(environment("PDK_ROOT")) / "sky130A"
    liberty = (pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib"
               / f"sky130_fd_sc_hd__{LIBERTY[corner]}.lib")
    rules = pdk / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{RULES[corner]}.calibre"
    for path in (liberty, rules):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return liberty, rules


def openroad(folder, name, corner, input_ns=None):
    for path in (ODB, SDC):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing; run make logic")
    liberty, rules = kit_files(corner)
    env = dict(os.environ, TIMING_LIBERTY=str(liberty), TIMING_RULES=str(rules),
               TIMING_SPEF=str(folder / f"{name}.spef"))
    if input_ns is not None:
        env["TIMING_INPUT_NS"] = f"{input_ns:.4f}"
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                             str(SCRIPT)],
                            cwd=ROOT, env=env, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or ERROR.search(output):
        raise BenchError(f"openroad failed, see {folder / name}.log")
    return output


def joined_loads(corner):
    """Load of every hit in the joined layout, fF: wire beyond the bank's own and logic pin."""
    liberty, _ = kit_files(corner)
    for path in (JOINED, BANK, ROUTED):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing; run make all")
    try:
        found = hitload.loads(JOINED.read_text(), BANK.read_text(), ROUTED.read_text(),
                              liberty.read_text())
    except hitload.HitLoadError as error:
        raise BenchError(str(error)) from None
    return [sum(found[bit]) * hitload.FEMTO for bit in range(hitload.BITS)]


# ------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------

def deck(includes, routed, tstep, direction=None):
    text = DECK.read_text().splitlines()
    first, last = (0, 2) if direction is None else (direction, direction + 1)
    parameters = [f".csparam tstep = {tstep:.4e}",
                  f".csparam first = {first}",
                  f".csparam last = {last}"]
    parameters += [f".param route{bit} = {load:.4f}f" for bit, load in enumerate(routed)]
    return "\n".join([text[0], *includes, *parameters, *text[1:]]) + "\n"


def spice(folder, includes, routed, tstep, command="ngspice"):
    # The two directions are independent transients, each on one
    # thread, and run side by side to halve the bench's time.
    runs = []
    for direction, name in enumerate(timing.DIRECTIONS):
        path = folder / f"timing_{name}.sp"
        path.write_text(deck(includes, routed, tstep, direction))
        runs.append((folder / f"timing_{name}.log",
                     subprocess.Popen([command, "-b", path.name], cwd=folder,
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                      stdin=subprocess.DEVNULL, text=True)))

    # ngspice writes its stop messages to stderr, which on a shared pipe
    # can split a record still in stdout's buffer, so the two are read
    # apart and only stdout is parsed
    outputs = []
    failed = []
    for log, process in runs:
        output, errors = process.communicate()
        log.write_text(output + errors)
        outputs.append(output)
        if process.returncode != 0 or ERROR.search(output) or ERROR.search(errors):
            failed.append(str(log))
    if failed:
        raise BenchError(f"ngspice failed, see {', '.join(failed)}")
    return "".join(outputs)


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def run(folder, includes, corner, tstep=TSTEP):
    # OpenSTA's load of each hit inside the logic is printed beside the
    # joined layout's, which the bank is simulated with
    routed = timing.loads(openroad(folder, "loads", corner))
    joined = joined_loads(corner)
    sides = timing.sides(spice(folder, includes, joined, tstep))
    decision_ns = round(timing.decision(sides).bound_ps/1e3, 4)
    logic = timing.setup(openroad(folder, "setup", corner, decision_ns), decision_ns)
    values = timing.figures(sides, routed, logic, timing.sdc_delay(SDC.read_text()))
    values["joined_load_ff"] = max(joined)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sugra.sflash.timing_bench")
    parser.add_argument("--tstep", type=float, default=TSTEP, help="largest transient step, s")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        includes = [f".include {environment('SIGNOFF_HEADER')}",
                    f".include {environment('SIGNOFF_NETLIST')}"]
        values = run(folder, includes, environment("SIGNOFF_CORNER"), args.tstep)
    except (BenchError, timing.TimingError) as error:
        sys.exit(f"timing: {error}")
    print(timing.report(values))


if __name__ == "__main__":
    main()
