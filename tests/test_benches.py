import re

import pytest

from fleqo.benches import emit, emit_where, run_folder
from fleqo.waves import MeasureError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def test_emit_prints_six_digits(capsys):
    emit("f_min_ghz", 23.456789012)
    emit("ratio", 4.0)
    assert capsys.readouterr().out == "f_min_ghz = 23.4568\nratio = 4\n"


def test_emit_skips_none(capsys):
    emit("ratio", None)
    emit_where("vce_max_v", None, None, None)
    assert capsys.readouterr().out == ""


def test_emit_refuses_nan_and_bad_names():
    with pytest.raises(MeasureError):
        emit("swing_mv", float("nan"))
    with pytest.raises(MeasureError):
        emit("swing mv", 1.0)


def test_where_line_is_no_figure(capsys):
    emit_where("vce_max_v", 1.52, "xdut.xinput.xq1", 0.123e-9)
    line = capsys.readouterr().out
    assert line == "vce_max_v at 0.123 ns on xdut.xinput.xq1\n"
    assert not FIGURE.match(line)


def test_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder() == tmp_path
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasureError):
        run_folder()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasureError):
        run_folder()
