# ============================================================================
# test_trim.py  trip-point search and trim figures
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def comparator(trip_mv):
    return lambda offset_mv: offset_mv > trip_mv


# ---------------------------------------------------------------- bisection

@pytest.mark.parametrize("trip_mv", [-37.3, -1.26, 0.0, 0.8, 12.4])
def test_bisection_finds_known_trip(trip_mv):
    found = trim.bisect_trip(comparator(trip_mv), -60.0, 60.0, 0.05)
    assert found == pytest.approx(trip_mv, abs=0.03)


@pytest.mark.parametrize("trip_mv", [-41.0, -3.3, 0.4, 5.0, 27.9])
def test_widening_search_finds_trip_outside_first_bracket(trip_mv):
    found = trim.find_trip(comparator(trip_mv), 0.0, 2.0, 0.05, 60.0)
    assert found == pytest.approx(trip_mv, abs=0.03)


def test_inverted_comparator_is_refused():
    inverted = lambda offset_mv: offset_mv < 1.0
    with pytest.raises(trim.MeasureError):
        trim.bisect_trip(inverted, -10.0, 10.0, 0.05)


def test_no_flip_in_range_raises():
    with pytest.raises(trim.MeasureError):
        trim.find_trip(comparator(75.0), 0.0, 2.0, 0.05, 60.0)
    with pytest.raises(trim.MeasureError):
        trim.find_trip(comparator(-75.0), 0.0, 2.0, 0.05, 60.0)


def test_search_counts_trials():
    trials = []

    def decide(offset_mv):
        trials.append(offset_mv)
        return offset_mv > 0.3

    trim.find_trip(decide, 0.0, 2.0, 0.05, 60.0)
    assert len(trials) <= 10


def test_close_guess_takes_few_trials():
    trials = []

    def decide(offset_mv):
        trials.append(offset_mv)
        return offset_mv > 0.4

    found = trim.find_trip(decide, 0.0, 1.0, 0.05, 60.0)
    assert found == pytest.approx(0.4, abs=0.03)
    # the guess, one step, then five halvings of 1 mV down to 0.05 mV
    assert len(trials) == 7


@pytest.mark.parametrize("trip_mv", [-2.7, -0.6, 1.9, 3.3])
def test_walk_goes_the_way_of_the_first_decision(trip_mv):
    trials = []

    def decide(offset_mv):
        trials.append(offset_mv)
        return offset_mv > trip_mv

    found = trim.find_trip(decide, 0.0, 1.0, 0.05, 60.0)
    assert found == pytest.approx(trip_mv, abs=0.03)
    # no trial on the far side of the guess
    assert all(v <= 0 for v in trials) if trip_mv < 0 else all(v >= 0 for v in trials)


def test_offset_bench_refuses_an_unknown_mode():
    bench = pathlib.Path(__file__).resolve().parent.parent / "benches" / "offset.py"
    result = subprocess.run([sys.executable, str(bench), "everything"], capture_output=True, text=True)
    assert result.returncode == 2
    assert "residual|trim" in result.stderr


# ---------------------------------------------------------------- figures

def test_lsb_step_sign_and_scale():
    assert trim.lsb_step(-6.0, 6.0, 12, 20) == pytest.approx(1.5)
    assert trim.lsb_step(6.0, -6.0, 12, 20) == pytest.approx(-1.5)
    assert trim.lsb_step(-3.0, 3.0, 12, 20) != pytest.approx(1.5)


def test_lsb_needs_ordered_codes():
    with pytest.raises(trim.MeasureError):
        trim.lsb_step(-6.0, 6.0, 20, 12)


def test_threshold_is_difference_in_order():
    assert trim.threshold_step(15.2, 0.4) == pytest.approx(14.8)
    assert trim.threshold_step(0.4, 15.2) == pytest.approx(-14.8)


def test_residual_is_magnitude():
    assert trim.residual_magnitude(-1.2) == pytest.approx(1.2)
    assert trim.residual_magnitude(0.7) == pytest.approx(0.7)


def test_largest_step_either_side():
    assert trim.largest_step({11: -3.75, 12: -2.30, 13: 0.09}, 12) == pytest.approx(2.39)
    assert trim.largest_step({11: -4.70, 12: -2.30, 13: 0.09}, 12) == pytest.approx(2.40)
    assert trim.largest_step({15: -0.5, 16: 0.9}, 15) == pytest.approx(1.4)
    assert trim.largest_step({0: -20.0, 1: -18.6}, 0) == pytest.approx(1.4)


def test_largest_step_keeps_a_reversed_step():
    assert trim.largest_step({7: 1.0, 8: -1.5, 9: -0.1}, 8) == pytest.approx(-2.5)


def test_largest_step_needs_a_neighbour():
    with pytest.raises(trim.MeasureError):
        trim.largest_step({12: -2.3}, 12)
    with pytest.raises(trim.MeasureError):
        trim.largest_step({10: -5.0, 12: -2.3}, 12)
    with pytest.raises(trim.MeasureError):
        trim.largest_step({12: -2.3, 13: float("nan")}, 12)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf")])
def test_missing_trip_raises(bad):
    with pytest.raises(trim.MeasureError):
        trim.lsb_step(bad, 1.0, 12, 20)
    with pytest.raises(trim.MeasureError):
        trim.threshold_step(1.0, bad)
    with pytest.raises(trim.MeasureError):
        trim.residual_magnitude(bad)


# ---------------------------------------------------------------- decoding

def test_code_is_lsb_first():
    vdd = 1.2
    assert trim.decode_code([1.2, 0.0, 0.0, 0.0, 0.0], vdd) == 1
    assert trim.decode_code([0.0, 0.0, 0.0, 0.0, 1.2], vdd) == 16
    assert trim.decode_code([0.0, 1.19, 0.0, 1.2, 0.01], vdd) == 10


def test_mid_level_bit_raises():
    with pytest.raises(trim.MeasureError):
        trim.decode_code([0.6, 0.0, 0.0, 0.0, 0.0], 1.2)


def test_wrong_bit_count_raises():
    with pytest.raises(trim.MeasureError):
        trim.decode_code([0.0, 0.0, 0.0, 0.0], 1.2)


# ---------------------------------------------------------------- ngspice lines

def test_values_are_parsed():
    lines = ["ngspice 12 -> echo", "@@ out 1.2", "@@ time 1.29E-05", "noise"]
    values = trim.parse_values(lines)
    assert values == {"out": 1.2, "time": 1.29e-05}


def test_garbled_value_raises():
    with pytest.raises(trim.MeasureError):
        trim.parse_values(["@@ out 1.2.3"])


def test_missing_value_raises():
    with pytest.raises(trim.MeasureError):
        trim.take({"out": 1.2}, "ready")
