# ------------------------------------------------------------------
# kits.py    damaged copies of the kit's model library
# ------------------------------------------------------------------

import os
import re
import shutil
from pathlib import Path

import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture
def kit_copy(tmp_path):
    source = PDK_ROOT / "sky130A"
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    shutil.copytree(source / "libs.tech" / "combined", combined)
    (tmp_path / "sky130A" / "libs.ref").symlink_to(source / "libs.ref")
    return tmp_path


def edit(kit_root, name, pattern, replacement):
    path = kit_root / "sky130A" / "libs.tech" / "combined" / "continuous" / name
    text, count = re.subn(pattern, replacement, path.read_text(), count=1, flags=re.DOTALL)
    assert count == 1
    path.write_text(text)
