import numpy as np
import pytest

from fleqo.benches import vco_startup, vco_startup_seeds as seeds
from fleqo.waves import MeasureError, read_raw


def test_numbers_with_scale_letters():
    assert seeds.number("2p") == pytest.approx(2e-12)
    assert seeds.number("8u") == pytest.approx(8e-6)
    assert seeds.number("1e-12") == pytest.approx(1e-12)
    assert seeds.number("15") == 15
    with pytest.raises(MeasureError):
        seeds.number("8 micro")


def test_kick_of_the_shared_loads():
    index, head, step, rms = seeds.kick_of(seeds.LOADS.read_text().splitlines())
    assert head.split() == ["Ikick", "xcore.base_p", "0"]
    assert step == pytest.approx(2e-12) and rms == pytest.approx(8e-6)
    assert seeds.LOADS.read_text().splitlines()[index].startswith("Ikick")


def test_kick_must_be_there_once_and_of_type_2():
    line = "Ikick xcore.base_p 0 dc 0 trrandom(2 2p 0 8u 0)"
    assert seeds.kick_of(["* loads", line])[2:] == (pytest.approx(2e-12), pytest.approx(8e-6))
    with pytest.raises(MeasureError, match="one kick"):
        seeds.kick_of(["* loads", "R1 a b 1k"])
    with pytest.raises(MeasureError, match="one kick"):
        seeds.kick_of([line, line.replace("Ikick", "Ikick2")])
    with pytest.raises(MeasureError, match="one kick"):
        seeds.kick_of(["Ikick xcore.base_p 0 dc 0 trrandom(1 2p 0 8u 0)"])
    with pytest.raises(MeasureError, match="positive"):
        seeds.kick_of(["Ikick xcore.base_p 0 dc 0 trrandom(2 2p 0 0 0)"])


def test_kick_values_are_seeded_and_sized():
    first = seeds.kick_values(1, 20000, 8e-6)
    assert np.array_equal(first, seeds.kick_values(1, 20000, 8e-6))
    assert not np.array_equal(first[:50], seeds.kick_values(2, 50, 8e-6))
    assert np.std(first) == pytest.approx(8e-6, rel=0.02)
    assert abs(np.mean(first)) < 0.05 * 8e-6
    # the legacy generator's stream is frozen, so seed 1 always starts here
    assert first[0] == pytest.approx(8e-6 * 1.6243453636632417)


def test_kick_line_through_ngspice(ngspice):
    values = [3e-6, -5e-6, 1e-6, 7e-6, -2e-6]
    lines = seeds.kick_line("Ikick 0 a", values, 2e-12)
    assert lines[0] == "Ikick 0 a pwl(" and lines[-1] == "+ )"
    deck = "\n".join(["pwl check", *lines, "R1 a 0 1", ".control", "set num_threads=1",
                      "tran 0.1p 8p 0 0.1p", "write pwl.raw", ".endc", ".end"])
    folder = ngspice(deck)
    waves = read_raw(folder / "pwl.raw")
    for k, value in enumerate(values):
        assert np.interp(k * 2e-12, waves.time, waves["a"]) == pytest.approx(value, abs=1e-9)
    # straight between the values
    assert np.interp(3e-12, waves.time, waves["a"]) == pytest.approx(-2e-6, abs=1e-9)


def test_deck_carries_the_bench_with_its_kick_replaced(tmp_path):
    deck = seeds.startup_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 3, "startup_seed_3.raw")
    lines = deck.splitlines()
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert "trrandom" not in deck
    assert sum(line.startswith("Ikick ") for line in lines) == 1
    assert "write startup_seed_3.raw" in lines and "write vco_startup.raw" not in lines
    assert "stop after 30000" in lines and "tran 0.5p 4n 0 0.5p" in lines
    includes = [line.split(None, 1)[1] for line in lines if line.lower().startswith(".include")][2:]
    assert includes and all(path.startswith("/") and path.endswith("div_input.sp") for path in includes)

    # the PWL reaches the end of the run, one value a step of the seed's stream
    start = lines.index(next(line for line in lines if line.startswith("Ikick ")))
    words = " ".join(line[1:] for line in lines[start + 1:] if line.startswith("+")).replace(")", "").split()
    times, values = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    assert times[-1] >= vco_startup.STOP
    assert np.allclose(np.diff(times), 2e-12)
    assert np.allclose(values, seeds.kick_values(3, len(values), 8e-6), rtol=1e-5)


def test_environment_must_be_set(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_KICK_SEED"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="not set"):
        seeds.environment()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    for told, seed in (("7", 7), ("12.0", 12)):
        monkeypatch.setenv("SIGNOFF_KICK_SEED", told)
        assert seeds.environment()[3] == seed
    for told in ("0", "2.5", "seven", "-3"):
        monkeypatch.setenv("SIGNOFF_KICK_SEED", told)
        with pytest.raises(MeasureError, match="not a seed"):
            seeds.environment()


def test_kick_must_reach_a_device(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt core e gnd\nXQ1 base base e gnd npn13G2 Nx=2\nR1 base gnd 1k\n.ends\n")
    (tmp_path / "good.sp").write_text("* deck\n.include cells.spice\nXcore 0 0 core\nIkick xcore.base 0 pwl(0 0 2p 1u)\n")
    seeds.check_kick(tmp_path, "good.sp")
    (tmp_path / "stray.sp").write_text("* deck\n.include cells.spice\nXcore 0 0 core\nIkick xcore.bass 0 pwl(0 0 2p 1u)\n")
    with pytest.raises(MeasureError, match="reaches no device"):
        seeds.check_kick(tmp_path, "stray.sp")
    (tmp_path / "twice.sp").write_text("* deck\n.include cells.spice\nXcore 0 0 core\nIkick xcore.base 0 dc 0\nIkick2 xcore.base 0 dc 0\n")
    with pytest.raises(MeasureError, match="2 kicks"):
        seeds.check_kick(tmp_path, "twice.sp")
