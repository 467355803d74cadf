import numpy as np
import pytest

from simmer import MeasurementError, noise
from support import CASES, assert_no_figure, parse_figures, run_module, write_raw

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


def pi_pad(loss_db):
    """Shunt and series resistors of a matched pi pad."""
    k = 10 ** (loss_db / 20)
    return Z0 * (k + 1) / (k - 1), Z0 * (k * k - 1) / (2 * k)


def pad_input_noise(loss_db, load_is_noisy=False):
    """Input-referred noise density of a pi pad between 50 ohm ports, every resistor at 290 K.

    Nodal analysis with a thermal noise current 4kT/R across each resistor.
    Node 0 is the pad input behind the source resistor and node 1 the output.
    """
    shunt, series = pi_pad(loss_db)
    source, load = 1 / Z0, 1 / Z0
    admittance = np.array(
        [
            [source + 1 / shunt + 1 / series, -1 / series],
            [-1 / series, 1 / series + 1 / shunt + load],
        ]
    )
    impedance = np.linalg.inv(admittance)
    to_output = impedance[1]

    generators = [
        (source, to_output[0]),
        (1 / shunt, to_output[0]),
        (1 / series, to_output[0] - to_output[1]),
        (1 / shunt, to_output[1]),
    ]
    if load_is_noisy:
        generators.append((load, to_output[1]))
    output = sum(
        4 * BOLTZMANN * T0 * conductance * abs(transfer) ** 2 for conductance, transfer in generators
    )
    gain = to_output[0] * source
    return np.sqrt(output) / abs(gain)


def write_noise(folder, frequency, inoise):
    vectors = {
        "frequency": np.asarray(frequency, dtype=float),
        "onoise_spectrum": np.asarray(inoise) * 0.25,
        "inoise_spectrum": np.asarray(inoise, dtype=float),
    }
    return write_raw(folder / "noise.raw", [("Noise Spectral Density Curves", vectors)])


@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_pad_of_known_loss(loss_db):
    inoise = pad_input_noise(loss_db)
    assert noise.noise_figure_db([2.44e9], [inoise]) == pytest.approx(loss_db, abs=1e-9)


def test_noisy_load_would_double_the_pad_factor():
    # guards the pad model itself: the load's noise must stay out of the figure
    factor = 10 ** (noise.noise_figure_db([2.44e9], [pad_input_noise(6.0, load_is_noisy=True)]) / 10)
    assert factor == pytest.approx(2 * 10 ** 0.6, rel=1e-9)


def test_command_line_picks_the_closest_point(tmp_path):
    pad = pad_input_noise(6.0)
    frequency = [2.43e9, 2.4395e9, 2.4402e9, 2.45e9]
    inoise = [pad * 2, pad * 1.5, pad, pad * 3]
    write_noise(tmp_path, frequency, inoise)
    result = run_module("simmer.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("nf_db = ")
    assert parse_figures(result.stdout) == {"nf_db": pytest.approx(6.0, abs=1e-5)}


def test_closest_point_above_and_below():
    pad = pad_input_noise(6.0)
    below = noise.noise_figure_db([2.4398e9, 2.4403e9], [pad, pad * 2])
    above = noise.noise_figure_db([2.4397e9, 2.4401e9], [pad * 2, pad])
    assert below == pytest.approx(6.0, abs=1e-9)
    assert above == pytest.approx(6.0, abs=1e-9)


def test_no_point_within_one_megahertz_fails(tmp_path):
    pad = pad_input_noise(6.0)
    with pytest.raises(MeasurementError, match="no noise point"):
        noise.noise_figure_db([2.4385e9, 2.4415e9], [pad, pad])
    write_noise(tmp_path, [2.4385e9, 2.4415e9], [pad, pad])
    assert_no_figure(run_module("simmer.noise", tmp_path), "no noise point")


def test_noiseless_source_fails():
    inoise = np.sqrt(4 * BOLTZMANN * T0 * Z0) * 0.9
    with pytest.raises(MeasurementError, match="below 1"):
        noise.noise_figure_db([2.44e9], [inoise])


def test_missing_noise_vector_fails(tmp_path):
    vectors = {"frequency": np.array([2.44e9]), "onoise_spectrum": np.array([1e-9])}
    write_raw(tmp_path / "noise.raw", [("Noise Spectral Density Curves", vectors)])
    assert_no_figure(run_module("simmer.noise", tmp_path), "inoise_spectrum")


def test_truncated_noise_file_fails(tmp_path):
    path = write_noise(tmp_path, [2.43e9, 2.44e9, 2.45e9], [1e-9, 1e-9, 1e-9])
    path.write_bytes(path.read_bytes()[:-4])
    assert_no_figure(run_module("simmer.noise", tmp_path), "noise.raw")


def test_missing_noise_file_fails(tmp_path):
    assert_no_figure(run_module("simmer.noise", tmp_path), "noise.raw")


@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["pad_noise.cir", "pad_noise_hot.cir"])
def test_pad_deck_in_ngspice(ngspice, tmp_path, case):
    # pad_noise_hot.cir holds its resistors at 290 K in an 85 C circuit, as the noise bench does
    ngspice(CASES / case, tmp_path, tmp_path / "noise.raw")
    result = run_module("simmer.noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["nf_db"] == pytest.approx(6.0, abs=0.05)
