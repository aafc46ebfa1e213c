# ------------------------------------------------------------------
# __init__.py    Sugra, SKY130 analog layout primitives
# ------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
