import pytest

from fleqo.phase import antiphase_error_deg, phase_deg
from fleqo.waves import MeasureError
from signals import sine, uneven_time

FREQ = 25e9


@pytest.fixture
def t():
    return uneven_time(2e-9, 3000)


def test_phase_and_its_sign(t):
    assert phase_deg(t, sine(t, FREQ, 0.4, 30, offset=1.2), FREQ, 0.2e-9, 1.9e-9) == pytest.approx(30, abs=0.05)
    assert phase_deg(t, sine(t, FREQ, 0.4, -30, offset=1.2), FREQ, 0.2e-9, 1.9e-9) == pytest.approx(-30, abs=0.05)


def test_harmonics_do_not_move_the_phase(t):
    v = sine(t, FREQ, 1, 45) + 0.3 * sine(t, 2 * FREQ, 1, 10) + 0.2 * sine(t, 3 * FREQ, 1, 80)
    assert phase_deg(t, v, FREQ, 0.1e-9, 1.9e-9) == pytest.approx(45, abs=0.05)


@pytest.mark.parametrize("skew", [3.0, -3.0, 7.5])
def test_antiphase_error_in_both_orders(t, skew):
    a = sine(t, FREQ, 0.5, 20)
    b = sine(t, FREQ, 0.45, 20 - 180 + skew)
    assert antiphase_error_deg(t, a, b, FREQ, 0.2e-9, 1.9e-9) == pytest.approx(abs(skew), abs=0.05)
    assert antiphase_error_deg(t, b, a, FREQ, 0.2e-9, 1.9e-9) == pytest.approx(abs(skew), abs=0.05)


def test_in_phase_is_the_worst(t):
    a = sine(t, FREQ, 0.5, 170)
    assert antiphase_error_deg(t, a, a, FREQ, 0.2e-9, 1.9e-9) == pytest.approx(180, abs=1e-6)
    b = sine(t, FREQ, 0.5, -170)
    assert antiphase_error_deg(t, a, b, FREQ, 0.2e-9, 1.9e-9) == pytest.approx(160, abs=0.05)


def test_bad_input_fails(t):
    v = sine(t, FREQ)
    with pytest.raises(MeasureError):
        phase_deg(t, v, 0, 0.2e-9, 1.9e-9)
    with pytest.raises(MeasureError):
        phase_deg(t, v, FREQ, 0.2e-9, 0.21e-9)
    with pytest.raises(MeasureError):
        phase_deg(t, v[:-1], FREQ, 0.2e-9, 1.9e-9)
