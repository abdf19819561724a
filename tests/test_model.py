import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fleqo import tank
from fleqo.benches import model
from fleqo.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

STEP = {"slope": 1.1, "centre": 0.1, "width_low": 0.01, "width_high": 0.01, "c_mid": 200e-15, "c_step": 100e-15, "drift": 0.0}


def step_average(c_mid, c_step, centre, v_dc, amplitude):
    """Worked case: a sharp step averaged over a sine, by hand.

    The step is up where sin x > s = (centre - v_dc) / A, so the cos^2-weighted
    average of the sign is -(2 asin s + sin(2 asin s)) / pi.
    """
    alpha = math.asin((centre - v_dc) / amplitude)
    return c_mid - c_step * (2 * alpha + math.sin(2 * alpha)) / math.pi


# swing average

def test_swing_average_is_cv_at_zero_swing():
    for v_dc in (0.05, 0.1, 0.15):
        cv = lambda v: tank.cv_tanh(v, 0.0, STEP)
        assert tank.swing_average(cv, v_dc, 1e-7) == pytest.approx(float(cv(v_dc)), rel=1e-9)


def test_swing_average_worked_step():
    cv = lambda v: tank.cv_tanh(v, 0.0, STEP)
    # s = 0.5: 200 - 100 * (pi/3 + sqrt(3)/2) / pi = 139.10 fF
    expected = step_average(200e-15, 100e-15, 0.1, 0.0, 0.2)
    assert expected == pytest.approx(139.10e-15, abs=0.01e-15)
    assert tank.swing_average(cv, 0.0, 0.2) == pytest.approx(expected, abs=0.5e-15)
    # the other side of the step: s = -0.5
    assert tank.swing_average(cv, 0.2, 0.2) == pytest.approx(step_average(200e-15, 100e-15, 0.1, 0.2, 0.2), abs=0.5e-15)
    assert tank.swing_average(cv, 0.2, 0.2) > tank.swing_average(cv, 0.0, 0.2)


def test_swing_average_weights_the_cycle_by_cos_squared():
    # a C-V that is a straight line averages to its centre value, and a
    # quadratic adds C'' A^2 / 8, which a plain time average (A^2 / 4) would double
    line = lambda v: 1e-13 * (1 + v)
    assert tank.swing_average(line, 0.3, 0.25) == pytest.approx(1.3e-13, rel=1e-9)
    bowl = lambda v: 1e-13 * (1 + v * v)
    assert tank.swing_average(bowl, 0.0, 0.4) == pytest.approx(1e-13 * (1 + 2 * 0.4 ** 2 / 8), rel=1e-9)


def test_swing_average_refuses_a_bad_amplitude():
    cv = lambda v: tank.cv_tanh(v, 0.0, STEP)
    for amplitude in (-0.1, float("nan")):
        with pytest.raises(MeasureError):
            tank.swing_average(cv, 0.0, amplitude)


# C-V fit

def test_fit_cv_recovers_a_tanh_grid():
    known = {"slope": 1.15, "centre": 0.33, "width_low": 0.07, "width_high": 0.19, "c_mid": 220e-15, "c_step": 135e-15, "drift": -6e-15}
    tune, gate = np.meshgrid(np.arange(-0.1, 1.31, 0.1), np.arange(0.15, 1.16, 0.05))
    c = tank.cv_tanh(gate, tune, known)
    found = tank.fit_cv(gate.ravel(), tune.ravel(), c.ravel())
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=0.02, abs=0.3e-15), name
    assert found["rms"] < 0.2e-15


def test_fit_cv_refuses_a_flat_or_garbled_grid():
    tune, gate = np.meshgrid(np.arange(0, 1.21, 0.1), np.arange(0.2, 1.0, 0.05))
    with pytest.raises(MeasureError):
        tank.fit_cv(gate.ravel(), tune.ravel(), np.full(gate.size, 80e-15))
    c = tank.cv_tanh(gate, tune, STEP).ravel()
    c[3] = float("nan")
    with pytest.raises(MeasureError):
        tank.fit_cv(gate.ravel(), tune.ravel(), c)


# tank fit

def test_fit_tank_returns_l_and_c0():
    inductance, c_fixed = 165e-12, 130e-15
    f = lambda c: 1 / (2 * math.pi * math.sqrt(inductance * (c_fixed + c)))
    found = tank.fit_tank(f(170e-15), f(63e-15), 170e-15, 63e-15)
    assert found == pytest.approx((inductance, c_fixed), rel=1e-9)


def test_fit_tank_refuses_swapped_points():
    inductance, c_fixed = 165e-12, 130e-15
    f = lambda c: 1 / (2 * math.pi * math.sqrt(inductance * (c_fixed + c)))
    with pytest.raises(MeasureError):
        tank.fit_tank(f(63e-15), f(170e-15), 63e-15, 170e-15)
    with pytest.raises(MeasureError):
        tank.fit_tank(f(170e-15), f(63e-15), 63e-15, 170e-15)


def test_series_coupling_lowers_the_tuning_range():
    # Cc = 0.34 pF in series takes the varactor's 345 to 80 fF down to 171 to 65 fF
    assert tank.series(340e-15, 345e-15) == pytest.approx(171.2e-15, rel=1e-3)
    assert tank.series(340e-15, 80e-15) == pytest.approx(64.8e-15, rel=1e-3)


# model output

def test_read_model_takes_each_point():
    text = ("point vtune 0.150000 freq_hz 2.2781e+10 edge_freq_hz 2.2781e+10 tx_amplitude_v 0.83 tap_dbm -2.07 divides 1 div_freq_hz 5.695e+09\n"
            "point vtune 0.300000 freq_hz 2.4340e+10 edge_freq_hz 2.4340e+10 tx_amplitude_v 0.81 tap_dbm -2.10 divides 0 div_freq_hz 0\n")
    found = model.read_model(text, (0.15, 0.3))
    assert found[0.3]["edge_freq_hz"] == 2.4340e10
    assert found[0.15]["divides"] == 1 and found[0.3]["divides"] == 0


def test_read_model_refuses_missing_or_garbled_points():
    with pytest.raises(MeasureError):
        model.read_model("point vtune 0.150000 freq_hz 2.2e10 edge_freq_hz 2.2e10\n", (0.15, 0.3))
    with pytest.raises(MeasureError):
        model.read_model("point vtune 0.150000 freq_hz x edge_freq_hz 2.2e10\n", (0.15,))
    with pytest.raises(MeasureError):
        model.read_model("point vtune 0.150000 freq_hz\n", (0.15,))


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        params[name] = float(value)
    return params


def split_in_halves(params):
    """The same tank as two slices of half the coupling cap and half the C-V each."""
    split = {name: value for name, value in params.items() if not name.endswith("_1")}
    split["slices"] = 2
    for k in (1, 2):
        for name in tank.SLICE_PARAMETERS:
            value = params[f"{name}_1"]
            halved = name in ("c_couple", "cv_c_mid", "cv_c_step", "cv_drift")
            split[f"{name}_{k}"] = value / 2 if halved else value
    return split


def test_model_in_verilator_follows_its_equation(tmp_path):
    """The SystemVerilog model against the same equation in Python, from one parameter file."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    params = read_params(CASES / "model_params.txt")
    points = (0.0, 0.15, 0.3, 0.6, 1.2)
    found = model.run_model(tmp_path, params, points)
    for v in points:
        assert found[v]["edge_freq_hz"] == pytest.approx(tank.frequency(params, v), rel=1e-4)
        assert found[v]["tx_amplitude_v"] == pytest.approx(params["tx_amplitude_0"] + params["tx_amplitude_slope"] * v, rel=1e-6)
    # the tap falls below the threshold above 0.5 V in this case, and the divider stops there
    assert [found[v]["divides"] for v in points] == [1, 1, 1, 0, 0]
    assert found[0.3]["div_freq_hz"] == pytest.approx(found[0.3]["edge_freq_hz"] / 4, rel=1e-4)
    assert found[0.6]["div_freq_hz"] == 0


def test_model_in_verilator_with_two_slices_and_a_sloped_threshold(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    params = split_in_halves(read_params(CASES / "model_params.txt"))
    params["v_gate_2"] = 0.9
    params.update(tap_dbm_0=-20.0, tap_dbm_slope=0.0, threshold_low_dbm=-40.0, threshold_dbm=-25.0, threshold_high_dbm=-10.0)
    points = (0.0, 0.3, 1.2)
    found = model.run_model(tmp_path, params, points)
    for v in points:
        assert found[v]["edge_freq_hz"] == pytest.approx(tank.frequency(params, v), rel=1e-4)
        assert found[v]["divides"] == (found[v]["tap_dbm"] >= tank.threshold_dbm(params, found[v]["freq_hz"]))
    # S(f) rises through the band, so the flat -20 dBm tap divides only low in it
    assert found[0.0]["freq_hz"] < 25e9 < found[1.2]["freq_hz"]
    assert found[0.0]["divides"] == 1 and found[1.2]["divides"] == 0


# varactor slices

def slice_params(slices):
    """A parameter set for these (c_couple, c_mid, c_step, v_gate) slices, flat C-V unless c_step is set."""
    params = {"slices": len(slices), "base_amplitude_0": 0.3, "base_amplitude_slope": 0.0, "l_tank": 160e-12, "c_fixed": 100e-15}
    for k, (c_couple, c_mid, c_step, v_gate) in enumerate(slices, 1):
        params.update({f"c_couple_{k}": c_couple, f"v_gate_{k}": v_gate, f"cv_c_mid_{k}": c_mid, f"cv_c_step_{k}": c_step,
                       f"cv_slope_{k}": 1.0, f"cv_centre_{k}": 0.3, f"cv_width_low_{k}": 0.1, f"cv_width_high_{k}": 0.2,
                       f"cv_drift_{k}": 0.0})
    return params


def test_two_flat_slices_give_the_series_sum():
    # 340 fF on 170 fF is 113.33 fF, and 200 fF on 200 fF is 100 fF: 313.33 fF with C0, 22.48 GHz on 160 pH
    params = slice_params([(340e-15, 170e-15, 0.0, 0.6), (200e-15, 200e-15, 0.0, 0.9)])
    assert tank.tank_capacitance(params, 0.5) == pytest.approx(213.33e-15, rel=1e-4)
    assert tank.frequency(params, 0.5) == pytest.approx(1 / (2 * math.pi * math.sqrt(160e-12 * 313.33e-15)), rel=1e-4)
    assert tank.frequency(params, 0.5) == pytest.approx(22.48e9, rel=1e-3)


def test_one_slice_is_the_single_varactor_equation():
    params = read_params(CASES / "model_params.txt")
    cv = {name: params[f"cv_{name}_1"] for name in tank.CV_PARAMETERS}
    for v in (0.0, 0.3, 1.2):
        def cv_at(amplitude):
            return tank.swing_average(lambda x: tank.cv_tanh(x, v, cv), params["v_gate_1"], amplitude)
        base = params["base_amplitude_0"] + params["base_amplitude_slope"] * v
        c_var = cv_at(tank.gate_amplitude(base, params["c_couple_1"], cv_at))
        c_tank = params["c_fixed"] + tank.series(params["c_couple_1"], c_var)
        assert tank.frequency(params, v) == pytest.approx(1 / (2 * math.pi * math.sqrt(params["l_tank"] * c_tank)), rel=1e-12)


def test_a_slice_split_in_halves_tunes_the_same():
    params = read_params(CASES / "model_params.txt")
    split = split_in_halves(params)
    for v in (0.0, 0.15, 0.6, 1.2):
        assert tank.frequency(split, v) == pytest.approx(tank.frequency(params, v), rel=1e-9)


def test_slices_spread_the_tuning():
    # the same varactor at two gate levels moves its step apart in vtune, so the steepest slope falls
    one = slice_params([(340e-15, 220e-15, 130e-15, 0.6)])
    two = slice_params([(170e-15, 110e-15, 65e-15, 0.6), (170e-15, 110e-15, 65e-15, 1.0)])
    tune = np.linspace(0, 1.2, 49)

    def steepest(params):
        return np.max(np.diff([tank.frequency(params, v) for v in tune]) / np.diff(tune))

    assert steepest(two) < 0.75 * steepest(one)
    assert tank.frequency(two, 0.0) == pytest.approx(tank.frequency(one, 0.0), rel=0.02)


@pytest.mark.parametrize("count", [0, 5, 1.5, None])
def test_bad_slice_count_raises(count):
    params = slice_params([(340e-15, 170e-15, 0.0, 0.6)])
    params["slices"] = count
    with pytest.raises(MeasureError):
        tank.frequency(params, 0.3)


def test_missing_slice_parameter_raises():
    params = slice_params([(340e-15, 170e-15, 0.0, 0.6), (200e-15, 200e-15, 0.0, 0.9)])
    del params["cv_centre_2"]
    with pytest.raises(MeasureError):
        tank.frequency(params, 0.3)


# divider threshold S(f)

def threshold_params(low, middle, high):
    return {"threshold_low_hz": 23.8e9, "threshold_low_dbm": low, "threshold_hz": 25e9, "threshold_dbm": middle,
            "threshold_high_hz": 26.2e9, "threshold_high_dbm": high}


def test_threshold_is_linear_in_db_between_points_and_held_outside():
    rising = threshold_params(-48, -37, -32)
    assert tank.threshold_dbm(rising, 25e9) == -37
    assert tank.threshold_dbm(rising, 24.4e9) == pytest.approx(-42.5)
    assert tank.threshold_dbm(rising, 25.9e9) == pytest.approx(-33.25)
    assert tank.threshold_dbm(rising, 22e9) == -48 and tank.threshold_dbm(rising, 28e9) == -32
    falling = threshold_params(-32, -37, -48)
    assert tank.threshold_dbm(falling, 24.4e9) == pytest.approx(-34.5)
    assert tank.threshold_dbm(falling, 22e9) == -32 and tank.threshold_dbm(falling, 28e9) == -48


def test_threshold_refuses_unordered_frequencies():
    params = threshold_params(-48, -37, -32)
    params["threshold_low_hz"], params["threshold_high_hz"] = 26.2e9, 23.8e9
    with pytest.raises(MeasureError):
        tank.threshold_dbm(params, 25e9)


class Search:
    """Stand-in for the sensitivity module: thresholds by frequency, None where it never divides."""

    HIGH_DBM = 0.0

    def __init__(self, levels):
        self.levels = levels
        self.calls = []

    def threshold_dbm(self, freq, folder, header, netlist):
        self.calls.append(("full", freq, None))
        return self.levels[freq]

    def threshold_near_dbm(self, freq, centre, folder, header, netlist, half_db=12.0, steps=4):
        # the middle search's bracket gives the full search's 1 dB over 32 dB
        self.calls.append(("wide" if (half_db, steps) == (16.0, 5) else "bracket", freq, centre))
        return self.levels[freq]


def test_thresholds_search_the_centre_then_bracket_the_edges(tmp_path):
    search = Search({23.8e9: -48.0, 25e9: -37.0, 26.2e9: -32.0})
    found = model.thresholds(tmp_path, "header", "netlist", search)
    assert found == {23.8e9: -48.0, 25e9: -37.0, 26.2e9: -32.0}
    assert search.calls == [("wide", 25e9, -30.0), ("bracket", 23.8e9, -37.0), ("bracket", 26.2e9, -37.0)]


@pytest.mark.parametrize("never", [23.8e9, 25e9, 26.2e9])
def test_thresholds_fail_where_it_never_divides(tmp_path, never):
    levels = {23.8e9: -48.0, 25e9: -37.0, 26.2e9: -32.0}
    levels[never] = None
    with pytest.raises(MeasureError):
        model.thresholds(tmp_path, "header", "netlist", Search(levels))


# slices in the netlist

CORE = """* core
.subckt vco_core vtune col_p col_n vbias_var vbias_core vcc gnd
Xq_p col_p base_p emit_p gnd npn13G2 Nx=10
{body}
.ends vco_core
"""

SLICE = """XCcouple_p{k} base_p gate_p{k} cap_cmim w={w}u l={w}u
XCcouple_n{k} base_n gate_n{k} cap_cmim w={w}u l={w}u
XvarP{k} tune gate_p{k} tune gnd sg13_lv_nmos w={v}u l=0.5u ng=20
XvarN{k} tune gate_n{k} tune gnd sg13_lv_nmos w={v}u l=0.5u ng=20
"""


def core_file(tmp_path, body):
    path = tmp_path / "netlist.sp"
    path.write_text(CORE.format(body=body))
    return path


def test_slices_are_read_from_the_netlist(tmp_path):
    body = "".join(SLICE.format(k=k, w=w, v=v) for k, w, v in ((2, 9, 20), (1, 8, 30), (3, 10, 20)))
    slices = model.varactor_slices(core_file(tmp_path, body))
    assert [part["number"] for part in slices] == [1, 2, 3]
    assert slices[0]["gate_p"] == "gate_p1" and slices[2]["gate_n"] == "gate_n3"
    assert slices[0]["varactor"][:2] == ["sg13_lv_nmos", "w=30u"]
    assert slices[1]["couple"] == ["cap_cmim", "w=9u", "l=9u"]


def test_a_continued_slice_line_is_read_whole(tmp_path):
    body = SLICE.format(k=1, w=8, v=30).replace(" l=0.5u ng=20\nXvarN1", "\n+ l=0.5u ng=20\nXvarN1")
    assert "\n+ l=0.5u" in body
    slices = model.varactor_slices(core_file(tmp_path, body))
    assert slices[0]["varactor"] == ["sg13_lv_nmos", "w=30u", "l=0.5u", "ng=20"]


@pytest.mark.parametrize("body", [
    "",                                                                       # no varactor
    SLICE.format(k=1, w=8, v=30) + SLICE.format(k=3, w=8, v=30),              # slice 2 missing
    SLICE.format(k=1, w=8, v=30).replace("XvarN1", "XvarM1"),                 # no N side
    SLICE.format(k=1, w=8, v=30).replace("XCcouple_p1", "XCblock_p1"),        # no coupling cap
    SLICE.format(k=1, w=8, v=30).replace("base_p gate_p1", "base_p gate_x"),  # cap on another net
    SLICE.format(k=1, w=8, v=30).replace("XvarP1 tune gate_p1 tune", "XvarP1 gate_p1 tune gate_p1"),  # turned round
    "".join(SLICE.format(k=k, w=8, v=30) for k in range(1, 6)),               # five slices
])
def test_broken_slices_raise(tmp_path, body):
    with pytest.raises(MeasureError):
        model.varactor_slices(core_file(tmp_path, body))


def test_couple_table_must_hold_every_slice(tmp_path):
    path = tmp_path / "couple.txt"
    path.write_text("slice c\n1 3.4e-13\n2 1.7e-13\n")
    assert model.read_couple(path, [1, 2]) == {1: 3.4e-13, 2: 1.7e-13}
    with pytest.raises(MeasureError):
        model.read_couple(path, [1, 2, 3])
    path.write_text("slice c\n1 3.4e-13\n2 x\n")
    with pytest.raises(MeasureError):
        model.read_couple(path, [1, 2])
    with pytest.raises(MeasureError):
        model.read_couple(tmp_path / "none.txt", [1])


def test_cv_table_must_be_whole(tmp_path):
    gates = model.gate_grid([0.6, 0.9])
    assert gates[0] == pytest.approx(0.1) and gates[-1] == pytest.approx(1.4)
    path = tmp_path / "cv.txt"
    rows = [f"{t:g} {g:g} 1e-13" for t in model.CV_TUNE for g in gates]
    path.write_text("tune gate c\n" + "\n".join(rows) + "\n")
    assert model.read_cv(path, gates).shape == (len(rows), 3)
    path.write_text("tune gate c\n" + "\n".join(rows[:-1]) + "\n")
    with pytest.raises(MeasureError):
        model.read_cv(path, gates)


def test_model_in_verilator_refuses_a_broken_slice_count(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    params = read_params(CASES / "model_params.txt")
    params["slices"] = 2.5
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, params, (0.3,))
