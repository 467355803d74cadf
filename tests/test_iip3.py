import numpy as np
import pytest

from simmer import MeasurementError, iip3
from support import assert_no_figure, parse_figures, run_module, write_raw

LOWER = 2.44e9
UPPER = 2.45e9
RESISTANCE = 50.0


def tone_amplitude(dbm):
    """Open-circuit peak amplitude of a tone of this available power from 50 ohm."""
    return np.sqrt(8 * RESISTANCE * 1e-3 * 10 ** (dbm / 10))


def cubic_for(intercept_dbm, linear):
    """Cubic coefficient that puts the input intercept of y = a1 x + a3 x^3 at this available power.

    With x the open-circuit source voltage, the extrapolated fundamental a1 A
    meets the third-order product 3/4 |a3| A^3 at A^2 = 4/3 |a1/a3|, which
    is an available power of A^2 / (8 R).
    """
    intercept_amplitude_squared = 8 * RESISTANCE * 1e-3 * 10 ** (intercept_dbm / 10)
    return -4 / 3 * linear / intercept_amplitude_squared


def two_tone_intercept(tone_dbm, linear, cubic):
    """What P_in + (P_fund - P_im3) / 2 gives for y = a1 x + a3 x^3, in closed form.

    Each tone of amplitude A comes out at a1 A + 9/4 a3 A^3 and each
    third-order product at 3/4 |a3| A^3.
    """
    amplitude = tone_amplitude(tone_dbm)
    fundamental = abs(linear * amplitude + 9 / 4 * cubic * amplitude**3)
    intermod = 3 / 4 * abs(cubic) * amplitude**3
    return tone_dbm + 10 * np.log10(fundamental / intermod)


def two_tone_record(
    duration=220e-9, tone_dbm=-30.0, intercept_dbm=0.0, linear=5.0, drift=0.0, step=(2e-12, 4e-12), seed=1
):
    """Time, source and output of a memoryless cubic driven by two tones, on an uneven time grid.

    The output also holds a second-order term and a start-up transient that
    has died out by the default settling time. drift is the gain's relative
    change per 100 ns.
    """
    generator = np.random.default_rng(seed)
    steps = generator.uniform(*step, size=int(duration / step[0]) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < duration]
    time = np.append(time, duration)

    amplitude = tone_amplitude(tone_dbm)
    source = amplitude * (np.sin(2 * np.pi * LOWER * time) + np.sin(2 * np.pi * UPPER * time))
    cubic = 0.0 if intercept_dbm is None else cubic_for(intercept_dbm, linear)
    output = linear * source + 0.8 * source**2 + cubic * source**3
    output *= 1 + drift * time / 100e-9
    output += 0.05 * np.exp(-time / 1e-9) * np.sin(2 * np.pi * 3.1e9 * time)
    return time, source, output


def write_record(folder, *record):
    time, source, output = record
    vectors = {"time": time, "v(source)": source, "v(port2)": output}
    return write_raw(folder / "iip3.raw", [("Transient Analysis", vectors)])


@pytest.mark.parametrize("intercept_dbm", [-10.0, 0.0, 5.0])
def test_cubic_of_known_intercept(intercept_dbm):
    # compression of the tones moves the two-tone figure 0.13 dB below the
    # extrapolated intercept at -10 dBm, and 0.01 dB at 0 dBm
    figures = iip3.analyse(*two_tone_record(intercept_dbm=intercept_dbm))
    expected = two_tone_intercept(-30.0, 5.0, cubic_for(intercept_dbm, 5.0))
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(intercept_dbm, abs=0.15)
    assert figures["iip3_lower_dbm"] == pytest.approx(figures["iip3_upper_dbm"], abs=1e-3)


def test_output_powers_into_fifty_ohm():
    linear = 5.0
    figures = iip3.analyse(*two_tone_record(linear=linear, intercept_dbm=0.0))
    fundamental = -30 + 20 * np.log10(linear * 2)
    intermod = 3 * -30 + 20 * np.log10(linear * 2) - 2 * 0.0
    assert figures["fundamental_lower_dbm"] == pytest.approx(fundamental, abs=0.05)
    assert figures["fundamental_upper_dbm"] == pytest.approx(fundamental, abs=0.05)
    assert figures["intermod_lower_dbm"] == pytest.approx(intermod, abs=0.05)
    assert figures["intermod_upper_dbm"] == pytest.approx(intermod, abs=0.05)


def test_tones_in_either_order():
    record = two_tone_record(intercept_dbm=-5.0)
    ascending = iip3.analyse(*record, tones=(LOWER, UPPER))
    descending = iip3.analyse(*record, tones=(UPPER, LOWER))
    assert descending == pytest.approx(ascending, abs=1e-9)


def test_slow_gain_drift_stays_out_of_the_products():
    # a rectangular window over one beat reads this drift up to 0.14 dB off
    figures = iip3.analyse(*two_tone_record(intercept_dbm=-5.0, drift=5e-4))
    assert figures["iip3_dbm"] == pytest.approx(two_tone_intercept(-30.0, 5.0, cubic_for(-5.0, 5.0)), abs=0.1)


@pytest.mark.parametrize("duration", [220e-9, 275e-9, 330e-9])
def test_window_is_whole_beat_periods_ending_with_the_record(duration):
    figures = iip3.analyse(*two_tone_record(duration=duration, intercept_dbm=-5.0))
    assert figures["iip3_dbm"] == pytest.approx(-5.0, abs=0.1)


def test_command_line(tmp_path):
    write_record(tmp_path, *two_tone_record(tone_dbm=-36.0, intercept_dbm=-8.0))
    result = run_module("simmer.iip3", tmp_path, "--tone-dbm", -36)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("iip3_dbm = ")
    assert parse_figures(result.stdout)["iip3_dbm"] == pytest.approx(-8.0, abs=0.1)


def test_stated_power_unlike_the_source_fails(tmp_path):
    write_record(tmp_path, *two_tone_record(tone_dbm=-30.0))
    assert_no_figure(run_module("simmer.iip3", tmp_path, "--tone-dbm", -27), "not the -27 dBm stated")


def test_record_too_short_fails(tmp_path):
    record = two_tone_record(duration=215e-9)
    with pytest.raises(MeasurementError, match="fewer than 2"):
        iip3.analyse(*record)
    write_record(tmp_path, *record)
    assert_no_figure(run_module("simmer.iip3", tmp_path), "fewer than 2")


def test_truncated_raw_file_fails(tmp_path):
    path = write_record(tmp_path, *two_tone_record())
    path.write_bytes(path.read_bytes()[:-100])
    assert_no_figure(run_module("simmer.iip3", tmp_path), "iip3.raw")


def test_missing_raw_file_fails(tmp_path):
    assert_no_figure(run_module("simmer.iip3", tmp_path), "iip3.raw")


def test_linear_output_fails():
    with pytest.raises(MeasurementError, match="numerical floor"):
        iip3.analyse(*two_tone_record(intercept_dbm=None))


def test_coarse_record_fails():
    with pytest.raises(MeasurementError, match="coarser"):
        iip3.analyse(*two_tone_record(step=(20e-12, 30e-12)))


def test_tones_off_the_spacing_grid_fail():
    with pytest.raises(MeasurementError, match="no whole multiple"):
        iip3.analyse(*two_tone_record(), tones=(2.4405e9, 2.45e9))


CUBIC_DECK = """two tones into a cubic
.param amplitude={amplitude} linear=5 cubic={cubic}
vlower source middle sin(0 {{amplitude}} 2.44g)
vupper middle 0 sin(0 {{amplitude}} 2.45g)
rsource source port1 50
rinput port1 0 50
boutput port2 0 v = linear*v(source) + cubic*v(source)*v(source)*v(source)
rload port2 0 50
.control
save v(source) v(port2)
tran 4p 220n 0 4p
write iip3.raw v(source) v(port2)
.endc
.end
"""


@pytest.mark.ngspice
def test_cubic_deck_in_ngspice(ngspice, tmp_path):
    deck = tmp_path / "cubic.cir"
    deck.write_text(CUBIC_DECK.format(amplitude=tone_amplitude(-30.0), cubic=cubic_for(-4.0, 5.0)))
    ngspice(deck, tmp_path)
    result = run_module("simmer.iip3", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["iip3_dbm"] == pytest.approx(-4.0, abs=0.1)
