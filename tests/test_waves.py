import math

import numpy as np
import pytest

from conftest import CASES
from fleqo.waves import MeasureError, Waves, read_plots, read_raw, read_wrdata, window

DECK = """raw file check
V1 a 0 sin(0 1 1e9)
R1 a b 1k
C1 b 0 1p
X1 b 0 half
.subckt half p q
R2 p n 1k
R3 n q 1k
.ends
.control
set num_threads=1
tran 10p 2n
{writes}
.endc
.end
"""


def expected_b(t):
    # Thevenin source of 2/3 sin(omega t) behind 667 ohm into 1 pF, from rest
    omega, tau, gain = 2 * np.pi * 1e9, 1e-9 * 2 / 3, 2 / 3
    x = omega * tau
    return gain / (1 + x**2) * (np.sin(omega * t) - x * np.cos(omega * t) + x * np.exp(-t / tau))


@pytest.fixture
def raw_folder(ngspice):
    writes = "\n".join([
        "write bin.raw",
        "set wr_singlescale", "set wr_vecnames", "wrdata table.txt v(a) v(b) v(x1.n)",
        "set filetype=ascii", "write text.raw",
        "set filetype=binary", "set appendwrite", "tran 10p 1n", "write bin.raw",
    ])
    return ngspice(DECK.format(writes=writes))


def test_binary_raw_from_ngspice(raw_folder):
    waves = read_raw(raw_folder / "bin.raw", plot=0)
    assert waves.names[0] == "time"
    assert waves.time[-1] == pytest.approx(2e-9)
    np.testing.assert_allclose(waves["a"], np.sin(2 * np.pi * 1e9 * waves.time), atol=1e-6)
    np.testing.assert_allclose(waves["v(b)"], expected_b(waves.time), atol=5e-4)
    np.testing.assert_allclose(waves["x1.n"], waves["b"] / 2, atol=1e-9)


def test_both_name_forms(raw_folder):
    waves = read_raw(raw_folder / "bin.raw")
    assert waves["v(x1.n)"] is waves["X1.N"]
    assert waves["i(v1)"] is waves["v1#branch"]


def test_last_plot_by_default(raw_folder):
    assert read_raw(raw_folder / "bin.raw").time[-1] == pytest.approx(1e-9)
    assert read_raw(raw_folder / "bin.raw", plot=-2).time[-1] == pytest.approx(2e-9)
    with pytest.raises(MeasureError):
        read_raw(raw_folder / "bin.raw", plot=2)


def test_ascii_raw_matches_binary(raw_folder):
    text = read_raw(raw_folder / "text.raw")
    binary = read_raw(raw_folder / "bin.raw", plot=0)
    assert text.names == binary.names
    np.testing.assert_allclose(text["b"], binary["b"], rtol=1e-12, atol=1e-15)


def test_wrdata_matches_raw(raw_folder):
    table = read_wrdata(raw_folder / "table.txt")
    binary = read_raw(raw_folder / "bin.raw", plot=0)
    assert table.names == ["time", "v(a)", "v(b)", "v(x1.n)"]
    np.testing.assert_allclose(table["x1.n"], binary["x1.n"], rtol=1e-6, atol=1e-9)


def test_truncated_raw_fails(raw_folder, tmp_path):
    whole = (raw_folder / "bin.raw").read_bytes()
    first = whole[:whole.index(b"Title:", 10)]
    cut = tmp_path / "cut.raw"
    cut.write_bytes(first[:-100])
    with pytest.raises(MeasureError, match="cut short"):
        read_raw(cut)


def test_truncated_ascii_raw_fails(raw_folder, tmp_path):
    whole = (raw_folder / "text.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(whole[: len(whole) * 2 // 3])
    with pytest.raises(MeasureError):
        read_raw(cut)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "empty.raw")
    (tmp_path / "noise.raw").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "noise.raw")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


def test_garbled_wrdata_fails():
    with pytest.raises(MeasureError, match="line 4"):
        read_wrdata(CASES / "garbled_wrdata.txt")


def test_wrdata_without_single_scale_fails():
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(CASES / "paired_wrdata.txt")


def test_missing_vector_fails(raw_folder):
    waves = read_raw(raw_folder / "bin.raw")
    with pytest.raises(MeasureError, match="no vector"):
        waves["v(x1.absent)"]


def test_bad_traces_fail():
    with pytest.raises(MeasureError):
        Waves(["time", "v(a)"], [np.array([0.0, 2.0, 1.0]), np.zeros(3)])
    partly_nan = Waves(["time", "v(a)", "v(b)"], [np.array([0.0, 1.0]), np.array([0.0, np.nan]), np.ones(2)])
    assert partly_nan["b"][0] == 1.0
    with pytest.raises(MeasureError, match="nan"):
        partly_nan["a"]
    with pytest.raises(MeasureError):
        window([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 1.5)


def test_window_interpolates_its_ends():
    times, values = window([0.0, 1.0, 2.0], [0.0, 10.0, 0.0], 0.25, 1.5)
    np.testing.assert_allclose(times, [0.25, 1.0, 1.5])
    np.testing.assert_allclose(values, [2.5, 10.0, 5.0])
    with pytest.raises(MeasureError, match="outside"):
        window([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.5, 2.5)


def test_complex_plots_read_in_both_formats(ngspice, tmp_path):
    # an RC low-pass at its corner: 1 / (1 + j) = 0.5 - 0.5j
    deck = """rc
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 {c}
.control
ac lin 1 1e6 1e6
write ac_binary.raw v(out)
set filetype=ascii
write ac_text.raw v(out)
.endc
.end
""".replace("{c}", f"{1 / (2e9 * math.pi):.12e}")
    folder = ngspice(deck)
    for name in ("ac_binary.raw", "ac_text.raw"):
        plots = read_plots(folder / name)
        assert len(plots) == 1
        header, names, values = plots[0]
        assert header["complex"] and names == ["frequency", "v(out)"]
        assert values[0, 1] == pytest.approx(0.5 - 0.5j, rel=1e-6)
        with pytest.raises(MeasureError, match="no transient"):
            read_raw(folder / name)
