# ============================================================================
# test_logic_reset.py         Report parser and one run of the reset test
# ============================================================================
import subprocess
import sys

import pytest

import logic_reset


def test_known_answer(cases):
    assert logic_reset.parse((cases / "logic_reset_two_unknown.txt").read_text()) == 2


def test_clean_report(cases):
    assert logic_reset.parse((cases / "logic_reset_clean.txt").read_text()) == 0


@pytest.mark.parametrize("name", ["logic_reset_no_end.txt", "logic_reset_short_list.txt",
                                  "logic_reset_garbled.txt", "logic_reset_no_relock.txt",
                                  "logic_reset_no_up_pulse.txt", "logic_reset_no_down_pulse.txt"])
def test_bad_report_fails(cases, name):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.parse((cases / name).read_text())


def test_missing_report_fails():
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.parse("")


def test_repeated_count_fails(cases):
    text = (cases / "logic_reset_clean.txt").read_text()
    text = text.replace("logic_reset: done", "logic_reset: samples = 10\nlogic_reset: done")
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.parse(text)


def test_compile_failure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_reset, "BENCH", tmp_path / "missing.sv")
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.run(tmp_path)


def test_real_run(tmp_path):
    result = subprocess.run([sys.executable, str(logic_reset.ROOT / "scripts" / "logic_reset.py"),
                             "--workdir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("reset_unknowns = ")
    assert int(lines[0].split("=")[1]) >= 0
    assert "lock_rises = 2" in (tmp_path / "vvp.log").read_text()
