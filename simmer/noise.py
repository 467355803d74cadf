import argparse
import sys
from pathlib import Path

import numpy as np

from simmer import MeasurementError, raw, report

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
FREQUENCY = 2.44e9
FREQUENCY_TOLERANCE = 1e6


def noise_figure_db(
    frequency,
    inoise,
    at=FREQUENCY,
    tolerance=FREQUENCY_TOLERANCE,
    resistance=SOURCE_RESISTANCE,
):
    """Noise figure from the .noise input density, V/sqrt(Hz), with a noisy source resistor at 290 K."""
    frequency = np.asarray(frequency, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if frequency.shape != inoise.shape or frequency.size == 0:
        raise MeasurementError("frequency and inoise_spectrum differ in length or are empty")

    index = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[index] - at) > tolerance:
        raise MeasurementError(
            f"no noise point within {tolerance:.6g} Hz of {at:.6g} Hz (closest {frequency[index]:.6g} Hz)"
        )

    factor = inoise[index] ** 2 / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * resistance)
    if not factor >= 1:
        # below the source's own noise, so the source is noiseless or not at 290 K
        raise MeasurementError(f"noise factor {factor:.6g} is below 1")
    return float(10 * np.log10(factor))


def measure(folder):
    vectors = raw.load(Path(folder) / "noise.raw", ["frequency", "inoise_spectrum"])
    return {"nf_db": noise_figure_db(vectors["frequency"], vectors["inoise_spectrum"])}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m simmer.noise",
        description="Noise figure at 2.44 GHz from ngspice .noise.",
    )
    parser.add_argument("folder", help="folder holding noise.raw")
    arguments = parser.parse_args(argv)

    return report("simmer.noise", lambda: measure(arguments.folder))


if __name__ == "__main__":
    sys.exit(main())
