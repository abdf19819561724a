import os

import pytest

from fleqo import runtimes


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_deck_and_command_runs(tmp_path):
    touch(tmp_path / "spec/div_sens/tt/run.sp", 1000)
    touch(tmp_path / "spec/div_sens/tt/run.log", 1020)
    touch(tmp_path / "spec/div_sens/tt/post.log", 1023)
    touch(tmp_path / "spec/model/tt/command.log.cmd", 2000)
    touch(tmp_path / "spec/model/tt/command.log", 2240)
    found = {folder.relative_to(tmp_path).as_posix(): seconds for folder, seconds in runtimes.runs(tmp_path)}
    assert found == {"spec/div_sens/tt": 23, "spec/model/tt": 240}


def test_a_run_without_its_log_fails(tmp_path):
    touch(tmp_path / "spec/model/tt/command.log.cmd", 2000)
    with pytest.raises(FileNotFoundError):
        runtimes.runs(tmp_path)
    touch(tmp_path / "spec/model/tt/command.log", 2010)
    touch(tmp_path / "spec/chain/tt/run.sp", 1000)
    with pytest.raises(FileNotFoundError):
        runtimes.runs(tmp_path)
