from typing import NamedTuple

import numpy as np

from . import MeasurementError
from .wake import crossings, first_crossing

CLOCK_PERIOD = 31.25e-9
# first clock edge at vdd/2
CLOCK_FIRST_EDGE = 16.125e-9
# en's crossing after enable_time
ENABLE_EDGE_MIDDLE = 0.5e-9
# trip margin and its tolerance
MARGIN = 0.5e-9
TOLERANCE = 1.5e-9
# en after reset release
EARLIEST_ENABLE = 60e-9

VECTORS = ["time", "v(enable_source)", "v(clock_source)", "v(clk)", "v(ref_ok)", "v(ref_high)"]


class Trip(NamedTuple):
    """The later detector trip and the clock pin's delay, from a run's en source."""

    delay: float
    clock_delay: float
    output: str


def trip(run, vdd):
    """The later detector trip after en, and the clock pin's lag behind its source."""
    for name in VECTORS:
        if name not in run:
            raise MeasurementError(f"the run holds no {name}")
    time = np.asarray(run["time"], dtype=float)
    half = vdd / 2
    enable = first_crossing(time, run["v(enable_source)"], half, True, time[0])
    if enable is None:
        raise MeasurementError("en's source never rises in the run")
    found = {}
    for name in ("v(ref_ok)", "v(ref_high)"):
        found[name] = first_crossing(time, run[name], half, True, enable)
    if found["v(ref_ok)"] is None:
        raise MeasurementError("ref_ok never rises after en in the run")
    # ref_ok stands in where ref_high never rises
    output = "v(ref_high)" if found["v(ref_high)"] is not None else "v(ref_ok)"
    later = max(value for value in found.values() if value is not None)

    pin = first_crossing(time, run["v(clk)"], half, True, enable)
    if pin is None:
        raise MeasurementError("no clock edge reaches the clk pin after en")
    source = first_crossing(time, run["v(clock_source)"], half, True, pin - CLOCK_PERIOD / 2)
    if source is None or source > pin:
        raise MeasurementError("the clk pin's edge follows no edge of the clock source within half a period")
    return Trip(later - enable, pin - source, output)


def enable_time(found, catch, earliest=EARLIEST_ENABLE):
    """The enable_time that puts the later trip just before (catch) or just after a clock edge at the pins."""
    # catching the edge gives the earliest qualification and the least settled bias at ready,
    # and missing it costs a whole cycle, the latest ready
    offset = -MARGIN if catch else MARGIN
    # clock source edge k
    k = int(np.ceil((earliest + ENABLE_EDGE_MIDDLE + found.delay - found.clock_delay - offset - CLOCK_FIRST_EDGE)
                    / CLOCK_PERIOD))
    edge = CLOCK_FIRST_EDGE + max(k, 0) * CLOCK_PERIOD
    return edge + found.clock_delay + offset - found.delay - ENABLE_EDGE_MIDDLE


def trip_to_edge(run, vdd, output):
    """Time from the clk pin's nearest rising edge to the named trip, positive where the trip is later."""
    time = np.asarray(run["time"], dtype=float)
    half = vdd / 2
    enable = first_crossing(time, run["v(enable_source)"], half, True, time[0])
    if enable is None:
        raise MeasurementError("en's source never rises in the run")
    tripped = first_crossing(time, run[output], half, True, enable)
    if tripped is None:
        raise MeasurementError(f"{output} never rises after en in the run")
    edges = crossings(time, run["v(clk)"], half, True)
    edges = edges[edges >= enable]
    if not len(edges):
        raise MeasurementError("no clock edge reaches the clk pin after en")
    nearest = edges[np.argmin(np.abs(edges - tripped))]
    return float(tripped - nearest)


def check(run, vdd, output, catch):
    """The trip's place against the edge, which must be where enable_time put it."""
    offset = trip_to_edge(run, vdd, output)
    wanted = -MARGIN if catch else MARGIN
    if abs(offset - wanted) > TOLERANCE or (offset < 0) != catch:
        side = "before" if catch else "after"
        raise MeasurementError(f"{output} lands {offset * 1e9:+.2f} ns from the nearest clock edge, not just {side} it")
    return offset

