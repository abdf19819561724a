import itertools
import shutil

import numpy as np
import pytest

from conftest import CASES
from fleqo.stress import devices, in_cell, netlist, settled_extreme, worst
from fleqo.waves import MeasureError, Waves, read_raw

FLAT = {
    "xdut.x1.xq1": ("npn13g2", ["xdut.mid", "in", "xdut.x1.tail", "0"]),
    "xdut.x1.xvara": ("sg13_lv_nmos", ["xdut.mid", "xdut.x1.bias", "0", "0"]),
    "xdut.x2.xq1": ("npn13g2", ["out", "xdut.mid", "xdut.x2.tail", "0"]),
    "xdut.x2.xvara": ("sg13_lv_nmos", ["out", "xdut.x2.bias", "0", "0"]),
    "xdut.xm1": ("sg13_lv_nmos", ["out", "xdut.mid", "0", "0"]),
    "xsink.xqsink": ("npn13g2", ["out", "xsink.bias", "xsink.emit", "0"]),
}
NETS = ["in", "out", "xdut.mid", "xdut.x1.tail", "xdut.x1.bias", "xdut.x2.tail", "xdut.x2.bias", "xsink.bias", "xsink.emit"]


def synthetic(levels, times=np.array([0.0, 1e-9, 2e-9])):
    """Waves holding v(net) = levels[net] at the middle point only, zero elsewhere."""
    columns = [times]
    for net in NETS:
        column = np.zeros_like(times)
        column[1] = levels.get(net, 0.0)
        columns.append(column)
    return Waves(["time"] + [f"v({net})" for net in NETS], columns)


def test_flattened_devices():
    found = {device.name: (device.model, list(device.nets.values())) for device in devices(CASES / "stress")}
    assert found == FLAT


def test_nets_match_ngspice_names(tmp_path, ngspice):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "stress", folder)
    ngspice((folder / "run.sp").read_text(), folder)
    waves = read_raw(folder / "run.raw")
    result = worst(folder, waves)

    def v(net):
        return np.zeros_like(waves.time) if net == "0" else waves[net]

    def largest(candidates):
        name, trace = max(candidates, key=lambda item: item[1].max())
        k = int(np.argmax(trace))
        return trace[k], name, waves.time[k]

    vce = [(name, v(nets[0]) - v(nets[2])) for name, (model, nets) in FLAT.items() if model == "npn13g2"]
    mos = [(name, np.abs(v(a) - v(b))) for name, (model, nets) in FLAT.items() if model != "npn13g2"
           for a, b in itertools.combinations(nets, 2)]
    varactors = [(name, trace) for name, trace in mos if ".xvar" in name]
    assert result["vce_max"] == pytest.approx(largest(vce), abs=1e-12)
    assert result["vmos_max"] == pytest.approx(largest(mos), abs=1e-12)
    assert result["vvar_max"] == pytest.approx(largest(varactors), abs=1e-12)
    assert result["vce_max"][0] > 1.0


def test_worst_collector_emitter_in_both_orders():
    first = worst(CASES / "stress", synthetic({"xdut.mid": 1.5, "xdut.x1.tail": 0.2, "out": 1.2}))
    assert first["vce_max"] == (pytest.approx(1.3), "xdut.x1.xq1", 1e-9)
    second = worst(CASES / "stress", synthetic({"xdut.mid": 1.3, "out": 1.6, "xdut.x2.tail": 0.1, "xsink.emit": 0.4}))
    assert second["vce_max"] == (pytest.approx(1.5), "xdut.x2.xq1", 1e-9)


def test_collector_emitter_keeps_its_sign():
    # An emitter above its collector is no collector-emitter stress
    result = worst(CASES / "stress", synthetic({"xdut.x1.tail": 1.8, "xdut.mid": 0.3, "out": 0.5, "xsink.emit": 0.45}))
    assert result["vce_max"][:2] == (pytest.approx(0.5), "xdut.x2.xq1")


def test_worst_mos_voltage_in_both_orders():
    # Gate above drain on the first varactor, then drain above gate on the pull-down
    first = worst(CASES / "stress", synthetic({"xdut.x1.bias": 1.4, "xdut.mid": 0.2, "out": 0.3}))
    assert first["vmos_max"] == (pytest.approx(1.4), "xdut.x1.xvara", 1e-9)
    second = worst(CASES / "stress", synthetic({"xdut.x1.bias": -0.5, "xdut.mid": -0.8, "out": 0.7}))
    assert second["vmos_max"] == (pytest.approx(1.5), "xdut.xm1", 1e-9)
    assert second["vvar_max"] == (pytest.approx(0.8), "xdut.x1.xvara", 1e-9)


def test_varactors_only_in_vvar():
    result = worst(CASES / "stress", synthetic({"out": 1.9, "xdut.x2.bias": 1.9, "xdut.mid": -0.2, "xdut.x1.bias": 0.6}))
    assert result["vmos_max"] == (pytest.approx(2.1), "xdut.xm1", 1e-9)
    assert result["vvar_max"] == (pytest.approx(1.9), "xdut.x2.xvara", 1e-9)


def test_no_varactor_gives_none(tmp_path):
    (tmp_path / "run.sp").write_text("* plain\n.include cells.spice\nXamp in out vcc 0 lone\n.end\n")
    (tmp_path / "cells.spice").write_text(".subckt lone in out vcc gnd\nXQ1 out in gnd gnd npn13G2\n.ends\n")
    times = np.array([0.0, 1e-9])
    waves = Waves(["time", "v(in)", "v(out)"], [times, np.array([0.9, 0.9]), np.array([1.0, 1.7])])
    result = worst(tmp_path, waves)
    assert result["vce_max"] == (pytest.approx(1.7), "xamp.xq1", 1e-9)
    assert result["vmos_max"] is None and result["vvar_max"] is None


def test_missing_node_fails():
    waves = Waves(["time", "v(out)"], [np.array([0.0, 1e-9]), np.array([1.0, 1.1])])
    with pytest.raises(MeasureError, match="no vector"):
        worst(CASES / "stress", waves)


def test_broken_netlists_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        devices(tmp_path)
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\n")
    with pytest.raises(MeasureError, match="missing"):
        devices(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt open a b\nXQ1 a b 0 0 npn13G2\n")
    with pytest.raises(MeasureError, match="no .ends"):
        devices(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt short a b\nXQ1 a b 0 npn13G2\n.ends\n")
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\nX1 p q short\n")
    with pytest.raises(MeasureError, match="3 nets"):
        devices(tmp_path)
    (tmp_path / "run.sp").write_text("* deck\nX1 p q mystery\n")
    with pytest.raises(MeasureError, match="mystery"):
        devices(tmp_path)


def test_kit_model_lines_are_not_read(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "pads.lib").write_text(".subckt bondpad p\nXbad p 0 0 0 npn13G2\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    (tmp_path / "run.sp").write_text(
        f"* deck\n.lib {kit}/corner.lib hbt_typ\n.include {kit}/pads.lib\nXQ1 c b 0 0 npn13G2\n")
    assert [device.name for device in devices(tmp_path)] == ["xq1"]


def test_file_names_keep_their_case(tmp_path):
    (tmp_path / "Cells").mkdir()
    (tmp_path / "Cells" / "Amp.SPICE").write_text(".SUBCKT Amp IN OUT\nXQ1 OUT IN 0 0 npn13G2\n.ENDS\n")
    (tmp_path / "run.sp").write_text("* deck\n.INCLUDE Cells/Amp.SPICE\nXDUT A B AMP\n")
    assert [(device.name, device.nets["c"]) for device in devices(tmp_path)] == [("xdut.xq1", "b")]


def test_gnd_is_ground_even_as_a_port(tmp_path):
    (tmp_path / "run.sp").write_text(
        "* deck\n.subckt cell in gnd\nXQ1 in in gnd 0 npn13G2\nXQ2 in in sub gnd npn13G2\n.ends\nX1 a c cell\n")
    nets = [device.nets for device in devices(tmp_path)]
    assert nets == [{"c": "a", "b": "a", "e": "0", "bn": "0"}, {"c": "a", "b": "a", "e": "x1.sub", "bn": "0"}]


def test_unknown_elements_fail(tmp_path):
    # A bare Q or M line would escape the stress figures, so it is refused
    for line in ("Q1 c b 0 npnmodel", "M1 d g 0 0 nmosmodel", "D1 a 0 dmodel"):
        (tmp_path / "run.sp").write_text(f"* deck\n.subckt cell a c\n{line}\n.ends\nX1 a c cell\n")
        with pytest.raises(MeasureError, match="element that we don't read"):
            devices(tmp_path)


def test_ideal_elements_are_read(tmp_path):
    (tmp_path / "run.sp").write_text(
        "* deck\n.subckt cell a c gnd\nCw0 a gnd 1.5e-15\nRw1 a c 2\nE1 c gnd a gnd 2\nBload c gnd i=v(a)*1m\n.ends\n"
        "X1 in out 0 cell\nVin in 0 dc 1\nIkick out 0 dc 0 trrandom(2 5p 0 1u 0)\n")
    found = {element.name: element.nets for element in netlist(tmp_path).elements}
    assert found == {
        "x1.cw0": {"+": "in", "-": "0"}, "x1.rw1": {"+": "in", "-": "out"},
        "x1.e1": {"+": "out", "-": "0", "c+": "in", "c-": "0"}, "x1.bload": {"+": "out", "-": "0"},
        "vin": {"+": "in", "-": "0"}, "ikick": {"+": "out", "-": "0"}}
    assert devices(tmp_path) == []


def test_passive_terminals_are_counted(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\nXR1 a b rppd w=1u l=1u\n")
    with pytest.raises(MeasureError, match="has 2 nets, not 3"):
        netlist(tmp_path)


def test_devices_of_a_cell_and_settled_extremes():
    circuit = netlist(CASES / "stress")
    found = in_cell(circuit, circuit.instances["xdut.x1"][0], ["xq1"])
    assert [device.name for device in found] == ["xdut.x1.xq1", "xdut.x2.xq1"]
    with pytest.raises(MeasureError):
        in_cell(circuit, circuit.instances["xdut.x1"][0], ["xq9"])
    with pytest.raises(MeasureError):
        in_cell(circuit, "no_such_cell", ["xq1"])

    times = np.linspace(0, 4e-9, 401)
    early = np.where(times < 1e-9, 2.0, 1.0) + 0.1 * np.sin(2 * np.pi * 1e9 * times)
    waves = Waves(["time", "v(a)", "v(b)"], [times, early, 0 * times + 0.2])
    pair = [(found[0], "a", "b"), (found[1], "b", "a")]
    value, device, _ = settled_extreme(waves, pair, 2e-9, 4e-9, True)
    assert (value, device) == (pytest.approx(0.9, abs=1e-3), "xdut.x1.xq1")
    value, device, _ = settled_extreme(waves, pair, 0, 4e-9, True)
    assert value == pytest.approx(1.9, abs=2e-3)
    value, device, _ = settled_extreme(waves, pair, 2e-9, 4e-9, False)
    assert (value, device) == (pytest.approx(-0.9, abs=1e-3), "xdut.x2.xq1")
    with pytest.raises(MeasureError):
        settled_extreme(waves, pair, 5e-9, 6e-9, True)
