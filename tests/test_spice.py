import struct
from pathlib import Path

import numpy as np
import pytest

from obpulse import spice
from obpulse.spice import Corner, SpiceError

TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLOW = Corner("slow_1p08V_125C", "ss", 1.08, 125, "wcs", "wcs")


def raw_file(path, names, rows, points=None, flags="real"):
    header = [f"Title: case", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack("<d", value) for row in rows for value in row)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    return path


def test_read_raw_gives_columns_by_lower_case_name(tmp_path):
    plot, signals = spice.read_raw(raw_file(tmp_path / "a.raw", ["time", "v(A)"], [[0, 0.1], [1e-9, 1.2]]))
    assert plot == "Transient Analysis"
    assert np.allclose(signals["v(a)"], [0.1, 1.2])


def test_read_raw_refuses_short_complex_or_headless_files(tmp_path):
    with pytest.raises(SpiceError, match="bytes of data"):
        spice.read_raw(raw_file(tmp_path / "b.raw", ["time", "v(a)"], [[0, 1]], points=2))
    with pytest.raises(SpiceError, match="complex"):
        spice.read_raw(raw_file(tmp_path / "c.raw", ["time", "v(a)"], [[0, 1]], flags="complex"))
    (tmp_path / "d.raw").write_text("Title: nothing\n")
    with pytest.raises(SpiceError, match="no binary section"):
        spice.read_raw(tmp_path / "d.raw")


def test_corners_come_from_the_limits_file(tmp_path):
    found = spice.corners()
    assert found["slow_1p08V_125C"] == SLOW
    assert found["typ_1p20V_25C"] == TYPICAL
    (tmp_path / "a.toml").write_text('[[corner]]\nname = "x"\nvdd = 1.2\n')
    with pytest.raises(SpiceError, match="without 'process'"):
        spice.corners(tmp_path / "a.toml")
    (tmp_path / "b.toml").write_text("[[corner]\n")
    with pytest.raises(SpiceError):
        spice.corners(tmp_path / "b.toml")
    with pytest.raises(SpiceError):
        spice.corners(tmp_path / "missing.toml")


def test_deck_names_the_corner_sections():
    typical = spice.deck("t", TYPICAL, "n.spice", ["R1 a 0 1k"], "op", ["v(a)"])
    slow = spice.deck("t", SLOW, "n.spice", ["R1 a 0 1k"], "op", ["v(a)"])
    assert "cornerMOSlv.lib mos_tt" in typical and "res_" not in typical and ".temp 25" in typical
    assert "mos_ss" in slow and "cornerRES.lib res_wcs" in slow and "cornerCAP.lib cap_wcs" in slow
    assert "set num_threads=1" in slow


def test_deck_takes_a_header_in_place_of_the_corner_models():
    text = spice.deck("t", SLOW, "n.spice", ["R1 a 0 1k"], "op", ["v(a)"], header="h.spice")
    lines = text.splitlines()
    assert lines[1:3] == [f".include {Path('h.spice').resolve()}", f".include {Path('n.spice').resolve()}"]
    assert "cornerMOSlv" not in text and ".temp" not in text and "set num_threads=1" in text


def divider(top="1.2"):
    return spice.deck("divider", TYPICAL, "/dev/null", [f"V1 a 0 {top}", "R1 a b 1k", "R2 b 0 3k"], "op", ["v(b)"])


def test_run_reads_an_operating_point(tmp_path):
    result = spice.run(divider(), tmp_path / "run")
    assert result["v(b)"][0] == pytest.approx(0.9)
    assert (tmp_path / "run" / ".spiceinit").exists()


def test_run_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed|no out.raw"):
        spice.run(divider("nonsense_value"), tmp_path / "bad")


def test_run_fails_on_a_missing_probe(tmp_path):
    result = spice.run(divider(), tmp_path / "run")
    with pytest.raises(SpiceError, match="no signal"):
        result["v(c)"]


def test_run_all_runs_every_job_and_raises_the_failure(tmp_path):
    jobs = [(divider(), tmp_path / "one"), (divider("nonsense_value"), tmp_path / "two"), (divider(), tmp_path / "three")]
    with pytest.raises(SpiceError, match="two"):
        spice.run_all(jobs, 2)
    assert (tmp_path / "three" / "out.raw").exists()
