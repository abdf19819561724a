"""Varactor C-V fit, swing-averaged capacitance, the tank fit and the divider threshold of the real-number model."""

import math

import numpy as np

from fleqo.waves import MeasureError

# samples of one RF cycle in the swing average
CYCLE_POINTS = 256

CV_PARAMETERS = ("c_mid", "c_step", "slope", "centre", "width_low", "width_high", "drift")


def cv_tanh(v_gate, v_tune, p):
    """Gate capacitance: a tanh step whose centre moves with vtune, on a floor
    that drifts with vtune. The step is sharp where inversion sets in and soft
    where it saturates, so each side has its own width."""
    x = np.asarray(v_gate) - p["slope"] * np.asarray(v_tune) - p["centre"]
    u = np.where(x < 0, x / p["width_low"], x / p["width_high"])
    return p["c_mid"] + p["c_step"] * np.tanh(u) + p["drift"] * np.asarray(v_tune)


def swing_average(cv, v_dc, amplitude, points=CYCLE_POINTS):
    """Capacitance that a sine of this amplitude sees at its fundamental.

    The charge current's first harmonic over the voltage's gives
    C = (1/pi) * integral over a cycle of C(v_dc + A sin x) cos^2 x dx,
    which is C(v_dc) as the amplitude goes to zero.
    """
    if amplitude < 0 or not math.isfinite(amplitude):
        raise MeasureError(f"swing amplitude {amplitude} V")
    x = 2 * np.pi * (np.arange(points) + 0.5) / points
    return float(np.mean(2 * cv(v_dc + amplitude * np.sin(x)) * np.cos(x) ** 2))


def series(c_a, c_b):
    return c_a * c_b / (c_a + c_b)


def _linear(columns, c):
    matrix = np.stack(columns, 1)
    coeffs, *_ = np.linalg.lstsq(matrix, c, rcond=None)
    return coeffs, float(np.sum((matrix @ coeffs - c) ** 2))


def fit_cv(v_gate, v_tune, c, rounds=6, points=11):
    """Least-squares fit of cv_tanh to a C-V grid: a grid search on the step's
    slope, centre and widths, narrowed in rounds, with the levels solved
    linearly at each point."""
    v_gate, v_tune, c = (np.asarray(a, dtype=float) for a in (v_gate, v_tune, c))
    if len(c) < 8 or not (len(v_gate) == len(v_tune) == len(c)) or not np.all(np.isfinite(c)):
        raise MeasureError("C-V grid is short, uneven or not finite")
    if np.ptp(c) <= 0.1 * np.max(np.abs(c)):
        raise MeasureError("C-V grid shows no step")

    spans = {"slope": (0.5, 2.0), "centre": (-0.5, 1.5), "width_low": (0.02, 0.5), "width_high": (0.02, 0.5)}
    ones = np.ones_like(c)
    best = None
    for _ in range(rounds):
        axes = {name: np.linspace(low, high, points) for name, (low, high) in spans.items()}
        for slope in axes["slope"]:
            for centre in axes["centre"]:
                x = v_gate - slope * v_tune - centre
                below = x < 0
                for width_low in axes["width_low"]:
                    for width_high in axes["width_high"]:
                        u = np.where(below, x / width_low, x / width_high)
                        coeffs, residual = _linear([ones, np.tanh(u), v_tune], c)
                        if best is None or residual < best[0]:
                            best = (residual, (slope, centre, width_low, width_high), coeffs)
        found = dict(zip(spans, best[1]))
        spans = {name: (value - 2 * (spans[name][1] - spans[name][0]) / (points - 1),
                        value + 2 * (spans[name][1] - spans[name][0]) / (points - 1)) for name, value in found.items()}
        for name in ("width_low", "width_high"):
            spans[name] = (max(spans[name][0], 1e-3), spans[name][1])

    residual, _, (c_mid, c_step, drift) = best
    if c_step < 0:
        raise MeasureError("C-V falls with gate voltage")
    return {**found, "c_mid": c_mid, "c_step": c_step, "drift": drift, "rms": math.sqrt(residual / len(c))}


def fit_tank(f_low, f_high, c_low, c_high):
    """L and C0 from two oscillation frequencies and the series varactor
    capacitance at each: 1/(2 pi f)^2 = L (C0 + C)."""
    if not (f_low > 0 and f_high > f_low):
        raise MeasureError(f"fit frequencies {f_low} and {f_high} Hz are not rising")
    if not c_low > c_high > 0:
        raise MeasureError("varactor capacitance does not fall from the low fit point to the high one")
    k_low, k_high = (1 / (2 * math.pi * f) ** 2 for f in (f_low, f_high))
    inductance = (k_low - k_high) / (c_low - c_high)
    c_fixed = k_low / inductance - c_low
    if c_fixed <= 0:
        raise MeasureError(f"fitted fixed capacitance {c_fixed} F is not positive")
    return inductance, c_fixed


# fixed-point passes of the gate's capacitive divider
GATE_ITERATIONS = 40


def gate_amplitude(base_amplitude, c_couple, cv_at):
    """Gate swing from the base swing through c_couple against the varactor,
    whose capacitance cv_at(amplitude) depends on that swing."""
    amplitude = base_amplitude / 2
    for _ in range(GATE_ITERATIONS):
        amplitude = base_amplitude * c_couple / (c_couple + cv_at(amplitude))
    return amplitude


# most varactor slices that the model takes
MAX_SLICES = 4

SLICE_PARAMETERS = ("c_couple", "v_gate") + tuple("cv_" + name for name in CV_PARAMETERS)


def slices(p):
    """Each slice's parameters from a flat parameter set, whose names end in _1 to _n."""
    count = p.get("slices")
    if count is None or int(count) != count or not 1 <= count <= MAX_SLICES:
        raise MeasureError(f"slices is {count}, not a whole number from 1 to {MAX_SLICES}")
    found = []
    for k in range(1, int(count) + 1):
        missing = [name for name in SLICE_PARAMETERS if f"{name}_{k}" not in p]
        if missing:
            raise MeasureError(f"slice {k} has no {', '.join(missing)}")
        found.append({name: p[f"{name}_{k}"] for name in SLICE_PARAMETERS})
    return found


def varactor_capacitance(p, v_tune):
    """The model's varactor slices at one tune voltage: each one's gate swing and swing-averaged capacitance."""
    base = p["base_amplitude_0"] + p["base_amplitude_slope"] * v_tune
    found = []
    for part in slices(p):
        cv = {name: part["cv_" + name] for name in CV_PARAMETERS}

        def cv_at(amplitude, cv=cv, v_gate=part["v_gate"]):
            return swing_average(lambda v: cv_tanh(v, v_tune, cv), v_gate, amplitude)

        amplitude = gate_amplitude(base, part["c_couple"], cv_at)
        found.append((amplitude, cv_at(amplitude)))
    return found


def tank_capacitance(p, v_tune):
    """Sum over the slices of each coupling capacitor in series with its varactor, C0 aside."""
    return sum(series(part["c_couple"], c_var) for part, (_, c_var) in zip(slices(p), varactor_capacitance(p, v_tune)))


def frequency(p, v_tune):
    """f = 1 / (2 pi sqrt(L (C0 + sum of Cc Cv / (Cc + Cv)))), the model's equation."""
    return 1 / (2 * math.pi * math.sqrt(p["l_tank"] * (p["c_fixed"] + tank_capacitance(p, v_tune))))


THRESHOLD_POINTS = ("threshold_low", "threshold", "threshold_high")


def threshold_dbm(p, freq_hz):
    """The divider's threshold S(f): straight lines in dB between the searched frequencies, held beyond them."""
    freqs = [p[f"{name}_hz"] for name in THRESHOLD_POINTS]
    levels = [p[f"{name}_dbm"] for name in THRESHOLD_POINTS]
    if not freqs[0] < freqs[1] < freqs[2]:
        raise MeasureError(f"threshold frequencies {freqs} are not rising")
    return float(np.interp(freq_hz, freqs, levels))
