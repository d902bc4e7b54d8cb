# writes the fault patches of obp_pgen_1 from the present sources; run it from the project's root
# (build/venv/bin/python tests/faults/make_patches.py) after the schematic or the macro changes
import difflib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = Path("cells/obp_pgen_1/obp_pgen_1.spice")
MACRO = Path("cells/obp_pgen_1/obp_pgen_1.rb")
FAULTS = Path("tests/faults")

# the longest MFB that the layout draws; the widest pulse then passes the upper end of the window
LENGTHENED = 1.0


def diff(path, before, after):
    lines = difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True),
                                 f"a/{path}", f"b/{path}")
    text = "".join(lines)
    if not text:
        raise SystemExit(f"{path}: the fault changes nothing")
    return text


def precharge_removed(schematic, macro):
    without, count = re.subn(r"^XMPC .*\n", "", schematic, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"{SCHEMATIC}: no single XMPC line")
    drawn, count = re.subn(r"^# MPC:.*?\n\n", "", macro, flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise SystemExit(f"{MACRO}: no single '# MPC:' block")
    head = ("This patch is a deliberate test bug. It deletes the precharge PMOS MPC of obp_pgen_1 from the\n"
            "schematic and from the layout macro, so n is no longer restored to VDD while CLK is low. The\n"
            "restore row of the pgen bench must catch it.\n\n")
    return head + diff(SCHEMATIC, schematic, without) + diff(MACRO, macro, drawn)


def feedback_lengthened(schematic):
    longer, count = re.subn(r"^(XMFB .*\bl=)\S+", rf"\g<1>{LENGTHENED:g}u", schematic, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"{SCHEMATIC}: no single XMFB line")
    head = ("This patch is a deliberate test bug. It raises the length of the feedback NMOS MFB of obp_pgen_1\n"
            f"to {LENGTHENED:g} um, which weakens the feedback and widens the pulse past the upper end of its window.\n"
            "The upper end of the pulse width row of the pgen bench must catch it.\n\n")
    return head + diff(SCHEMATIC, schematic, longer)


def main():
    schematic = (ROOT / SCHEMATIC).read_text()
    macro = (ROOT / MACRO).read_text()
    (ROOT / FAULTS / "pgen_precharge_removed.patch").write_text(precharge_removed(schematic, macro))
    (ROOT / FAULTS / "pgen_feedback_lengthened.patch").write_text(feedback_lengthened(schematic))


if __name__ == "__main__":
    main()
