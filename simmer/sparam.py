import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from simmer import MeasurementError, raw, report

BAND = (2.400e9, 2.4835e9)
STABILITY_SPAN = (0.1e9, 10e9)
REFERENCE_IMPEDANCE = 50.0
PORT_VECTORS = ("v(port1)", "v(port2)")
TOUCHSTONE_NAME = "simmer_wake.s2p"

# sweep edge tolerance
EDGE_TOLERANCE = 1e-6


def scattering(port1_run, port2_run, source_amplitude=1.0):
    """S-matrices (points, 2, 2) from (v(port1), v(port2)) of the runs with each port driven in turn."""
    if not source_amplitude > 0:
        raise MeasurementError(f"source amplitude {source_amplitude} is not positive")
    runs = [[np.asarray(vector, dtype=complex) for vector in run] for run in (port1_run, port2_run)]
    points = len(runs[0][0])
    if any(len(vector) != points for run in runs for vector in run):
        raise MeasurementError("the port voltages differ in length")

    s = np.empty((points, 2, 2), dtype=complex)
    for driven, run in enumerate(runs):
        for port, voltage in enumerate(run):
            s[:, port, driven] = 2 * voltage / source_amplitude
        s[:, driven, driven] -= 1
    return s


def rollett(s):
    """Rollett k and |delta| at every point."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasurementError("S12 S21 is zero, so Rollett k is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def span_values(frequency, values, low, high):
    """Values at every point strictly inside [low, high] and interpolated at both edges."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies do not rise strictly")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover {low:.6g} to {high:.6g} Hz"
        )
    low = max(low, frequency[0])
    high = min(high, frequency[-1])
    inside = values[(frequency > low) & (frequency < high)]
    edges = np.interp([low, high], frequency, values)
    return np.concatenate([edges, inside])


def decibels(values):
    # a floor keeps an exact zero from turning the edge interpolation into NaN
    return 20 * np.log10(np.maximum(np.abs(values), 1e-300))


def summarize(frequency, s):
    k, delta = rollett(s)
    figures = {
        "s21_min_db": span_values(frequency, decibels(s[:, 1, 0]), *BAND).min(),
        "s11_max_db": span_values(frequency, decibels(s[:, 0, 0]), *BAND).max(),
        "k_min": span_values(frequency, k, *STABILITY_SPAN).min(),
        "delta_max": span_values(frequency, delta, *STABILITY_SPAN).max(),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    return {name: float(value) for name, value in figures.items()}


def write_touchstone(path, frequency, s, reference=REFERENCE_IMPEDANCE):
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
        s=s,
        z0=reference,
        comments=" simmer_wake S-parameters from two ngspice .ac runs",
    )
    # scikit-rf writes a two-port in the order S11, S21, S12, S22
    digits = "{:.12e}"
    network.write_touchstone(
        str(path),
        skrf_comment=False,
        form="ri",
        format_spec_freq=digits,
        format_spec_A=digits,
        format_spec_B=digits,
    )


def measure(folder, source_amplitude=1.0, port_vectors=PORT_VECTORS):
    """Figures of FOLDER/port1.raw and FOLDER/port2.raw; writes FOLDER/simmer_wake.s2p."""
    folder = Path(folder)
    names = ["frequency", *port_vectors]
    runs = [raw.load(folder / f"port{port}.raw", names) for port in (1, 2)]

    frequency = runs[0]["frequency"]
    if not np.array_equal(frequency, runs[1]["frequency"]):
        raise MeasurementError("port1.raw and port2.raw have different frequencies")

    s = scattering(
        [runs[0][name] for name in port_vectors],
        [runs[1][name] for name in port_vectors],
        source_amplitude,
    )
    figures = summarize(frequency, s)
    write_touchstone(folder / TOUCHSTONE_NAME, frequency, s)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m simmer.sparam",
        description="S-parameters, Rollett k and |delta| from two ngspice .ac runs.",
    )
    parser.add_argument("folder", help="folder holding port1.raw and port2.raw")
    parser.add_argument(
        "--source-amplitude", type=float, default=1.0, help="ac amplitude of the port source (default 1)"
    )
    arguments = parser.parse_args(argv)

    return report("simmer.sparam", lambda: measure(arguments.folder, arguments.source_amplitude))


if __name__ == "__main__":
    sys.exit(main())
