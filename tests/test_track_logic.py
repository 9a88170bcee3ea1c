# ============================================================================
# test_track_logic.py         Report parser and one run of the tracking testbench
# ============================================================================
import subprocess
import sys

import pytest

import track_logic


def test_clean_report(cases):
    checks = track_logic.parse((cases / "track_logic_clean.txt").read_text())
    assert checks == {"reset_track_register": (1, 1), "count_after_16_down": (-5, -5), "limit_high_4096": (1, 1)}


def test_failures_kept_with_values(cases):
    checks = track_logic.parse((cases / "track_logic_two_fail.txt").read_text())
    assert checks["up_spacing_min"] == (8, 16)
    assert checks["count_after_16_down"] == (5, -5)
    assert checks["reset_track_register"] == (1, 1)


@pytest.mark.parametrize("name", ["track_logic_no_end.txt", "track_logic_garbled.txt",
                                  "track_logic_wrong_total.txt", "track_logic_false_pass.txt"])
def test_bad_report_fails(cases, name):
    with pytest.raises(track_logic.TrackTestError):
        track_logic.parse((cases / name).read_text())


def test_missing_report_fails():
    with pytest.raises(track_logic.TrackTestError):
        track_logic.parse("")


def test_repeated_check_fails(cases):
    text = (cases / "track_logic_clean.txt").read_text()
    text = text.replace("track_tb: checks", "track_tb: pass limit_high_4096 found 1 expected 1\ntrack_tb: checks")
    with pytest.raises(track_logic.TrackTestError):
        track_logic.parse(text)


def test_compile_failure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(track_logic, "BENCH", tmp_path / "missing.sv")
    with pytest.raises(track_logic.TrackTestError):
        track_logic.run(tmp_path)


def test_real_run(tmp_path):
    result = subprocess.run([sys.executable, str(track_logic.ROOT / "scripts" / "track_logic.py"),
                             "--workdir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert int(figures["track_checks"]) == 63
    assert int(figures["track_failures"]) >= 0
