# ------------------------------------------------------------------
# unit.py    comparator unit of the stochastic flash
# ------------------------------------------------------------------

import sys

from sugra import BUILD
from sugra.primitives.strongarm import EDGE, load_sizes, strongarm


def build(sizes=None, path=None, out=None):
    unit = strongarm(sizes, name="sflash_unit", out=out)
    return unit.canvas.write(path or BUILD / "gds" / "sflash_unit.gds"), unit


if __name__ == "__main__":
    path, unit = build(path=sys.argv[1] if len(sys.argv) > 1 else None)
    print(f"{path}  {2 * EDGE:.2f} x {unit.height:.2f} um")
