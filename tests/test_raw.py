import numpy as np
import pytest

from simmer import raw
from support import CASES, raw_bytes, write_raw

BOLTZMANN = 1.380649e-23


def plots_for_round_trip():
    frequency = np.array([1e8, 1e9, 1e10])
    time = np.linspace(0, 1e-9, 7)
    return [
        ("AC Analysis", {"frequency": frequency, "v(a)": np.array([1 + 2j, -3e-5 + 4j, 0.5 - 0.25j])}),
        ("Transient Analysis", {"time": time, "v(a)": np.sin(time * 1e9), "v(b)": np.cos(time * 1e9)}),
    ]


def run_divider(ngspice, folder):
    ngspice(CASES / "divider.cir", folder, folder / "binary.raw")
    ngspice(CASES / "divider.cir", folder, folder / "ascii.raw", ascii=True)
    return folder / "binary.raw", folder / "ascii.raw"


# ngspice output

@pytest.mark.ngspice
def test_ngspice_plots_match_the_circuit(ngspice, tmp_path):
    for path in run_divider(ngspice, tmp_path):
        plots = {plot.name: plot for plot in raw.read(path)}
        assert sorted(plots) == [
            "AC Analysis",
            "Integrated Noise",
            "Noise Spectral Density Curves",
            "Operating Point",
            "Transient Analysis",
        ]
        operating = plots["Operating Point"]
        ac = plots["AC Analysis"]
        transient = plots["Transient Analysis"]
        noise = plots["Noise Spectral Density Curves"]

        assert operating.vector("v(out)")[0] == pytest.approx(0.5, rel=1e-12)

        # v(out) = 0.5 / (1 + j w 25 ohm 1 pF)
        frequency = ac.vector("frequency")
        assert not np.iscomplexobj(frequency)
        assert frequency[0] == pytest.approx(1e8) and frequency[-1] == pytest.approx(1e10)
        expected = 0.5 / (1 + 2j * np.pi * frequency * 25 * 1e-12)
        np.testing.assert_allclose(ac.vector("v(out)"), expected, rtol=1e-9)

        time = transient.vector("time")
        np.testing.assert_allclose(transient.vector("v(in)"), np.sin(2 * np.pi * 1e9 * time), atol=1e-9)

        # both 50 ohm resistors at 27 C, seen through the 1 pF pole
        frequency = noise.vector("frequency")
        density = 4 * BOLTZMANN * 300.15 * 25 / (1 + (2 * np.pi * frequency * 25e-12) ** 2)
        np.testing.assert_allclose(noise.vector("onoise_spectrum") ** 2, density, rtol=1e-6)


@pytest.mark.ngspice
def test_ngspice_binary_and_ascii_agree(ngspice, tmp_path):
    binary, ascii = (raw.read(path) for path in run_divider(ngspice, tmp_path))
    assert len(binary) == len(ascii)
    for left, right in zip(binary, ascii):
        assert left.names == right.names
        assert left.is_complex == right.is_complex
        for name in left.names:
            np.testing.assert_allclose(left.vector(name), right.vector(name), rtol=1e-14, atol=1e-300)


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["binary", "ascii"])
@pytest.mark.parametrize("kept", [0.3, 0.6, 0.95])
def test_truncated_ngspice_file_fails(ngspice, tmp_path, kind, kept):
    paths = dict(zip(["binary", "ascii"], run_divider(ngspice, tmp_path)))
    content = paths[kind].read_bytes()
    cut = int(len(content) * kept)
    # a cut right at a plot's start would leave a shorter but whole file
    assert not content[cut:].startswith(b"Title:")
    with pytest.raises(raw.RawFileError):
        raw.parse(content[:cut])


@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_file_missing_its_last_bytes_fails(ngspice, tmp_path, kind):
    paths = dict(zip(["binary", "ascii"], run_divider(ngspice, tmp_path)))
    content = paths[kind].read_bytes()
    for missing in (1, 2, 8):
        with pytest.raises(raw.RawFileError):
            raw.parse(content[:-missing])


# files written here

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_of_several_plots(tmp_path, binary):
    plots = plots_for_round_trip()
    path = write_raw(tmp_path / "round.raw", plots, binary)
    read = raw.read(path)
    assert [plot.name for plot in read] == ["AC Analysis", "Transient Analysis"]
    assert read[0].is_complex and not read[1].is_complex
    for plot, (_, vectors) in zip(read, plots):
        for name, values in vectors.items():
            np.testing.assert_allclose(plot.vector(name), values, rtol=1e-15, atol=0)

    vectors = raw.load(path, ["time", "v(b)"])
    np.testing.assert_allclose(vectors["v(b)"], plots[1][1]["v(b)"], rtol=1e-15)


@pytest.mark.parametrize("binary", [True, False])
def test_imaginary_part_of_a_complex_scale_is_dropped(binary):
    # ngspice leaves it uninitialised, so that it holds values like these
    frequency = np.array([1e8, 1e9, 1e10]) + 1j * np.array([4.66e-310, 0.0, 1e-300])
    plots = [("AC Analysis", {"frequency": frequency, "v(a)": np.array([1 + 2j, 3j, 0.5])})]
    plot = raw.parse(raw_bytes(plots, binary))[0]
    assert plot.is_complex
    assert not np.iscomplexobj(plot.vector("frequency"))
    np.testing.assert_array_equal(plot.vector("frequency"), frequency.real)
    np.testing.assert_array_equal(plot.vector("v(a)"), plots[0][1]["v(a)"])


def test_names_are_case_blind(tmp_path):
    path = write_raw(tmp_path / "case.raw", plots_for_round_trip())
    assert raw.load(path, ["TIME", "V(B)"])["V(B)"][0] == 1.0


def test_missing_vector_fails(tmp_path):
    path = write_raw(tmp_path / "missing.raw", plots_for_round_trip())
    with pytest.raises(raw.RawFileError, match=r"v\(nowhere\)"):
        raw.load(path, ["time", "v(nowhere)"])
    with pytest.raises(raw.RawFileError, match="no vector"):
        raw.read(path)[0].vector("v(b)")


def test_vectors_in_two_plots_are_ambiguous(tmp_path):
    path = write_raw(tmp_path / "twice.raw", plots_for_round_trip())
    with pytest.raises(raw.RawFileError, match="several plots"):
        raw.load(path, ["v(a)"])
    assert len(raw.load(path, ["v(a)"], plot_name="ac")["v(a)"]) == 3


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("change", [-1, 1])
def test_point_count_that_does_not_match_fails(binary, change):
    content = raw_bytes(plots_for_round_trip(), binary)
    wrong = content.replace(b"No. Points: 7", f"No. Points: {7 + change}".encode())
    assert wrong != content
    reason = "after the declared 6 points" if change < 0 else "ends"
    with pytest.raises(raw.RawFileError, match=reason):
        raw.parse(wrong)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_fails(binary):
    content = raw_bytes(plots_for_round_trip(), binary)
    last = content.rindex(b"Title:")
    for cut in (len(content) - 1, len(content) - 9, last + 40, last + 200, 30):
        with pytest.raises(raw.RawFileError):
            raw.parse(content[:cut])


GARBLES = [
    (b"No. Points: 7", b"No. Points: seven"),
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"Flags: real", b"Flags: rael"),
    (b"Flags: complex", b"Flags: complex unpadded"),
    (b"Plotname: Transient Analysis\n", b""),
    (b"\t1\tv(a)\tvoltage", b"\t2\tv(a)\tvoltage"),
    (b"\t2\tv(b)\tvoltage", b"\t2"),
    (b"Variables:\n\t0\ttime", b"Variables:\n\t0\ttime\n\tjunk line"),
    (b"Date:", b"Dote:"),
    (b"Title: simmer test\nDate", b"Title: simmer test\ngarbage\nDate"),
]


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("old, new", GARBLES)
def test_garbled_header_fails(binary, old, new):
    content = raw_bytes(plots_for_round_trip(), binary)
    assert old in content
    with pytest.raises(raw.RawFileError):
        raw.parse(content.replace(old, new, 1))


def test_file_not_starting_with_a_title_fails():
    content = raw_bytes(plots_for_round_trip())
    with pytest.raises(raw.RawFileError, match="Title"):
        raw.parse(b"\x00\x01" + content)


@pytest.mark.parametrize(
    "old, new", [(b"\t0.000000000000000e+00", b"\t0.0000x0000000000e+00"), (b"\n1\t", b"\n2\t")]
)
def test_garbled_ascii_values_fail(old, new):
    content = raw_bytes(plots_for_round_trip(), binary=False)
    assert old in content
    with pytest.raises(raw.RawFileError):
        raw.parse(content.replace(old, new, 1))


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_values_that_are_not_finite_fail(binary, bad):
    plots = plots_for_round_trip()
    plots[1][1]["v(b)"][3] = bad
    with pytest.raises(raw.RawFileError, match=r"v\(b\) is not finite at point 3"):
        raw.parse(raw_bytes(plots, binary))


def test_ascii_nan_as_ngspice_prints_it_fails():
    content = raw_bytes(plots_for_round_trip(), binary=False)
    position = content.index(b"Transient Analysis")
    head, tail = content[:position], content[position:]
    tail = tail.replace(b"\t0.000000000000000e+00", b"\t-nan", 1)
    with pytest.raises(raw.RawFileError, match="not finite"):
        raw.parse(head + tail)
