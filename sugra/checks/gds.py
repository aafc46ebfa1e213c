# ------------------------------------------------------------------
# gds.py    GDS reading and results shared by the checks
# ------------------------------------------------------------------

import argparse
from pathlib import Path

import klayout.db as db


class Failure(Exception):
    def __init__(self, cell, reason):
        super().__init__(f"{cell}: {reason}")
        self.cell = cell
        self.reason = reason


class Result:
    def __init__(self, check, cell, passed, message):
        self.check = check
        self.cell = cell
        self.passed = passed
        self.message = message

    @property
    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        return f"{verdict} {self.check} {self.cell}: {self.message}"


def run(check, body, path):
    """Result of body(path), which returns (cell, message) or raises Failure."""
    try:
        cell, message = body(path)
    except Failure as failure:
        return Result(check, failure.cell, False, failure.reason)
    return Result(check, cell, True, message)


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def read(path):
    """Layout and its one top cell, refusing files that hold no geometry."""
    path = Path(path)
    name = path.stem
    if not path.is_file():
        raise Failure(name, f"no GDS file at {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise Failure(name, f"the file cannot be read ({reason})") from None

    tops = layout.top_cells()
    if not tops:
        raise Failure(name, "the GDS holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Failure(name, f"the GDS holds {len(tops)} top cells ({names}), one is expected")
    top = tops[0]
    if top.bbox().empty():
        raise Failure(top.name, "the top cell is empty")
    return layout, top


def region(layout, top, layer):
    """Merged shapes of one layer over the whole hierarchy."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def at(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def parser(name):
    arguments = argparse.ArgumentParser(prog=f"python -m sugra.checks.{name}")
    arguments.add_argument("gds", nargs="+", type=Path, help="GDS files to check")
    return arguments


def report(check, paths):
    """Print one line per file; exit code 1 if any failed."""
    failed = False
    for path in paths:
        result = check(path)
        print(result.line, flush=True)
        failed = failed or not result.passed
    return 1 if failed else 0


def main(check, name, argv=None):
    args = parser(name).parse_args(argv)
    return report(check, args.gds)
