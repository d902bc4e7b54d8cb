from pathlib import Path

from obpulse import liberty, pulse_timing

BUILT = Path("build/lib/obp_typ_1p20V_25C.lib")


def test_latches_clocked_by_p_are_timed_between_its_edges():
    text = pulse_timing.run_sta(liberty.kit_liberty("typ_1p20V_25C"), BUILT)
    windows = pulse_timing.latch_windows(text, liberty.read_library(BUILT))
    assert [window.latch for window in windows] == list(pulse_timing.LATCHES)
