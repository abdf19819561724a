import numpy as np
import pytest

from conftest import CASES
from fleqo import probes, saves, stress
from fleqo.benches import vco_balance
from fleqo.waves import MeasureError, Waves
from signals import sine, uneven_time

PAIR = CASES / "probes" / "circuits" / "pair.sp"
DECK = """pair
* saved vectors, written by make saves
.save old
* end of saved vectors
.control
tran 1p 1n
.endc
.end
"""


def pair_circuit(tmp_path):
    (tmp_path / "deck.sp").write_text("pair\nXdut in_p in_n out_p out_n vcc 0 pair\n.end\n")
    return stress.netlist(tmp_path, "deck.sp", [PAIR])


def test_every_device_net_once_without_substrate_or_ground(tmp_path):
    nets = probes.device_nets(pair_circuit(tmp_path), probes.EVERY)
    assert nets == sorted(["in_p", "in_n", "out_p", "out_n", "vcc", "xdut.bias", "xdut.drive",
                           "xdut.xleft.tail", "xdut.xright.tail"])


def test_extracted_cell_adds_flat_names(tmp_path):
    nets = probes.device_nets(pair_circuit(tmp_path), probes.EVERY, {"pair"})
    assert {"xdut.xleft.tail", "xdut.xleft_tail", "xdut.xright_tail"} <= set(nets)
    # a net one level down keeps its one name
    assert "xdut.bias" in nets and "xdut_bias" not in nets


def test_named_devices_only(tmp_path):
    nets = probes.device_nets(pair_circuit(tmp_path), (("half", ("xmtail",)),))
    assert nets == ["xdut.bias", "xdut.xleft.tail", "xdut.xright.tail"]
    with pytest.raises(MeasureError, match="holds no xqnone"):
        probes.device_nets(pair_circuit(tmp_path), (("half", ("xqnone",)),))


def test_block_is_renewed_between_its_markers():
    text = probes.with_saves(DECK, ["a", "b"])
    assert ".save a b\n" in text and ".save old" not in text
    assert text.count(probes.SAVES_BEGIN) == 1 and text.endswith(".end\n")
    assert probes.with_saves(text, ["a", "b"]) == text


@pytest.mark.parametrize("text", [DECK.replace(probes.SAVES_END, ""), DECK + probes.SAVES_BEGIN + "\n"])
def test_deck_without_one_pair_of_markers_fails(text):
    with pytest.raises(MeasureError, match="must hold one"):
        probes.with_saves(text, ["a"])


def test_empty_or_repeated_list_fails():
    with pytest.raises(MeasureError):
        probes.save_block([])
    with pytest.raises(MeasureError):
        probes.save_block(["a", "a"])


def test_every_deck_saves_what_its_post_script_reads(capsys):
    # A stale list means a circuit changed since make saves last ran
    assert saves.main(["saves", "--check"]) == 0, capsys.readouterr().err


def test_every_deck_bench_is_covered():
    assert {"div_sens", "vco_band", "chain", "vco_tx_mismatch", "tuning_curve", "div_free"} <= set(saves.benches())


def test_post_script_fails_on_an_unsaved_vector(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t = uneven_time(vco_balance.STOP, 20000)
    only_one_side = Waves(["time", "tx_p"], [t, sine(t, 25e9, 0.3)])
    monkeypatch.setattr(vco_balance, "load", lambda name, stop: only_one_side)
    with pytest.raises(MeasureError, match="no vector tx_n"):
        vco_balance.main()
