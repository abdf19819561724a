import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from fleqo import counter, sensitivity
from fleqo.sensitivity import SETTLED, bracketed_search, reading, search, stop_time
from fleqo.waves import MeasureError
from signals import sine, uneven_time

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "sensitivity"
FIN = 25e9


class Divider:
    """Stand-in for a run: divides from threshold upwards, and counts its calls."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.levels = []

    def __call__(self, level):
        self.levels.append(level)
        return level >= self.threshold


# search

@pytest.mark.parametrize("threshold", [-37.3, -50.6, -12.2])
def test_threshold_within_final_step(threshold):
    divider = Divider(threshold)
    found = search(divider, -64, 0, 6)
    assert threshold <= found <= threshold + 1.0
    assert len(divider.levels) == 7


def test_thresholds_in_both_orders():
    low, high = search(Divider(-45), -64, 0, 7), search(Divider(-19), -64, 0, 7)
    assert low == pytest.approx(-45, abs=0.5) and high == pytest.approx(-19, abs=0.5)
    assert low < high


def test_never_divides_gives_none():
    divider = Divider(10)
    assert search(divider, -64, 0, 6) is None
    assert divider.levels == [0]


def test_divides_at_bottom_gives_bottom():
    divider = Divider(-80)
    assert search(divider, -64, 0, 6) == -64
    assert divider.levels[-1] == -64


def garbled(level):
    if level < -20:
        raise MeasureError("garbled raw file")
    return True


@pytest.mark.parametrize("searched", [lambda divides: search(divides, -64, 0, 6), lambda divides: bracketed_search(divides, -37, 12, 4)])
def test_garbled_run_raises(searched):
    with pytest.raises(MeasureError):
        searched(garbled)


@pytest.mark.parametrize("low, high, steps", [(0, -64, 6), (-10, -10, 6), (-64, 0, 0), (-64, 0, 2.5)])
def test_bad_search_raises(low, high, steps):
    with pytest.raises(MeasureError):
        search(Divider(-30), low, high, steps)


# search from a bracket

@pytest.mark.parametrize("threshold", [-45.6, -31.2, -36.9])
def test_bracket_finds_the_threshold_in_five_runs(threshold):
    divider = Divider(threshold)
    found = bracketed_search(divider, -37.0, 12, 4)
    assert threshold <= found <= threshold + 1.5
    assert len(divider.levels) == 5
    assert divider.levels[0] == -25.0


def test_bracket_thresholds_in_both_orders():
    low = bracketed_search(Divider(-46), -37, 12, 4)
    high = bracketed_search(Divider(-30), -37, 12, 4)
    assert low == pytest.approx(-46, abs=1.5) and high == pytest.approx(-30, abs=1.5)
    assert low < high


def test_bracket_that_fails_at_its_top_widens_upwards():
    divider = Divider(-18.4)
    found = bracketed_search(divider, -37, 12, 4)
    assert -18.4 <= found <= -18.4 + 1.5
    assert divider.levels[:2] == [-25, -1]
    assert len(divider.levels) == len(set(divider.levels))


def test_bracket_that_passes_at_its_bottom_widens_downwards():
    divider = Divider(-55.3)
    found = bracketed_search(divider, -37, 12, 4)
    assert -55.3 <= found <= -55.3 + 1.5
    assert -49 in divider.levels
    assert len(divider.levels) == len(set(divider.levels))


def test_bracket_stops_at_the_range():
    assert bracketed_search(Divider(-80), -37, 12, 4) == -64
    divider = Divider(-0.5)
    assert -0.5 <= bracketed_search(divider, -37, 12, 4) <= 0


def test_bracket_never_divides_gives_none():
    divider = Divider(3)
    assert bracketed_search(divider, -37, 12, 4) is None
    assert divider.levels == [-25, -1, 0]


@pytest.mark.parametrize("centre, half, steps", [(-70, 12, 4), (5, 12, 4), (-37, 0, 4), (-37, 12, 0), (-37, 12, 1.5)])
def test_bad_bracket_raises(centre, half, steps):
    with pytest.raises(MeasureError):
        bracketed_search(Divider(-30), centre, half, steps)


# stop time

@pytest.mark.parametrize("fin", [10e9, 25e9, 50e9])
def test_stop_time_holds_eight_output_cycles(fin):
    stop = stop_time(fin)
    t = uneven_time(stop, int(stop * 4e12))
    output = sine(t, fin / 4, 0.3, phase_deg=137)
    edges = counter.rising_crossings(t, output, SETTLED, stop)
    assert len(edges) - 1 >= 8
    assert counter.frequency(t, output, SETTLED, stop, 8) == pytest.approx(fin / 4, rel=1e-4)


def test_fixed_three_nanoseconds_too_short_at_10_ghz():
    # Only 5 output cycles of 400 ps fit in 2 ns, so the old stop reads as a failure
    t = uneven_time(3e-9, 12000)
    assert counter.frequency(t, sine(t, 2.5e9, 0.3), SETTLED, 3e-9, 8) is None


def test_step_cap_scales_with_stop():
    assert sensitivity.step_cap(3e-9) == 20000
    assert sensitivity.step_cap(stop_time(10e9)) == pytest.approx(20000 * stop_time(10e9) / 3e-9, abs=1)


# lock test

def square(t, freq, phase_deg=0.0):
    return 0.3 * np.tanh(4 * np.cos(2 * np.pi * freq * t + np.radians(phase_deg)))


def window(fin=FIN):
    stop = stop_time(fin)
    return uneven_time(stop, int(stop * 4e12)), stop


def waves(ratio, fin=FIN, phase_deg=20.0):
    t, stop = window(fin)
    return t, sine(t, fin, 1e-3), square(t, fin / ratio, phase_deg), stop


def test_locked_quarter_rate_passes():
    t, v_in, v_out, stop = waves(4)
    ratio, drift, jitter, locked = reading(t, v_in, v_out, SETTLED, stop)
    assert ratio == pytest.approx(4, abs=1e-4)
    assert drift < 0.05 and jitter < 0.1
    assert locked


def test_noisy_lock_passes():
    # 3 degrees of random phase a cycle and no drift, as the kick gives a weak lock
    t, stop = window()
    cycle = np.floor(t * FIN / 4)
    noise = np.random.default_rng(5).uniform(-1.5, 1.5, int(cycle[-1]) + 1)[cycle.astype(int)]
    ratio, drift, jitter, locked = reading(t, sine(t, FIN, 1e-3), square(t, FIN / 4, 20 + noise), SETTLED, stop)
    assert 2 < jitter < 3.1 and drift < 1.5
    assert locked


@pytest.mark.parametrize("ratio", [3.9903, 4.0097, 3.9965])
def test_unlocked_inside_the_row_window_fails(ratio):
    t, v_in, v_out, stop = waves(ratio)
    measured, drift, _, locked = reading(t, v_in, v_out, SETTLED, stop)
    assert abs(measured - 4) < 0.01
    assert not locked

    # the output drifts |fin / fout - 4| input cycles, or 90 times that in degrees, each output cycle
    edges = counter.rising_crossings(t, v_out, SETTLED, stop)
    inside = np.sum((edges >= SETTLED + 1 / FIN) & (edges <= stop - 1 / FIN))
    assert drift == pytest.approx(90 * abs(ratio - 4) * (inside - 1), rel=0.15)


@pytest.mark.parametrize("ramp_deg, locked", [(5.0, False), (-5.0, False), (1.0, True)])
def test_drift_in_degrees_of_the_output(ramp_deg, locked):
    # the output's phase slides by ramp_deg across the window
    t, stop = window()
    phase = 20 + ramp_deg * (t - SETTLED) / (stop - SETTLED)
    _, drift, jitter, found = reading(t, sine(t, FIN, 1.0), square(t, FIN / 4, phase), SETTLED, stop)
    assert drift == pytest.approx(abs(ramp_deg), rel=0.15)
    assert jitter < 0.2 and found == locked


def test_jumping_phase_fails():
    # 16 degrees back and forth every cycle, with no drift
    t, stop = window()
    jumps = np.where(np.floor(t * FIN / 4) % 2 == 0, -8.0, 8.0)
    _, drift, jitter, locked = reading(t, sine(t, FIN, 1.0), square(t, FIN / 4, jumps), SETTLED, stop)
    assert drift < 2 and jitter == pytest.approx(16, abs=1)
    assert not locked


def test_divide_by_two_fails():
    t, v_in, v_out, stop = waves(2)
    ratio, drift, _, locked = reading(t, v_in, v_out, SETTLED, stop)
    assert ratio == pytest.approx(2, rel=1e-3) and drift is None and not locked


def test_flat_output_fails():
    t, v_in, _, stop = waves(4)
    assert reading(t, v_in, np.full_like(t, 1.9), SETTLED, stop) == (None, None, None, False)


def test_missing_input_raises():
    t, _, v_out, stop = waves(4)
    with pytest.raises(MeasureError):
        reading(t, np.zeros_like(t), v_out, SETTLED, stop)


# one run, with a stand-in for ngspice

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: stand-in", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{float(vectors[names[0]][point])!r}")
        lines += [f"\t{float(vectors[name][point])!r}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def stand_in(ratio, returncode=0, cut=1.0, garbled=False, said=""):
    def run(command, cwd, **_):
        text = (Path(cwd) / command[-1]).read_text()
        fin = float(re.search(r"^\.param fin=(\S+)", text, re.M)[1])
        stop = float(re.search(r"^tran \S+ (\S+)", text, re.M)[1])
        raw = Path(cwd) / re.search(r"^write (\S+)", text, re.M)[1]
        t = np.linspace(0, stop * cut, int(stop * 2e12))
        if garbled:
            raw.write_text("Title: stand-in\nNo. Points: 12\nValues:\n")
        else:
            write_raw(raw, {"time": t, "v(source_p)": sine(t, fin, 5e-3), "v(source_n)": -sine(t, fin, 5e-3),
                            "v(out_p)": 1.9 + square(t, fin / ratio), "v(out_n)": 1.9 - square(t, fin / ratio)})
        return SimpleNamespace(returncode=returncode, stdout=said, stderr="")
    return run


@pytest.fixture
def cell(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* stand-in header\n")
    netlist.write_text("* stand-in cells\n")
    return header, netlist


def test_run_divides_and_writes_its_files(tmp_path, cell, monkeypatch):
    monkeypatch.setattr(sensitivity.subprocess, "run", stand_in(4))
    assert sensitivity.divides_at(20e9, -30.5, tmp_path / "runs", *cell, log=None)
    written = sorted(path.name for path in (tmp_path / "runs").iterdir())
    assert written == ["sens_20ghz_m30.5000dbm.log", "sens_20ghz_m30.5000dbm.raw", "sens_20ghz_m30.5000dbm.sp"]


def test_run_unlocked_fails(tmp_path, cell, monkeypatch):
    monkeypatch.setattr(sensitivity.subprocess, "run", stand_in(3.9903))
    assert not sensitivity.divides_at(26.2e9, -56, tmp_path, *cell, log=None)


@pytest.mark.parametrize("broken", [{"returncode": 1}, {"cut": 0.8}, {"garbled": True},
                                    {"said": "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10"},
                                    {"said": "Error: unknown subckt: xdut in_p in_n out_p out_n vcc 0 div4"}])
def test_broken_run_raises(tmp_path, cell, monkeypatch, broken):
    monkeypatch.setattr(sensitivity.subprocess, "run", stand_in(4, **broken))
    with pytest.raises(MeasureError):
        sensitivity.divides_at(25e9, -20, tmp_path, *cell, log=None)


def test_missing_netlist_raises(tmp_path, cell, monkeypatch):
    monkeypatch.setattr(sensitivity.subprocess, "run", stand_in(4))
    with pytest.raises(MeasureError):
        sensitivity.divides_at(25e9, -20, tmp_path, cell[0], tmp_path / "absent.spice", log=None)


# deck

def test_deck_is_div_sens_at_this_level(cell):
    text = sensitivity.deck(10e9, -31.5, *cell, "run.raw")
    lines = text.splitlines()
    assert "../circuits/div4.sp" not in text
    assert lines[1] == f".include {cell[0].resolve()}" and lines[2] == f".include {cell[1].resolve()}"
    assert re.search(r"^Xdut in_p in_n out_p out_n vcc 0 div4$", text, re.M)
    assert re.search(r"^Ikick xdut\.half_p 0 .*trrandom", text, re.M)

    # the run's own level and frequency come last, so ngspice takes them
    params = [line for line in lines if line.startswith(".param fin=")]
    assert params[-1] == ".param fin=10000000000.0 pin_dbm=-31.5"
    stop = stop_time(10e9)
    assert f"tran 0.5p {stop!r} 0 1p" in lines
    assert f"stop after {sensitivity.step_cap(stop)}" in lines
    assert "set num_threads=1" in lines


def test_deck_takes_numpy_numbers(cell):
    assert sensitivity.deck(np.float64(25e9), np.float64(-20.0), *cell, "run.raw") == sensitivity.deck(25e9, -20.0, *cell, "run.raw")


def test_kick_on_the_cell():
    sensitivity.check_kick(ROOT / "circuits" / "div4.sp")
    with pytest.raises(MeasureError):
        sensitivity.check_kick(CASES / "no_half_p.spice")
