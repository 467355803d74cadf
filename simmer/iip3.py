import argparse
import sys
from pathlib import Path

import numpy as np

from simmer import MeasurementError, raw, report

TONES = (2.44e9, 2.45e9)
TONE_DBM = -30.0
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
SETTLE = 20e-9
RAW_NAME = "iip3.raw"
SOURCE_VECTOR = "v(source)"
OUTPUT_VECTOR = "v(port2)"

# resampling step, 1 THz
RESAMPLE_STEP = 1e-12
# the bias drifts for hundreds of nanoseconds after the tones start and leaks each tone
# into the bins beside it, so a Hann taper over two or more beats keeps most of that out
# of the third-order bins, two bins from the tones
LEAST_PERIODS = 2
# record density for cubic interpolation
POINTS_PER_PERIOD = 20
# numerical floor bins
FLOOR_ORDER = 11
FLOOR_SPAN = 250e6
# third-order margin over the floor
FLOOR_MARGIN_DB = 30.0
# source power tolerance
SOURCE_TOLERANCE_DB = 0.05
# tone bin tolerance
BIN_TOLERANCE = 1e-6


def dbm(amplitude, resistance):
    """Power in dBm of a sine of this peak amplitude across the resistance."""
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3))


def available_dbm(amplitude, resistance=SOURCE_RESISTANCE):
    """Available power in dBm behind the resistance, from the open-circuit peak amplitude."""
    return dbm(amplitude / 2, resistance)


def beat_window(time, spacing, settle=SETTLE):
    """Start and stop of the most whole beat periods that end with the record and start after settle."""
    period = 1 / spacing
    stop = time[-1]
    start = max(settle, time[0])
    periods = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if periods < LEAST_PERIODS:
        raise MeasurementError(
            f"the record runs {time[0] * 1e9:.6g} to {stop * 1e9:.6g} ns, which holds {periods} whole beat periods "
            f"of {period * 1e9:.6g} ns after {settle * 1e9:.6g} ns of settling, fewer than {LEAST_PERIODS}"
        )
    return stop - periods * period, stop


def resample(time, values, grid):
    """Cubic Lagrange interpolation at the grid times through the four nearest points."""
    index = np.searchsorted(time, grid, side="right") - 1
    index = np.clip(index, 1, len(time) - 3)
    neighbours = index[:, None] + np.arange(-1, 3)
    knots = time[neighbours]
    offsets = grid[:, None] - knots
    result = np.zeros(len(grid))
    for j in range(4):
        weight = np.ones(len(grid))
        for m in range(4):
            if m != j:
                weight *= offsets[:, m] / (knots[:, j] - knots[:, m])
        result += weight * values[neighbours[:, j]]
    return result


def amplitudes(time, values, start, stop):
    """Peak amplitude of each tone on a bin of a Hann-tapered DFT over [start, stop), and the bin width."""
    samples = int(np.ceil((stop - start) / RESAMPLE_STEP))
    grid = start + (stop - start) * np.arange(samples) / samples
    taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)
    spectrum = np.abs(np.fft.rfft(resample(time, values, grid) * taper)) * 2 / np.sum(taper)
    return spectrum, 1 / (stop - start)


def analyse(time, source, output, tones=TONES, tone_dbm=TONE_DBM, settle=SETTLE):
    """IIP3 and output powers from the open-circuit source voltage and the voltage across the load."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if not (time.shape == source.shape == output.shape) or time.ndim != 1:
        raise MeasurementError("time, source and output differ in length")
    if len(time) < 4:
        raise MeasurementError(f"the record holds {len(time)} points, fewer than four")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise strictly")

    # tones on spacing bins
    lower, upper = sorted(float(tone) for tone in tones)
    spacing = upper - lower
    if not spacing > 0:
        raise MeasurementError(f"the tones {lower:.6g} and {upper:.6g} Hz are not two")
    if abs(lower / spacing - round(lower / spacing)) > BIN_TOLERANCE:
        raise MeasurementError(f"the tone {lower:.6g} Hz is no whole multiple of the spacing {spacing:.6g} Hz")

    # window and record density
    start, stop = beat_window(time, spacing, settle)
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    largest_step = float(np.max(np.diff(time[first:])))
    if largest_step > 1 / (POINTS_PER_PERIOD * upper):
        raise MeasurementError(
            f"the record's largest step in the window is {largest_step * 1e12:.6g} ps, coarser than "
            f"1/{POINTS_PER_PERIOD} of the upper tone's period"
        )

    source_spectrum, width = amplitudes(time, source, start, stop)
    output_spectrum, _ = amplitudes(time, output, start, stop)

    def at(spectrum, frequency):
        return spectrum[int(round(frequency / width))]

    # source power check
    for tone in (lower, upper):
        given = available_dbm(at(source_spectrum, tone))
        if not abs(given - tone_dbm) <= SOURCE_TOLERANCE_DB:
            raise MeasurementError(
                f"the source offers {given:.4g} dBm at {tone / 1e9:.6g} GHz, not the {tone_dbm:.4g} dBm stated"
            )

    # numerical floor away from products
    bins = np.arange(len(output_spectrum))
    near = (bins * width >= lower - FLOOR_SPAN) & (bins * width <= upper + FLOOR_SPAN)
    clear = np.ones(len(bins), dtype=bool)
    for offset in range(-FLOOR_ORDER // 2, FLOOR_ORDER // 2 + 2):
        if abs(1 - offset) + abs(offset) < FLOOR_ORDER:
            product = int(round((lower + offset * spacing) / width))
            clear[max(product - 1, 0) : product + 2] = False
    floor = float(np.sqrt(np.mean(output_spectrum[near & clear] ** 2)))

    # both third-order sides
    figures = {}
    sides = {"lower": (lower, 2 * lower - upper), "upper": (upper, 2 * upper - lower)}
    intercepts = []
    for side, (fundamental, intermod) in sides.items():
        fundamental_amplitude = at(output_spectrum, fundamental)
        intermod_amplitude = at(output_spectrum, intermod)
        if not intermod_amplitude > floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise MeasurementError(
                f"the third-order product at {intermod / 1e9:.6g} GHz is {dbm(intermod_amplitude, LOAD_RESISTANCE):.4g} "
                f"dBm, not {FLOOR_MARGIN_DB:g} dB above the numerical floor of {dbm(floor, LOAD_RESISTANCE):.4g} dBm"
            )
        fundamental_power = dbm(fundamental_amplitude, LOAD_RESISTANCE)
        intermod_power = dbm(intermod_amplitude, LOAD_RESISTANCE)
        intercepts.append(tone_dbm + (fundamental_power - intermod_power) / 2)
        figures[f"fundamental_{side}_dbm"] = fundamental_power
        figures[f"intermod_{side}_dbm"] = intermod_power
        figures[f"iip3_{side}_dbm"] = intercepts[-1]
    figures["floor_dbm"] = dbm(floor, LOAD_RESISTANCE)
    return {"iip3_dbm": min(intercepts)} | figures


def measure(folder, tone_dbm=TONE_DBM):
    vectors = raw.load(Path(folder) / RAW_NAME, ["time", SOURCE_VECTOR, OUTPUT_VECTOR])
    return analyse(vectors["time"], vectors[SOURCE_VECTOR], vectors[OUTPUT_VECTOR], TONES, tone_dbm)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m simmer.iip3",
        description="Input third-order intercept from a two-tone ngspice transient.",
    )
    parser.add_argument("folder", help=f"folder holding {RAW_NAME}")
    parser.add_argument(
        "--tone-dbm", type=float, default=TONE_DBM, help=f"available power of each tone, dBm (default {TONE_DBM:g})"
    )
    arguments = parser.parse_args(argv)

    return report("simmer.iip3", lambda: measure(arguments.folder, arguments.tone_dbm))


if __name__ == "__main__":
    sys.exit(main())
