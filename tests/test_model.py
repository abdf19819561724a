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


def test_model_in_verilator_follows_its_equation(tmp_path):
    """The SystemVerilog model against the same equation in Python, from one parameter file."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    params = {}
    for line in (CASES / "model_params.txt").read_text().splitlines():
        name, value = line.split()
        params[name] = float(value)
    points = (0.0, 0.15, 0.3, 0.6, 1.2)
    found = model.run_model(tmp_path, params, points)
    for v in points:
        assert found[v]["edge_freq_hz"] == pytest.approx(tank.frequency(params, v), rel=1e-4)
        assert found[v]["tx_amplitude_v"] == pytest.approx(params["tx_amplitude_0"] + params["tx_amplitude_slope"] * v, rel=1e-6)
    # the tap falls below the threshold above 0.5 V in this case, and the divider stops there
    assert [found[v]["divides"] for v in points] == [1, 1, 1, 0, 0]
    assert found[0.3]["div_freq_hz"] == pytest.approx(found[0.3]["edge_freq_hz"] / 4, rel=1e-4)
    assert found[0.6]["div_freq_hz"] == 0
