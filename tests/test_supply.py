import numpy as np
import pytest

from simmer import MeasurementError, raw, supply
from support import CASES, assert_no_figure, run_module, write_raw

PERIOD = supply.CLOCK_PERIOD


def uneven_time(stop, step=(5e-12, 60e-12), seed=1):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(*step, size=int(stop / step[0]) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def with_corners(time, high, edge, period=PERIOD, delay=3e-9):
    """The time points with every corner of trapezoid_train added, as a simulator lands on a source's edges."""
    starts = delay + period * np.arange(-1, int(time[-1] / period) + 2)
    corners = (starts[:, None] + np.array([0, edge, high, high + edge])).ravel()
    return np.union1d(time, corners[(corners > time[0]) & (corners < time[-1])])


def trapezoid_train(time, amplitude, high, edge, period=PERIOD, delay=3e-9):
    """A pulse train whose edges each take edge seconds and whose level is high for high seconds at half height."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return amplitude * (rising - falling)


def trapezoid_harmonic(amplitude, high, edge, order, period=PERIOD):
    """Peak amplitude of one harmonic of trapezoid_train: 2 A (high/T) |sinc(k high/T) sinc(k edge/T)|."""
    return abs(2 * amplitude * high / period * np.sinc(order * high / period) * np.sinc(order * edge / period))


def flat_transfers(gain, from_supply, from_ground, orders=supply.HARMONICS):
    frequency = np.array(orders) / PERIOD
    return {
        "source": (frequency, np.full(len(orders), gain, dtype=complex)),
        "supply_injection": (frequency, np.full(len(orders), from_supply, dtype=complex)),
        "ground_injection": (frequency, np.full(len(orders), from_ground, dtype=complex)),
    }


@pytest.mark.parametrize("order", [76, 77])
def test_square_wave_harmonics(order):
    time = with_corners(uneven_time(5 * PERIOD), PERIOD / 2, 20e-12)
    values = trapezoid_train(time, 2e-3, PERIOD / 2, 20e-12)
    amplitude = abs(supply.phasors(time, values, PERIOD, [order])[0])
    if order % 2:
        assert amplitude == pytest.approx(trapezoid_harmonic(2e-3, PERIOD / 2, 20e-12, order), rel=0.01)
        assert amplitude == pytest.approx(2 * 2e-3 / (np.pi * order), rel=0.01)
    else:
        assert amplitude < 1e-3 * 2 * 2e-3 / (np.pi * order)


@pytest.mark.parametrize("order", [75, 76, 77, 78])
def test_narrow_pulse_harmonics(order):
    # 150 ps pulses with 40 ps edges, much like a gate's supply spike
    time = with_corners(uneven_time(6 * PERIOD, step=(1e-12, 60e-12)), 150e-12, 40e-12)
    values = trapezoid_train(time, 1e-3, 150e-12, 40e-12) + 5e-6
    amplitude = abs(supply.phasors(time, values, PERIOD, [order])[0])
    assert amplitude == pytest.approx(trapezoid_harmonic(1e-3, 150e-12, 40e-12, order), rel=0.01)


def test_phase_of_a_cosine():
    time = uneven_time(4.5 * PERIOD, step=(1e-12, 4e-12))
    frequency = 77 / PERIOD
    values = 3e-6 * np.cos(2 * np.pi * frequency * time + 0.7)
    result = supply.phasors(time, values, PERIOD, [77])[0]
    # the window ends at the record's end, and the phase is counted from time zero
    assert abs(result) == pytest.approx(3e-6, rel=1e-3)
    assert np.angle(result) == pytest.approx(0.7, abs=0.01)


def test_drift_is_taken_out():
    time = with_corners(uneven_time(5 * PERIOD), PERIOD / 2, 20e-12)
    square = trapezoid_train(time, 2e-3, PERIOD / 2, 20e-12)
    drifting = square + 50e-6 * time / time[-1]
    for order in (76, 77):
        plain, drifted = supply.phasors(time, square, PERIOD, [order])[0], supply.phasors(time, drifting, PERIOD, [order])[0]
        assert abs(drifted - plain) < 1e-3 * abs(supply.phasors(time, square, PERIOD, [77])[0])


def test_short_record_fails():
    time = uneven_time(3.5 * PERIOD)
    with pytest.raises(MeasurementError, match="fewer than the 4"):
        supply.phasors(time, np.zeros(len(time)), PERIOD, [76])


def test_garbled_record_fails():
    time = uneven_time(5 * PERIOD)
    with pytest.raises(MeasurementError, match="differ in length"):
        supply.phasors(time, np.zeros(len(time) - 1), PERIOD, [76])
    with pytest.raises(MeasurementError, match="time falls"):
        supply.phasors(time[::-1], np.zeros(len(time)), PERIOD, [76])


def test_available_power():
    # 34 uV at rfout over a gain of 19.47 from the open-circuit source is -111.2 dBm
    assert supply.available_dbm(34e-6 / 19.47) == pytest.approx(-111.2, abs=0.05)
    assert supply.available_dbm(np.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)


def test_line_through_a_known_transfer():
    time = uneven_time(5 * PERIOD, step=(1e-12, 4e-12))
    drawn = 1e-6 * np.cos(2 * np.pi * 76 / PERIOD * time)
    lines = supply.lines(time, drawn, np.zeros(len(time)), flat_transfers(20, 10, 0))
    # 10 uV at the output over a gain of 20 is 0.5 uV of source
    assert lines[76] == pytest.approx(10 * np.log10(0.5e-6**2 / 400 / 1e-3), abs=0.01)
    assert lines[77] < lines[76] - 60


def test_both_pins_add_with_their_phases():
    time = uneven_time(5 * PERIOD, step=(1e-12, 4e-12))
    current = 1e-6 * np.cos(2 * np.pi * 77 / PERIOD * time + 0.3)
    # a current drawn from vdd and returned into vss through equal and opposite transfers cancels
    # to the 0.1% by which the two currents differ
    cancelled = supply.lines(time, current, 0.999 * current, flat_transfers(20, 10 + 5j, -10 - 5j))
    added = supply.lines(time, current, current, flat_transfers(20, 10 + 5j, 10 + 5j))
    assert cancelled[77] == pytest.approx(supply.available_dbm(1e-3 * abs(10 + 5j) * 1e-6 / 20), abs=0.05)
    assert added[77] == pytest.approx(supply.available_dbm(2 * abs(10 + 5j) * 1e-6 / 20), abs=0.01)


def test_a_line_of_exactly_nothing_fails():
    time = uneven_time(5 * PERIOD, step=(1e-12, 4e-12))
    with pytest.raises(MeasurementError, match="exactly nothing at 2.368 GHz"):
        supply.lines(time, np.full(len(time), 1e-6), np.zeros(len(time)), flat_transfers(20, 0, 10))


def test_transfer_without_the_harmonic_fails():
    time = uneven_time(5 * PERIOD)
    transfers = flat_transfers(20, 10, 0)
    frequency, gain = transfers["source"]
    transfers["source"] = (frequency + 1e6, gain)
    with pytest.raises(MeasurementError, match="source sweep has no point"):
        supply.lines(time, np.zeros(len(time)), np.zeros(len(time)), transfers)


@pytest.mark.parametrize("largest", [75, 77])
def test_inband_takes_the_largest_in_the_band(largest):
    lines = {74: -100.0, 75: -140.0, 76: -135.0, 77: -140.0, 78: -90.0}
    lines[largest] = -120.0
    assert supply.inband(lines) == -120.0
    with pytest.raises(MeasurementError, match="no harmonic"):
        supply.inband({74: -100.0, 78: -90.0})


def test_average_of_a_ramp():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    values = np.array([0.0, 1.0, 3.0, 4.0])
    assert supply.average(time, values, 0.5e-9, 3.5e-9) == pytest.approx(2.0)
    with pytest.raises(MeasurementError, match="does not hold"):
        supply.average(time, values, 0.5e-9, 4.5e-9)


GATES = """* routed
.subckt wake_seq_gates clk en ready vdd vss
xgate enabled clk en vdd vss sg13g2_and2_1
xclock_gate gated enabled not_ready vdd vss sg13g2_lgcp_1
xtree leaf gated vdd vss sg13g2_buf_2
xfirst first leaf one clear vdd vss sg13g2_dfrbpq_1
xready ready_q leaf
+ first clear vdd vss sg13g2_dfrbpq_1
.ends wake_seq_gates
"""
CELLS = """.subckt sg13g2_and2_1 X A B VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def test_flip_flop_clock_nets():
    assert supply.flip_flop_clock_nets(GATES, CELLS) == {"xfirst": "leaf", "xready": "leaf"}
    with pytest.raises(MeasurementError, match="not among the simulated cells"):
        supply.flip_flop_clock_nets(GATES, CELLS.replace("sg13g2_lgcp_1", "sg13g2_slgcp_1"))
    with pytest.raises(MeasurementError, match="connections"):
        supply.flip_flop_clock_nets(GATES.replace("xfirst first leaf one clear", "xfirst first leaf one"), CELLS)
    with pytest.raises(MeasurementError, match="straight from the port clk"):
        supply.flip_flop_clock_nets(GATES.replace("xfirst first leaf", "xfirst first clk"), CELLS)


def test_saved_vectors_join_the_save_line():
    text = "deck\n.control\nsave v(a) v(b)\ntran 1n 2n\n.endc\n"
    assert "save v(a) v(b) v(xsequencer.leaf)\n" in supply.add_saved(text, ["v(xsequencer.leaf)"])
    with pytest.raises(MeasurementError, match="2 save lines"):
        supply.add_saved(text + "save v(c)\n", ["v(d)"])


def clock_edges(time, level=1.2, stop=None):
    """The bench's clock: rising at 15.625 ns and every period after, high for half a period."""
    values = trapezoid_train(time, level, PERIOD / 2, 1e-9, delay=15.625e-9)
    if stop is not None:
        values[time > stop] = 0.0
    return values


def step(time, at, low=0.0, high=1.2):
    return np.interp(time, [at, at + 1e-9], [low, high])


def pulse(time, rise, fall, high=1.2):
    return np.interp(time, [rise, rise + 1e-9, fall, fall + 1e-9], [0, high, high, 0])


def supply_record(ready_at=422.6e-9, gated=True, bias_en_at=270.5e-9, reference_at=140e-9,
                  stop=supply.SETTLED_WINDOW[1], clock_stops="closed", request_falls=None, reopens=False):
    """A supply run with known currents: 0.3 uA off, 125.4 uA with the reference on, 3 mA after bias_en.

    The IP's clock pin runs until clock_stops, by default 5 ns after ready, while the
    chip's gate finishes the pulse in progress, and clock_request is high from en until
    request_falls, by default 0.3 ns after ready. With reopens the run goes on to the
    running clock's window, the pin's clock runs again from 665 ns and the sequencer
    draws 2 uA at 77 times the clock from then on.
    """
    if reopens:
        stop = supply.RUNNING_WINDOW[1]
    # fine over the periods where the lines are read, and with the extra period's corners
    extra = 351.5625e-9 + np.array([0, 1e-9, PERIOD - 1e-9, PERIOD])
    time = np.union1d(uneven_time(stop, step=(0.05e-9, 0.2e-9), seed=3), extra)
    time = np.union1d(time[time < 530e-9], 530e-9 + uneven_time(stop - 530e-9, step=(1e-12, 4e-12), seed=4))
    leg = step(time, reference_at, 0, 125e-6)
    port = step(time, reference_at, 0, 126e-6)
    on = step(time, bias_en_at, 0, 3e-3)
    supply_current = 0.3e-6 + leg + port + 0.4e-6 * (leg > 0) + on
    # one period of extra current, 30.25 ns at 1 mA with its edges, in the fourth period after the reference window
    supply_current = supply_current + np.interp(time, extra, [0, 1e-3, 1e-3, 0])
    clock = clock_edges(time, stop=ready_at + 5e-9 if clock_stops == "closed" else clock_stops)
    sequencer = 1e-6 + 20e-6 * ((time > 270e-9) & (time < ready_at))
    if reopens:
        clock = np.where(time > 665e-9, clock_edges(time), clock)
        sequencer = sequencer + 2e-6 * np.cos(2 * np.pi * 77 / PERIOD * time) * (time > 665e-9)
    pin = clock_edges(time, stop=ready_at + 5e-9 if gated else None) * step(time, 280e-9, 0, 1)
    return {
        "time": time,
        supply.SUPPLY: -supply_current,
        supply.REFERENCE_LEG: leg,
        supply.REFERENCE_PORT: port,
        # the sequencer draws 21 uA while clocked and 1 uA once ready
        supply.SEQUENCER_SUPPLY: sequencer,
        supply.SEQUENCER_GROUND: np.zeros(len(time)),
        supply.CLOCK: clock,
        supply.ENABLE: step(time, 270e-9),
        supply.BIAS_ENABLE: step(time, bias_en_at),
        supply.READY: step(time, ready_at),
        supply.CLOCK_REQUEST: pulse(time, 270.2e-9, ready_at + 0.3e-9 if request_falls is None else request_falls),
        "v(xsequencer.leaf)": pin,
    }


PINS = {"xfirst": "v(xsequencer.leaf)", "xready": "v(xsequencer.leaf)"}


def test_supply_figures():
    figures = supply.main_figures(supply_record(), 1.2, PINS)
    assert figures["idd_off_ua"] == pytest.approx(0.3, abs=1e-3)
    assert figures["idd_reference_on_ua"] == pytest.approx(126.7, abs=1e-3)
    assert figures["iref_port_ua"] == pytest.approx(126.0, abs=1e-3)
    assert figures["idd_reference_excess_ua"] == pytest.approx(0.7, abs=1e-3)
    assert figures["power_mw"] == pytest.approx((3e-3 + 251.7e-6) * 1.2e3, rel=1e-4)
    assert figures["peak_supply_ma"] == pytest.approx(3.2517 + 30.25 / 31.25, rel=1e-5)
    assert figures["clock_edges_after_ready"] == 0
    assert figures["clock_pulses_after_request"] == 0
    assert figures["power_clock_running_mw"] == pytest.approx(figures["power_mw"] + 20e-6 * 1.2e3, rel=1e-6)


def test_edges_after_ready_count_each_flip_flop():
    figures = supply.main_figures(supply_record(gated=False), 1.2, PINS)
    # seven rising edges from 422.6 to 664.1 ns, at two flip-flops
    assert figures["clock_edges_after_ready"] == 14


@pytest.mark.parametrize("clock_stops, pulses", [(None, 7), (460e-9, 1)])
def test_pulses_after_request_count_rising_edges_at_the_pin(clock_stops, pulses):
    # with the chip's gate open the pin rises at 453.6 ns and every period to 641.1 ns; cut
    # at 460 ns it rises once and falls twice after clock_request falls
    figures = supply.main_figures(supply_record(clock_stops=clock_stops), 1.2, PINS)
    assert figures["clock_pulses_after_request"] == pulses
    assert figures["clock_edges_after_ready"] == 0


def test_pulses_after_request_stop_at_the_settled_window():
    figures = supply.main_figures(supply_record(reopens=True), 1.2, PINS)
    assert figures["clock_pulses_after_request"] == 0
    assert figures["power_mw"] == pytest.approx((3e-3 + 251.7e-6) * 1.2e3, rel=1e-4)


@pytest.mark.parametrize(
    "change, reason",
    [
        ({"ready_at": 445e-9}, "less than 100 ns before the settled window"),
        ({"request_falls": 450e-9}, "clock_request is high from 270.7 to 450.5 ns"),
        ({"request_falls": 800e-9}, "clock_request rises 1 times and falls 0 times"),
        ({"clock_stops": 200e-9}, "rises 0 times in the power-down window from 195.312 ns"),
        ({"bias_en_at": 200e-9}, "bias_en is high in power-down"),
        ({"reference_at": 90e-9}, "reference is not off"),
        ({"reference_at": 200e-9}, "reference is not settled"),
        ({"stop": 660e-9}, "before the settled window ends"),
    ],
)
def test_broken_schedule_fails(change, reason):
    with pytest.raises(MeasurementError, match=reason):
        supply.main_figures(supply_record(**change), 1.2, PINS)


def test_ready_that_never_rises_fails():
    record = supply_record()
    record[supply.READY] = np.zeros(len(record["time"]))
    with pytest.raises(MeasurementError, match="ready rises 0 times"):
        supply.main_figures(record, 1.2, PINS)


DECK = """supply
.include "header.spice"
.option vntol=1e-6 abstol=1e-12
.end
"""


def write_folder(folder, record, pins=PINS):
    (folder / "supply.sp").write_text(DECK)
    (folder / "header.spice").write_text("* tt\n.option seed=1 reltol=1e-4 method=gear\n")
    write_raw(folder / "supply.raw", [("Transient Analysis", record)])
    (folder / supply.CLOCK_PINS).write_text("".join(f"{instance} {vector}\n" for instance, vector in pins.items()))
    for name, (frequency, response) in flat_transfers(20, 10, -10).items():
        write_raw(folder / f"{name}.raw", [("AC Analysis", {"frequency": frequency.astype(complex),
                                                            "v(rfout)": response, "v(vss)": 0 * response})])


def test_measure_a_folder(tmp_path):
    record = supply_record()
    time = record["time"]
    record[supply.SEQUENCER_SUPPLY] = 1e-6 * np.cos(2 * np.pi * 76 / PERIOD * time)
    write_folder(tmp_path, record)
    result = run_module("simmer.supply", "measure", tmp_path, "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    assert "inband_line_dbm = " in result.stdout
    figures = supply.measure(tmp_path, 1.2)
    assert figures["inband_line_dbm"] == pytest.approx(supply.available_dbm(10e-6 / 20), abs=0.01)
    # 1 uA at most on the supply pin and none on the ground pin, each through 10 Ohm
    hidden = (10 * (1e-4 * 1e-6 + 1e-12) + 10 * 1e-12) / 20
    assert figures["inband_line_resolution_dbm"] == pytest.approx(supply.available_dbm(hidden), abs=0.01)
    assert "inband_line_running_dbm" not in figures


def test_measure_a_folder_with_the_clock_running_again(tmp_path):
    write_folder(tmp_path, supply_record(reopens=True))
    figures = supply.measure(tmp_path, 1.2)
    # 2 uA through 10 Ohm over a gain of 20 with the clock running, and nothing at 77 times it before
    assert figures["inband_line_running_dbm"] == pytest.approx(supply.available_dbm(2e-6 * 10 / 20), abs=0.01)
    assert figures["line_77_dbm"] < figures["inband_line_running_dbm"] - 100
    assert figures["clock_pulses_after_request"] == 0


def test_missing_and_truncated_inputs_fail(tmp_path):
    write_folder(tmp_path, supply_record())
    (tmp_path / "ground_injection.raw").unlink()
    assert_no_figure(run_module("simmer.supply", "measure", tmp_path, "--vdd", "1.2"), "ground_injection.raw")

    write_folder(tmp_path, supply_record())
    content = (tmp_path / "supply.raw").read_bytes()
    (tmp_path / "supply.raw").write_bytes(content[: len(content) - 100])
    assert_no_figure(run_module("simmer.supply", "measure", tmp_path, "--vdd", "1.2"), "supply.raw")

    write_folder(tmp_path, supply_record())
    (tmp_path / supply.CLOCK_PINS).write_text("xfirst\n")
    assert_no_figure(run_module("simmer.supply", "measure", tmp_path, "--vdd", "1.2"), "not an instance")

    write_folder(tmp_path, supply_record(), pins={})
    assert_no_figure(run_module("simmer.supply", "measure", tmp_path, "--vdd", "1.2"), "names no flip-flop")

    write_folder(tmp_path, supply_record())
    (tmp_path / "header.spice").unlink()
    assert_no_figure(run_module("simmer.supply", "measure", tmp_path, "--vdd", "1.2"), "header.spice is missing")

    write_folder(tmp_path, supply_record(stop=700e-9))
    assert_no_figure(run_module("simmer.supply", "measure", tmp_path, "--vdd", "1.2"), "inside the running clock's")


@pytest.mark.ngspice
def test_harmonics_through_the_transfer_match_a_transient(tmp_path, ngspice):
    # a linear network fed with pulses at two pins: the lines found through the
    # .ac transfer must match those read from the transient's own output
    ngspice(CASES / "supply_network.cir", tmp_path)
    record = raw.load(tmp_path / "network.raw", ["time", "i(vdraw)", "i(vreturn)", "v(out)", "v(vss)"])
    transfers = {}
    for name in supply.TRANSFERS:
        vectors = raw.load(tmp_path / f"{name}.raw", ["frequency", "v(out)", "v(vss)"])
        transfers[name] = (np.real(vectors["frequency"]), vectors["v(out)"] - vectors["v(vss)"])
    time = record["time"]
    through = supply.lines(time, record["i(vdraw)"], record["i(vreturn)"], transfers)
    output = supply.phasors(time, record["v(out)"] - record["v(vss)"], PERIOD, supply.HARMONICS)
    for order, direct in zip(supply.HARMONICS, output):
        gain = supply.transfer_at(order / PERIOD, *transfers["source"], "source")
        assert through[order] == pytest.approx(supply.available_dbm(abs(direct) / abs(gain)), abs=0.05)


def test_tolerances_follow_the_deck_in_order(tmp_path):
    (tmp_path / "header.spice").write_text(".option seed=1 reltol=1e-4 method=gear\n")
    (tmp_path / "deck.sp").write_text('title\n.options abstol=10p\n.include "header.spice"\n.option reltol=2e-4\n')
    assert supply.tolerances(supply.option_lines(tmp_path / "deck.sp")) == {"reltol": 2e-4, "abstol": 1e-11}
    assert supply.tolerances([]) == {"reltol": 1e-3, "abstol": 1e-12}
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        supply.tolerances([".option reltol=tight"])
    (tmp_path / "header.spice").unlink()
    with pytest.raises(MeasurementError, match="header.spice is missing"):
        supply.option_lines(tmp_path / "deck.sp")


def test_resolution_of_unequal_pins_in_both_orders():
    time = uneven_time(5 * PERIOD, step=(0.05e-9, 0.2e-9))
    small, large = np.full(len(time), 1e-6), np.full(len(time), 3e-6)
    # the current 1 ns before the last four periods lies outside them and counts for nothing
    large[np.argmin(abs(time - (time[-1] - 4 * PERIOD - 1e-9)))] = 1.0
    tolerances = {"reltol": 1e-4, "abstol": 1e-12}
    forward = supply.resolution(time, small, large, flat_transfers(20, 10, 30), tolerances)
    backward = supply.resolution(time, large, small, flat_transfers(20, 10, 30), tolerances)
    assert forward[77] == pytest.approx(supply.available_dbm((10 * 1.01e-10 + 30 * 3.01e-10) / 20), abs=0.01)
    assert backward[77] == pytest.approx(supply.available_dbm((10 * 3.01e-10 + 30 * 1.01e-10) / 20), abs=0.01)


def test_running_line_needs_the_clock_on():
    record = supply_record(reopens=True)
    time = record["time"]
    record[supply.CLOCK] = np.where(time > 700e-9, 0, record[supply.CLOCK])
    with pytest.raises(MeasurementError, match="the clock rises 1 times"):
        supply.running_figures(record, 1.2, flat_transfers(20, 10, -10))


def test_running_deck():
    text = """supply
.param hold_after_enable=0 reopen_time=1
.control
save v(clk)
tran 0.1n 664.0625n 0 0.2n
write supply.raw
.endc
"""
    assert supply.running_deck(text) == text.replace("reopen_time=1", "reopen_time=6.640625e-07").replace(
        "664.0625n", "8.203125e-07")
    with pytest.raises(MeasurementError, match="2 tran lines"):
        supply.set_stop(text + "tran 1n 2n\n", 1e-6)
    with pytest.raises(MeasurementError, match="reopen_time is set 0 times"):
        supply.running_deck(text.replace(" reopen_time=1", ""))


def test_first_full_pulses_skip_a_runt():
    time = np.linspace(0, 100e-9, 100001)
    clock = clock_edges(time)
    # a 3 ns runt from 35 ns, then the full pulses at 46.875 and 78.125 ns
    clock[(time > 35e-9) & (time < 38e-9)] = 1.2
    firsts, runts = supply.first_full_pulses(time, clock, 0.6, [29e-9, 48e-9], 14e-9)
    assert firsts == pytest.approx([47.375e-9, 78.625e-9], abs=2e-12)
    assert runts == 1
    with pytest.raises(MeasurementError, match="no full clock pulse follows 80 ns"):
        supply.first_full_pulses(time, clock, 0.6, [80e-9], 14e-9)


def gate_record(requests, boundary_at):
    """Gates on the bench's clock that pass the edge at 15.625 ns only for a request before boundary_at."""
    time = np.linspace(0, 67e-9, 67001)
    record = {"time": time}
    for index, at in enumerate(requests):
        record[f"v(clock_request{index})"] = step(time, at)
        clock = clock_edges(time)
        clock[time < (15e-9 if at + 0.5e-9 < boundary_at else 40e-9)] = 0
        record[f"v(clk{index})"] = clock
    return record


def test_latency_and_its_boundary():
    requests = [10e-9, 14e-9, 15.4e-9, 15.8e-9]
    delays, runts = supply.latencies(gate_record(requests, 16e-9), len(requests), 1.2)
    # the pin crosses 0.6 V 0.5 ns into each edge, and so does each request
    assert delays == pytest.approx([5.625e-9, 1.625e-9, 0.225e-9, 31.075e-9], abs=2e-12)
    assert runts == 0
    assert supply.boundary(np.array(requests), delays) == (15.4e-9, 15.8e-9)
    with pytest.raises(MeasurementError, match="jumps by a period 0 times"):
        supply.boundary(np.array(requests[:2]), delays[:2])
