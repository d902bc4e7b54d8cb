import re
import shutil
from pathlib import Path

import pytest

from obpulse import build

ROOT = Path(__file__).resolve().parents[1]
DELAY_CELL = "obp_dly_1"


@pytest.fixture(scope="session")
def drawn_tree(tmp_path_factory):
    """A copy of the sources with obp_dly_1 drawn into build/gds; tests may add to build/ but change nothing there."""
    tree = tmp_path_factory.mktemp("drawn")
    for folder in ("ruby", "cells", "signoff", "tech"):
        shutil.copytree(ROOT / folder, tree / folder)
    build.build(DELAY_CELL, root=tree, build_dir=tree / "build")
    return tree


@pytest.fixture
def tree(tmp_path, request):
    """ruby/, tech/ and the folder of the test module's CELL, copied to be drawn with changed sizes."""
    for folder in ("ruby", "tech"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    cell = request.module.CELL
    shutil.copytree(ROOT / "cells" / cell, tmp_path / "cells" / cell)
    return tmp_path


@pytest.fixture
def resize(request):
    """Set devices of the copied schematic to (finger width, L) or (finger width, L, fingers); one finger
    unless given."""
    cell = request.module.CELL

    def apply(tree, sizes):
        path = tree / "cells" / cell / f"{cell}.spice"
        text = path.read_text()
        for name, size in sizes.items():
            finger, l, fingers = size if len(size) == 3 else (*size, 1)
            w = round(finger * fingers, 3)
            text, count = re.subn(rf"^(X{name} .*?)\bw=\S+ l=\S+ ng=\S+", rf"\g<1>w={w}u l={l}u ng={fingers}", text,
                                  flags=re.MULTILINE)
            assert count == 1, f"X{name} is not in the schematic copy"
        path.write_text(text)

    return apply
