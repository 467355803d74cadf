import numpy as np
import pytest
import skrf

from simmer import MeasurementError, sparam
from support import CASES, assert_no_figure, parse_figures, run_module, write_raw

Z0 = 50.0


def port_voltages(y, source_amplitude=1.0):
    """Port node voltages of the two driven runs, solved from the two-port's Y matrices."""
    loaded = y + np.eye(2) / Z0
    runs = []
    for driven in range(2):
        current = np.zeros(2, dtype=complex)
        current[driven] = source_amplitude / Z0
        voltages = np.linalg.solve(loaded, np.broadcast_to(current, (len(y), 2))[..., None])[..., 0]
        runs.append((voltages[:, 0], voltages[:, 1]))
    return runs


def transistor_y(frequency):
    """Small-signal Y matrices of a common-source device with feedback capacitance."""
    w = 2 * np.pi * frequency
    gm, gds, gin = 50e-3, 5e-3, 2e-3
    cgs, cgd, cds = 0.3e-12, 20e-15, 50e-15
    y = np.empty((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = gin + 1j * w * (cgs + cgd)
    y[:, 0, 1] = -1j * w * cgd
    y[:, 1, 0] = gm - 1j * w * cgd
    y[:, 1, 1] = gds + 1j * w * (cds + cgd)
    return y


def rollett_from_immittance(y):
    """Rollett's own form of k on Y (or Z) parameters, independent of S."""
    product = y[:, 0, 1] * y[:, 1, 0]
    return (2 * y[:, 0, 0].real * y[:, 1, 1].real - product.real) / np.abs(product)


def reference_network(y):
    frequency = skrf.Frequency.from_f(SWEEP, unit="Hz")
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(y, z0=Z0), z0=Z0)


def swapped(matrices):
    return matrices[:, ::-1, ::-1]


def write_port_runs(folder, frequency, y, source_amplitude=1.0, names=("v(port1)", "v(port2)")):
    for port, (first, second) in enumerate(port_voltages(y, source_amplitude), start=1):
        vectors = {"frequency": frequency.astype(complex), names[0]: first, names[1]: second}
        write_raw(folder / f"port{port}.raw", [("AC Analysis", vectors)])
    return folder


SWEEP = np.geomspace(0.05e9, 12e9, 241)


# a hand-built network

TEE_Z = np.array([[60.0, 50.0], [50.0, 90.0]])
TEE_DETERMINANT = (60 + 50) * (90 + 50) - 50 * 50
TEE_K = (2 * 60 * 90 - 50 * 50) / (50 * 50)
TEE_DELTA = abs(((60 - 50) * (90 - 50) - 50 * 50) / TEE_DETERMINANT)
TEE_S11 = ((60 - 50) * (90 + 50) - 50 * 50) / TEE_DETERMINANT
TEE_S22 = ((60 + 50) * (90 - 50) - 50 * 50) / TEE_DETERMINANT
TEE_S21 = 2 * 50 * 50 / TEE_DETERMINANT


def test_tee_values_by_hand():
    assert TEE_K == pytest.approx(3.32, abs=1e-12)
    assert TEE_S11 == pytest.approx(-1100 / 12900, abs=1e-12)
    assert TEE_S22 == pytest.approx(1900 / 12900, abs=1e-12)
    assert TEE_DELTA == pytest.approx(2100 / 12900, abs=1e-12)


@pytest.mark.ngspice
@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_tee_network_from_ngspice(ngspice, tmp_path, order):
    ngspice(CASES / f"tee_{order}.cir", tmp_path)
    result = run_module("simmer.sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "s21_min_db",
        "s11_max_db",
        "k_min",
        "delta_max",
    ]
    figures = parse_figures(result.stdout)

    # k and |delta| do not depend on the port order, S11 and S22 swap
    s11, s22 = (TEE_S11, TEE_S22) if order == "forward" else (TEE_S22, TEE_S11)
    assert figures["k_min"] == pytest.approx(TEE_K, rel=1e-5)
    assert figures["delta_max"] == pytest.approx(TEE_DELTA, rel=1e-5)
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(TEE_S21), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(abs(s11)), abs=1e-4)

    network = skrf.Network(str(tmp_path / "simmer_wake.s2p"))
    assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(10e9)
    np.testing.assert_allclose(network.s[:, 0, 0], s11, atol=1e-10)
    np.testing.assert_allclose(network.s[:, 1, 1], s22, atol=1e-10)
    np.testing.assert_allclose(network.s[:, 1, 0], TEE_S21, atol=1e-10)
    np.testing.assert_allclose(network.s[:, 0, 1], TEE_S21, atol=1e-10)


# an active network against scikit-rf

@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_transistor_against_scikit_rf(order):
    y = transistor_y(SWEEP)
    if order == "reverse":
        y = swapped(y)
    first, second = port_voltages(y)
    s = sparam.scattering(first, second)

    network = reference_network(y)
    np.testing.assert_allclose(s, network.s, rtol=0, atol=1e-12)

    k, delta = sparam.rollett(s)
    np.testing.assert_allclose(k, network.stability, rtol=1e-9)
    np.testing.assert_allclose(k, rollett_from_immittance(y), rtol=1e-9)
    expected_delta = np.abs(network.s[:, 0, 0] * network.s[:, 1, 1] - network.s[:, 0, 1] * network.s[:, 1, 0])
    np.testing.assert_allclose(delta, expected_delta, rtol=1e-9)
    assert k.min() < 1 < k.max()


def test_port_order_swaps_s11_and_s22_and_keeps_k():
    y = transistor_y(SWEEP)
    forward = sparam.scattering(*port_voltages(y))
    reverse = sparam.scattering(*port_voltages(swapped(y)))
    np.testing.assert_allclose(reverse, swapped(forward), atol=1e-12)
    np.testing.assert_allclose(sparam.rollett(reverse)[0], sparam.rollett(forward)[0], rtol=1e-9)
    assert not np.allclose(forward[:, 0, 0], forward[:, 1, 1])


def test_touchstone_read_by_scikit_rf(tmp_path):
    y = transistor_y(SWEEP)
    s = sparam.scattering(*port_voltages(y))
    path = tmp_path / "written.s2p"
    sparam.write_touchstone(path, SWEEP, s)

    network = skrf.Network(str(path))
    np.testing.assert_allclose(network.f, SWEEP, rtol=1e-12)
    np.testing.assert_allclose(network.s, s, rtol=0, atol=1e-11)
    np.testing.assert_allclose(network.z0, Z0)


def test_touchstone_columns_by_hand(tmp_path):
    # a non-reciprocal network, so that S21 and S12 cannot be mistaken for each other
    y = transistor_y(SWEEP)
    s = sparam.scattering(*port_voltages(y))
    path = tmp_path / "written.s2p"
    sparam.write_touchstone(path, SWEEP, s)

    lines = path.read_text().splitlines()
    options = [line for line in lines if line.startswith("#")]
    assert len(options) == 1
    words = options[0].split()
    assert words[:5] == ["#", "Hz", "S", "RI", "R"] and float(words[5]) == Z0
    table = np.array([line.split() for line in lines if not line.startswith(("!", "#"))], dtype=float)
    assert table.shape == (len(SWEEP), 9)
    np.testing.assert_allclose(table[:, 0], SWEEP, rtol=1e-12)
    for column, (row, driven) in enumerate([(0, 0), (1, 0), (0, 1), (1, 1)]):
        np.testing.assert_allclose(table[:, 1 + 2 * column], s[:, row, driven].real, rtol=0, atol=1e-11)
        np.testing.assert_allclose(table[:, 2 + 2 * column], s[:, row, driven].imag, rtol=0, atol=1e-11)


def test_command_line_against_scikit_rf(tmp_path):
    y = transistor_y(SWEEP)
    write_port_runs(tmp_path, SWEEP, y)
    result = run_module("simmer.sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)

    network = reference_network(y)
    band = np.linspace(2.4e9, 2.4835e9, 2001)
    span = np.linspace(0.1e9, 10e9, 20001)
    delta = np.abs(network.s[:, 0, 0] * network.s[:, 1, 1] - network.s[:, 0, 1] * network.s[:, 1, 0])
    expected = {
        "s21_min_db": np.interp(band, SWEEP, network.s_db[:, 1, 0]).min(),
        "s11_max_db": np.interp(band, SWEEP, network.s_db[:, 0, 0]).max(),
        "k_min": np.interp(span, SWEEP, network.stability).min(),
        "delta_max": np.interp(span, SWEEP, delta).max(),
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name

    written = skrf.Network(str(tmp_path / "simmer_wake.s2p"))
    np.testing.assert_allclose(written.s, network.s, atol=1e-11)


def test_source_amplitude(tmp_path):
    y = transistor_y(SWEEP)
    expected = sparam.summarize(SWEEP, sparam.scattering(*port_voltages(y)))
    write_port_runs(tmp_path, SWEEP, y, source_amplitude=2.0)

    result = run_module("simmer.sparam", tmp_path, "--source-amplitude", "2")
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-5)

    # read as unit amplitude, S21 comes out 6 dB high
    unit = sparam.measure(tmp_path)
    assert unit["s21_min_db"] == pytest.approx(expected["s21_min_db"] + 20 * np.log10(2), abs=1e-6)


# worst values in both orders

BAND_GRID = np.array([2.39e9, 2.41e9, 2.43e9, 2.45e9, 2.47e9, 2.49e9])
FULL_GRID = np.concatenate([[0.1e9], BAND_GRID, [10e9]])


def band_figures(s21_db, s11_db):
    """Figures of a sweep whose in-band values are given and whose far ends are harmless."""
    s21_db = np.concatenate([[30.0], np.broadcast_to(s21_db, BAND_GRID.shape), [30.0]])
    s11_db = np.concatenate([[-40.0], np.broadcast_to(s11_db, BAND_GRID.shape), [-40.0]])
    s = np.zeros((len(FULL_GRID), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (s21_db / 20)
    s[:, 0, 0] = 10 ** (s11_db / 20)
    s[:, 0, 1] = 0.001
    s[:, 1, 1] = 0.1
    return sparam.summarize(FULL_GRID, s)


def linear_db(at, value, slope):
    return value + slope * (BAND_GRID - at) / 1e9


def test_least_s21_at_the_lower_edge():
    assert band_figures(linear_db(2.4e9, 12.0, 40.0), -20.0)["s21_min_db"] == pytest.approx(12.0, abs=1e-9)


def test_least_s21_at_the_upper_edge():
    figures = band_figures(linear_db(2.4835e9, 12.0, -40.0), -20.0)
    assert figures["s21_min_db"] == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("dip, other", [(2, 3), (3, 2)])
def test_least_s21_inside_the_band(dip, other):
    s21_db = np.full(len(BAND_GRID), 15.0)
    s21_db[dip] = 11.0
    s21_db[other] = 13.0
    assert band_figures(s21_db, -20.0)["s21_min_db"] == pytest.approx(11.0, abs=1e-9)


def test_greatest_s11_at_the_lower_edge():
    assert band_figures(15.0, linear_db(2.4e9, -10.0, -40.0))["s11_max_db"] == pytest.approx(-10.0, abs=1e-9)


def test_greatest_s11_at_the_upper_edge():
    figures = band_figures(15.0, linear_db(2.4835e9, -10.0, 40.0))
    assert figures["s11_max_db"] == pytest.approx(-10.0, abs=1e-9)


STABILITY_GRID = np.array([0.05e9, 0.1e9, 1e9, 3e9, 6e9, 10e9, 12e9])


def loop_matrices(loop):
    """S11 = S22 = 0, S21 S12 = loop, so that k = (1 + loop^2) / (2 loop) and |delta| = loop."""
    s = np.zeros((len(loop), 2, 2), dtype=complex)
    s[:, 1, 0] = 4.0
    s[:, 0, 1] = np.asarray(loop) / 4.0
    return s


@pytest.mark.parametrize(
    "loop",
    [
        [0.9, 0.2, 0.25, 0.3, 0.35, 0.5, 0.9],
        [0.9, 0.5, 0.35, 0.3, 0.25, 0.2, 0.9],
        [0.9, 0.2, 0.3, 0.5, 0.25, 0.2, 0.9],
    ],
)
def test_least_k_and_greatest_delta(loop):
    figures = sparam.summarize(STABILITY_GRID, loop_matrices(loop))
    assert figures["k_min"] == pytest.approx((1 + 0.5**2) / (2 * 0.5), abs=1e-12)
    assert figures["delta_max"] == pytest.approx(0.5, abs=1e-12)


def test_band_edges_are_interpolated():
    values = np.array([0.0, 10.0, 20.0, 30.0])
    frequency = np.array([1e9, 2e9, 3e9, 4e9])
    picked = sparam.span_values(frequency, values, 1.5e9, 3.25e9)
    np.testing.assert_allclose(np.sort(picked), [5.0, 10.0, 20.0, 22.5])


# inputs that give no figure

def test_sweep_short_of_the_band_fails():
    with pytest.raises(MeasurementError, match="does not cover"):
        sparam.span_values(np.array([1e9, 2.45e9]), np.array([1.0, 2.0]), 2.4e9, 2.4835e9)


def test_missing_run_fails(tmp_path):
    write_port_runs(tmp_path, SWEEP, transistor_y(SWEEP))
    (tmp_path / "port2.raw").unlink()
    assert_no_figure(run_module("simmer.sparam", tmp_path), "port2.raw")
    assert not (tmp_path / "simmer_wake.s2p").exists()


def test_missing_vector_fails(tmp_path):
    write_port_runs(tmp_path, SWEEP, transistor_y(SWEEP), names=("v(port1)", "v(out)"))
    assert_no_figure(run_module("simmer.sparam", tmp_path), "v(port2)")


def test_truncated_run_fails(tmp_path):
    write_port_runs(tmp_path, SWEEP, transistor_y(SWEEP))
    path = tmp_path / "port1.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert_no_figure(run_module("simmer.sparam", tmp_path), "port1.raw")


def test_garbled_run_fails(tmp_path):
    write_port_runs(tmp_path, SWEEP, transistor_y(SWEEP))
    path = tmp_path / "port2.raw"
    path.write_bytes(path.read_bytes().replace(b"Flags: complex", b"Flags: compl3x"))
    assert_no_figure(run_module("simmer.sparam", tmp_path), "flags")


def test_runs_on_different_frequencies_fail(tmp_path):
    y = transistor_y(SWEEP)
    write_port_runs(tmp_path, SWEEP, y)
    first = tmp_path / "port1.raw"
    first.rename(tmp_path / "kept.raw")
    write_port_runs(tmp_path, SWEEP * 1.001, y)
    (tmp_path / "kept.raw").rename(first)
    assert_no_figure(run_module("simmer.sparam", tmp_path), "different frequencies")


def test_unilateral_network_fails():
    s = loop_matrices(np.zeros(len(STABILITY_GRID)))
    with pytest.raises(MeasurementError, match="Rollett"):
        sparam.summarize(STABILITY_GRID, s)
