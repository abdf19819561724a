import pytest

from conftest import CASES
from fleqo import stress
from fleqo.probes import Circuit
from fleqo.waves import MeasureError

PROBES = CASES / "probes"
CELLS = {"pair": PROBES / "circuits" / "pair.sp"}


def circuit(case):
    return Circuit(PROBES / case, "xdut", CELLS)


def test_kick_on_a_net_passes(capsys):
    assert circuit("schematic").kicks(1) == ["xdut.xleft.tail"]
    assert "kick ikick on xdut.xleft.tail reaches 3 device terminals" in capsys.readouterr().out


def test_kick_on_a_stray_node_fails():
    # The schematic's name of an inner net is a node of its own once the cell is flat
    with pytest.raises(MeasureError, match="ikick on xdut.xleft.tail reaches no device"):
        circuit("stray").kicks(1)


def test_kick_count_is_checked():
    with pytest.raises(MeasureError, match="found 1 kicks"):
        circuit("schematic").kicks(2)


def test_extracted_kick_passes(capsys):
    assert circuit("extracted").kicks(1) == ["xdut.xleft_tail"]
    assert "reaches 3 device terminals" in capsys.readouterr().out


@pytest.mark.parametrize("case, net", [("schematic", "xdut.xright.tail"), ("extracted", "xdut.xright_tail")])
def test_inner_net_resolves(case, net, capsys):
    assert circuit(case).net("xdut.xright.tail") == net
    assert "reaches 3 device terminals" in capsys.readouterr().out


def test_net_of_the_cell_itself_keeps_its_name():
    assert circuit("extracted").net("xdut.bias") == "xdut.bias"
    assert circuit("extracted").net("out_n") == "out_n"


@pytest.mark.parametrize("case", ["schematic", "extracted"])
def test_missing_net_fails(case):
    with pytest.raises(MeasureError, match="xdut.xleft.base is no net"):
        circuit(case).net("xdut.xleft.base")


def test_bench_net_is_no_net_of_the_dut():
    with pytest.raises(MeasureError, match="no net of a device in xdut"):
        circuit("schematic").net("xdut.nothing")


def test_schematic_devices_resolve_by_name():
    tails = circuit("schematic").devices("xdut.*.xmtail", "sg13_lv_nmos")
    assert [(device.name, device.nets["d"], device.nets["s"]) for device in tails] == [
        ("xdut.xleft.xmtail", "xdut.xleft.tail", "0"), ("xdut.xright.xmtail", "xdut.xright.tail", "0")]


def test_extracted_devices_resolve_by_nets(capsys):
    tails = circuit("extracted").devices("xdut.*.xmtail", "sg13_lv_nmos")
    # X5 came out of the extraction with drain and source swapped, and keeps the schematic's sense
    assert [(device.name, device.nets["d"], device.nets["s"]) for device in tails] == [
        ("xdut.xleft.xmtail (xdut.x5)", "xdut.xleft_tail", "0"), ("xdut.xright.xmtail (xdut.x6)", "xdut.xright_tail", "0")]
    assert "probe xdut.xleft.xmtail is xdut.x5" in capsys.readouterr().out


def test_split_units_resolve_to_a_parallel_device(capsys):
    found = circuit("extracted").device("xdut.xright.xq2")
    assert found.name == "xdut.xright.xq2 (xdut.x2)" and found.nets["e"] == "xdut.xright_tail"
    assert "one of 2 in parallel" in capsys.readouterr().out


def test_bipolar_that_kept_its_name():
    assert circuit("extracted").device("xdut.xqout").nets["e"] == "xdut.drive"


def test_device_missing_from_both_fails():
    with pytest.raises(MeasureError, match="xdut.xleft.xq9 is no npn13G2 or MOS"):
        circuit("extracted").device("xdut.xleft.xq9")
    with pytest.raises(MeasureError, match="no sg13_lv_nmos of the schematic fits"):
        circuit("extracted").devices("xdut.*.xmdummy", "sg13_lv_nmos")


def test_device_lost_in_the_extraction_fails(tmp_path):
    cells = (PROBES / "extracted" / "cells.spice").read_text().replace("X6 xright_tail bias gnd", "X6 xright_tail vcc gnd")
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text((PROBES / "extracted" / "run.sp").read_text())
    with pytest.raises(MeasureError, match="xdut.xright.xmtail has no sg13_lv_nmos in this run"):
        Circuit(tmp_path, "xdut", CELLS).device("xdut.xright.xmtail")


def test_extracted_lines_are_all_read():
    elements = stress.netlist(PROBES / "extracted").elements
    wires = {element.name: element.nets for element in elements if element.name.startswith("xdut.cw")}
    assert len(wires) == 5 and wires["xdut.cw0"] == {"+": "0", "-": "xdut.xleft_tail"}
    assert {element.model for element in elements if element.name.startswith("xdut.")} == {"npn13g2", "sg13_lv_nmos", "rppd", ""}
    assert len(stress.devices(PROBES / "extracted")) == 8
