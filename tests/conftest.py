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
