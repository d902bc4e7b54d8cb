import numpy as np
import pytest

from obpulse import measure
from obpulse.measure import MeasureError

TIME = np.linspace(0.0, 10.0, 1001)


def ramp(start, length, low=0.0, high=1.2):
    return np.clip((TIME - start) / length, 0, 1) * (high - low) + low


def test_crossing_interpolates_between_points():
    coarse = np.array([0.0, 1.0, 2.0])
    assert measure.crossing(coarse, np.array([0.0, 0.4, 1.2]), 0.6, "rise") == pytest.approx(1.25)
    assert measure.crossing(coarse, np.array([1.2, 0.8, 0.0]), 0.6, "fall") == pytest.approx(1.25)


def test_crossing_keeps_to_its_window():
    pulse = ramp(1, 1) - ramp(5, 1)
    assert measure.crossing(TIME, pulse, 0.6, "rise") == pytest.approx(1.5)
    assert measure.crossing(TIME, pulse, 0.6, "fall", after=2) == pytest.approx(5.5)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing(TIME, pulse, 0.6, "rise", after=2)
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossing(TIME, pulse, 0.6, "fall", before=5.4)


def test_crossing_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.crossing(TIME, TIME[:-1], 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(TIME, np.full_like(TIME, np.nan), 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(TIME, TIME, 0.5, "up")


def test_delay_and_slew_of_known_ramps():
    source, target = ramp(1, 1), ramp(1.7, 2)
    assert measure.delay(TIME, source, target, 1.2, "rise", "rise") == pytest.approx(1.2)
    assert measure.slew(TIME, target, 1.2, "rise") == pytest.approx(1.2)
    falling = 1.2 - ramp(3, 0.5)
    assert measure.slew(TIME, falling, 1.2, "fall") == pytest.approx(0.3)


def test_delay_with_swapped_edge_fails():
    with pytest.raises(MeasureError):
        measure.delay(TIME, ramp(1, 1), ramp(1.7, 2), 1.2, "rise", "fall")


@pytest.mark.parametrize("rise, fall", [(240e-12, 528e-12), (528e-12, 240e-12)])
def test_symmetry_in_both_orders(rise, fall):
    assert measure.symmetry(rise, fall) == pytest.approx(2.2)


@pytest.mark.parametrize("rise, fall, edge", [(None, 1e-10, "rising"), (1e-10, None, "falling"),
                                              (np.nan, 1e-10, "rising"), (1e-10, np.inf, "falling"),
                                              (0.0, 1e-10, "rising"), (1e-10, -1e-10, "falling")])
def test_symmetry_without_an_edge_fails(rise, fall, edge):
    with pytest.raises(MeasureError, match=f"no {edge} delay"):
        measure.symmetry(rise, fall)


def test_integral_of_known_current():
    current = 1e-3 * TIME
    assert measure.integral(TIME, current, 0, 10) == pytest.approx(50e-3, rel=1e-12)
    assert measure.integral(TIME, current, 3, 3.555) == pytest.approx(1e-3 * (3.555 ** 2 - 9) / 2, rel=1e-12)


def test_integral_window_outside_run_fails():
    with pytest.raises(MeasureError, match="not inside"):
        measure.integral(TIME, TIME, 5, 10.1)
    with pytest.raises(MeasureError, match="not inside"):
        measure.integral(TIME, TIME, 6, 5)


def test_settled_just_inside_and_just_past_tolerance():
    tail = np.where(TIME > 5, 1.2 - 0.0239, 0.0)
    assert measure.settled(TIME, tail, 1.2, 0.024, 6)
    tail = np.where(TIME > 5, 1.2 - 0.0241, 0.0)
    assert not measure.settled(TIME, tail, 1.2, 0.024, 6)
    assert not measure.settled(TIME, tail, 1.2, 0.024, 4, 6)


def test_peak_both_ways():
    wave = np.sin(TIME)
    low, high = measure.peak(TIME, wave, 0, 10)
    assert low == pytest.approx(-1, abs=1e-3) and high == pytest.approx(1, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.peak(TIME, wave, 11, 12)


def test_level_crossing_rising_and_falling_curves():
    assert measure.level_crossing([0, 1, 2], [0, 10, 20], 15) == pytest.approx(1.5)
    assert measure.level_crossing([0, 1, 2], [20, 10, 0], 15) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="never reaches"):
        measure.level_crossing([0, 1, 2], [0, 10, 20], 21)
    with pytest.raises(MeasureError, match="increasing"):
        measure.level_crossing([0, 2, 1], [0, 10, 20], 5)


def test_pushout_limit_reads_the_ten_percent_point():
    offsets = [0.0, 0.1, 0.2, 0.3]
    delays = [0.200, 0.205, 0.215, 0.260]
    assert measure.pushout_limit(offsets, delays, 0.200) == pytest.approx(0.2 + 0.1 * 5 / 45)


def test_pushout_limit_refuses_a_coarse_or_broken_sweep():
    with pytest.raises(MeasureError, match="too coarse"):
        measure.pushout_limit([0.0, 0.1, 0.2], [0.200, 0.205, np.inf], 0.200)
    with pytest.raises(MeasureError, match="alternate"):
        measure.pushout_limit([0.0, 0.1, 0.2, 0.3], [0.200, np.inf, 0.230, np.inf], 0.200)
    with pytest.raises(MeasureError, match="no offset"):
        measure.pushout_limit([0.0, 0.1], [np.inf, np.inf], 0.200)


def test_slowest_in_both_orders():
    assert measure.slowest({"B=0": 1.0, "B=1": 2.0}) == "B=1"
    assert measure.slowest({"B=1": 2.0, "B=0": 1.0}) == "B=1"
    with pytest.raises(MeasureError):
        measure.slowest({})
    with pytest.raises(MeasureError):
        measure.slowest({"B=0": float("nan")})


def test_pulse_width_and_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    start, width = measure.pulse(time, value, 1.2, 0.5, 5.0)
    assert start == pytest.approx(1.5)
    assert width == pytest.approx(2.0)


def test_pulse_under_the_threshold_is_refused():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.5, 0.5, 0.0])
    with pytest.raises(measure.MeasureError):
        measure.pulse(time, value, 1.2)


def test_pulse_that_never_falls_is_refused():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.2, 1.2, 1.2])
    with pytest.raises(measure.MeasureError):
        measure.pulse(time, value, 1.2)
