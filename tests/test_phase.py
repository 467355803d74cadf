import numpy as np
import pytest

from simmer import MeasurementError, deck, phase

VDD = 1.2
PERIOD = phase.CLOCK_PERIOD
STEP = 0.05e-9


def edge(time, at, rise=1e-9):
    """A 0 to VDD edge whose middle is at the given time."""
    return VDD * np.clip((time - at) / rise + 0.5, 0, 1)


def clock(time, lag=0.0, opens=0.0):
    """The clock source, and its copy at the pin, which passes only the edges from opens on."""
    source = VDD * (np.mod(time - phase.CLOCK_FIRST_EDGE, PERIOD) < PERIOD / 2)
    pin = VDD * ((np.mod(time - lag - phase.CLOCK_FIRST_EDGE, PERIOD) < PERIOD / 2) & (time - lag >= opens))
    return source.astype(float), pin.astype(float)


def run(enable, ok_delay, high_delay, lag=0.3e-9, opens=None, stop=400e-9):
    time = np.arange(0, stop, STEP)
    source, pin = clock(time, lag, enable if opens is None else opens)
    vectors = {
        "time": time,
        "v(enable_source)": edge(time, enable),
        "v(clock_source)": source,
        "v(clk)": pin,
        "v(ref_ok)": edge(time, enable + ok_delay),
        "v(ref_high)": edge(time, enable + high_delay) if high_delay is not None else np.zeros_like(time),
    }
    return vectors


def test_trip_takes_the_later_output_and_the_clock_lag():
    found = phase.trip(run(100e-9, 6e-9, 9e-9, lag=0.4e-9), VDD)
    assert found.delay == pytest.approx(9e-9, abs=0.1e-9)
    assert found.clock_delay == pytest.approx(0.4e-9, abs=0.1e-9)
    assert found.output == "v(ref_high)"
    # the second output in either order: the later one always counts
    found = phase.trip(run(100e-9, 9e-9, 6e-9), VDD)
    assert found.delay == pytest.approx(9e-9, abs=0.1e-9)


def test_trip_falls_back_on_ref_ok_without_a_second_trip():
    found = phase.trip(run(100e-9, 7e-9, None), VDD)
    assert found.delay == pytest.approx(7e-9, abs=0.1e-9)
    assert found.output == "v(ref_ok)"


@pytest.mark.parametrize("catch", [True, False])
def test_placed_en_puts_the_trip_its_margin_from_an_edge(catch):
    found = phase.Trip(12e-9, 0.3e-9, "v(ref_high)")
    enable = phase.enable_time(found, catch) + phase.ENABLE_EDGE_MIDDLE
    assert enable >= phase.EARLIEST_ENABLE
    tripped = enable + found.delay
    edges = phase.CLOCK_FIRST_EDGE + found.clock_delay + PERIOD * np.arange(20)
    nearest = edges[np.argmin(np.abs(edges - tripped))]
    assert tripped - nearest == pytest.approx(-phase.MARGIN if catch else phase.MARGIN, abs=1e-12)
    # and the run that follows agrees
    vectors = run(enable, 8e-9, 12e-9, lag=0.3e-9)
    assert phase.check(vectors, VDD, "v(ref_high)", catch) == pytest.approx(tripped - nearest, abs=0.1e-9)


def test_a_trip_on_the_wrong_side_of_its_edge_fails():
    found = phase.Trip(12e-9, 0.3e-9, "v(ref_high)")
    enable = phase.enable_time(found, False) + phase.ENABLE_EDGE_MIDDLE
    vectors = run(enable, 8e-9, 12e-9, lag=0.3e-9)
    with pytest.raises(MeasurementError, match="not just before"):
        phase.check(vectors, VDD, "v(ref_high)", True)


def test_an_edge_that_the_chip_did_not_pass_fails():
    # the chip's gate opens only a cycle later, so the nearest edge at the pin is far from the trip
    found = phase.Trip(12e-9, 0.3e-9, "v(ref_high)")
    enable = phase.enable_time(found, True) + phase.ENABLE_EDGE_MIDDLE
    vectors = run(enable, 8e-9, 12e-9, lag=0.3e-9, opens=enable + PERIOD)
    with pytest.raises(MeasurementError):
        phase.check(vectors, VDD, "v(ref_high)", True)


def test_missing_vector_or_trip_fails():
    vectors = run(100e-9, 6e-9, 9e-9)
    vectors.pop("v(clk)")
    with pytest.raises(MeasurementError, match="no v\\(clk\\)"):
        phase.trip(vectors, VDD)
    vectors = run(100e-9, 6e-9, 9e-9)
    vectors["v(ref_ok)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasurementError, match="ref_ok never rises"):
        phase.trip(vectors, VDD)


def test_spice_numbers():
    assert deck.number("0.5u") == pytest.approx(0.5e-6)
    assert deck.number("108.375n") == pytest.approx(108.375e-9)
    assert deck.number("2meg") == pytest.approx(2e6)
    assert deck.number("1e-9") == pytest.approx(1e-9)
    with pytest.raises(MeasurementError):
        deck.number("{iref_value}")
