import re
import shutil

import numpy as np
import pytest

from conftest import CASES
from fleqo import stress
from fleqo.benches import supply_sweep
from fleqo.waves import SWEEP, MeasureError, Waves, read_raw, read_sweep

SWEEP_CONTROL = """.control
set num_threads=1
dc Vcc 0 2.625 0.025
write supply_sweep.raw
.endc
.end
"""


@pytest.fixture
def swept(tmp_path, ngspice):
    """The stress case with its supply swept at DC, run by ngspice."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / "stress", folder)
    deck = (folder / "run.sp").read_text()
    deck = deck[:deck.index(".control")] + SWEEP_CONTROL
    (folder / "run.sp").write_text(deck)
    ngspice(deck, folder)
    return folder


def figures_of(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_sweep_read_from_ngspice(swept):
    waves = read_sweep(swept / "supply_sweep.raw")
    assert waves.scale_name == SWEEP
    np.testing.assert_allclose(waves.scale, np.arange(106) * 0.025, atol=1e-9)
    np.testing.assert_allclose(waves["vcc"], waves.scale, atol=1e-12)
    # the first stage's bias divider, 3 kohm over 1 kohm beside the 50 kohm gate stand-in
    bottom = 1 / (1 / 1e3 + 1 / 50e3)
    np.testing.assert_allclose(waves["xdut.x1.bias"], waves.scale * bottom / (3e3 + bottom), rtol=1e-6, atol=1e-9)
    with pytest.raises(MeasureError, match="no time"):
        waves.time
    with pytest.raises(MeasureError, match="no transient"):
        read_raw(swept / "supply_sweep.raw")


def test_transient_is_no_sweep(tmp_path, ngspice):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "stress", folder)
    ngspice((folder / "run.sp").read_text(), folder)
    with pytest.raises(MeasureError, match="no DC sweep"):
        read_sweep(folder / "run.raw")


def test_figures_match_the_devices(swept, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(swept))
    assert supply_sweep.main() == 0
    out = capsys.readouterr().out
    figures = figures_of(out)

    waves = read_sweep(swept / "supply_sweep.raw")
    npn = [device for device in stress.devices(swept) if device.model == "npn13g2"]

    def v(net):
        return np.zeros_like(waves.scale) if net == "0" else waves[net]

    vce = {device.name: v(device.nets["c"]) - v(device.nets["e"]) for device in npn}
    name = max(vce, key=lambda key: vce[key].max())
    assert figures["vce_max_v"] == pytest.approx(vce[name].max(), abs=1e-5)
    level = waves.scale[int(np.argmax(vce[name]))]
    assert re.search(rf"vce_max_v at vcc {level:.3f} V on {re.escape(name)}", out)
    assert figures["vce_max_v"] > 1.0
    assert {"vvar_max_v", "vmos_max_v"} <= set(figures)


def test_worst_point_of_a_sweep_in_both_orders():
    levels = np.array([0.0, 1.0, 2.0])
    for first, second, where in ((1.4, 0.9, 1.0), (0.9, 1.4, 2.0)):
        mid = np.array([0.0, first, second])
        waves = Waves([SWEEP, "v(xdut.mid)", "v(in)"], [levels, mid, 0 * levels], scale=SWEEP)
        device = stress.Device("xq", "npn13g2", {"c": "xdut.mid", "b": "in", "e": "0", "bn": "0"})
        assert stress._largest(waves, [(device, "xdut.mid", "0")], False) == (pytest.approx(1.4), "xq", where)


def test_levels_must_cover_the_range():
    supply_sweep.check_levels(np.arange(106) * 0.025)
    with pytest.raises(MeasureError, match="not from 0"):
        supply_sweep.check_levels(np.arange(80) * 0.025)
    with pytest.raises(MeasureError, match="not from 0"):
        supply_sweep.check_levels(0.5 + np.arange(86) * 0.025)
    with pytest.raises(MeasureError, match="step of 50.0 mV"):
        supply_sweep.check_levels(np.concatenate((np.arange(50) * 0.025, 1.275 + np.arange(55) * 0.025)))


def test_sweep_going_down_fails():
    levels = np.array([0.0, 1.0, 0.5])
    with pytest.raises(MeasureError, match="backwards"):
        Waves([SWEEP, "v(a)"], [levels, levels], scale=SWEEP)
