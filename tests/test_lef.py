import importlib.util
from pathlib import Path

import pytest

from obpulse import lef

CASES = Path(__file__).parent / "cases" / "lef"
CELLS = CASES / "cells.toml"

spec = importlib.util.spec_from_file_location("lef_make_cells", CASES / "make_cells.py")
make_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cells)

EXPECTED_SITE = """\
SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite
"""

EXPECTED_MACRO = """\
MACRO obp_lef_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN obp_lef_case 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.3 0.46 1.8 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 0.6 1.24 3.1 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.46 1.3 0.7 1.8 ;
      RECT 0.56 2 0.8 3.2 ;
  END
END obp_lef_case
"""


def build(tmp_path, **options):
    gds = make_cells.make_cell(tmp_path / "case.gds", **options)
    return lef.build_lef([gds], cells_path=CELLS)


def test_pins_and_obstructions(tmp_path):
    text = build(tmp_path)
    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert EXPECTED_SITE in text
    assert EXPECTED_MACRO in text
    assert "n1" not in text
    assert text.endswith("END LIBRARY\n")


@pytest.mark.parametrize("options, message", [
    ({"boundary": False}, "expected one boundary shape"),
    ({"unlabelled_pin": True}, "carries no label"),
    ({"drop_pin": "X"}, "pins X of obp_lef_case have no pin shape"),
    ({"stray_label": "B"}, "pin labels B are not pins of obp_lef_case"),
])
def test_rejected_layouts(tmp_path, options, message):
    with pytest.raises(lef.LefError, match=message):
        build(tmp_path, **options)


def test_cli_output_is_stable(tmp_path):
    gds = make_cells.make_cell(tmp_path / "case.gds")
    outputs = [tmp_path / "first.lef", tmp_path / "second.lef"]
    for out in outputs:
        assert lef.main(["--out", str(out), "--cells", str(CELLS), str(gds)]) == 0
    assert outputs[0].read_bytes() == outputs[1].read_bytes()


def test_cli_fails_without_writing(tmp_path, capsys):
    gds = make_cells.make_cell(tmp_path / "case.gds")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a stream file")
    out = tmp_path / "rejected.lef"
    runs = [
        (["--cells", str(CASES / "missing.toml"), str(gds)], "cannot read"),
        (["--cells", str(CELLS), str(tmp_path / "none.gds")], "no such file"),
        (["--cells", str(CELLS), str(junk)], "cannot read GDS"),
        ([str(gds)], "obp_lef_case has no entry"),
    ]
    for arguments, message in runs:
        assert lef.main(["--out", str(out), *arguments]) == 1
        assert message in capsys.readouterr().err
    assert not out.exists()
