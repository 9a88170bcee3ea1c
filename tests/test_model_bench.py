# ============================================================================
# test_model_bench.py         Figures picked by the model bench
# ============================================================================
import math
import sys

import pytest

import model_bench
from bench_common import BenchError


# ----------------------------------------------------------------------------
# Worse code of the final cycle
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("low, high, worse", [
    (1.70, 2.00, 1.70),
    (2.00, 1.70, 1.70),
    (2.00, 2.35, 2.35),
    (2.35, 2.00, 2.35),
    (1.65, 2.38, 2.38),
    (2.38, 1.65, 2.38),
])
def test_worse_bandwidth_is_nearer_a_limit(low, high, worse):
    figures = {"bw_n8_band3_code_low_mhz": low, "bw_n8_band3_code_high_mhz": high}
    assert model_bench.worse_bandwidth(figures, "bw_n8_band3") == worse


def test_worse_bandwidth_outside_the_limits():
    figures = {"bw_n16_band11_code_low_mhz": 1.2, "bw_n16_band11_code_high_mhz": 2.0}
    assert model_bench.worse_bandwidth(figures, "bw_n16_band11") == 1.2


def test_worse_bandwidth_needs_both_codes():
    with pytest.raises(KeyError):
        model_bench.worse_bandwidth({"bw_n8_band3_code_low_mhz": 2.0}, "bw_n8_band3")


# ----------------------------------------------------------------------------
# Null count
# ----------------------------------------------------------------------------
def test_null_figures_known_answer():
    result = {"null_n16_kvp1_kvi1_crossings": 1, "null_n16_kvp1_kvi1_code": 17}
    assert model_bench.null_figures(result, 16) == {"null_crossings_n16": 1, "null_code_n16": 17}


def test_null_figures_missing_fails():
    with pytest.raises(BenchError):
        model_bench.null_figures({"null_n8_kvp1_kvi1_code": 17}, 8)


# ----------------------------------------------------------------------------
# Cold start runner
# ----------------------------------------------------------------------------
def fake_runner(tmp_path, monkeypatch, text, code, error=""):
    script = tmp_path / "fake_logic_bench.py"
    script.write_text(f"import sys\nsys.stdout.write({text!r})\nsys.stderr.write({error!r})\nsys.exit({code})\n")
    monkeypatch.setattr(model_bench, "LOGIC_BENCH", script)


def test_cold_start_reads_the_lock_time(tmp_path, monkeypatch):
    fake_runner(tmp_path, monkeypatch, "lock_time_us = 29.29\nband = 13\npcode = 16\n", 0)
    time_us, figures = model_bench.cold_start(tmp_path / "run", tmp_path / "table.csv", 8, {}, tmp_path / "b")
    assert time_us == pytest.approx(29.29)
    assert figures["band"] == 13


def test_cold_start_without_lock_returns_none(tmp_path, monkeypatch):
    fake_runner(tmp_path, monkeypatch, "lock_time_us = -1\nband = 3\n", 1, "error: the loop never locked\n")
    time_us, figures = model_bench.cold_start(tmp_path / "run", tmp_path / "table.csv", 4, {}, tmp_path / "b")
    assert time_us is None
    assert figures["band"] == 3


@pytest.mark.parametrize("text, code, error", [
    ("", 1, ""),
    ("band = 13\n", 0, ""),
    ("lock_time_us = nan\n", 0, ""),
    ("lock_time_us = 29.29\n", 1, "error: ring frequency out of range\n"),
    ("lock_time_us = -1\n", 1, "error: ring frequency out of range\nerror: the loop never locked\n"),
])
def test_cold_start_garbled_or_failed_raises(tmp_path, monkeypatch, text, code, error):
    fake_runner(tmp_path, monkeypatch, text, code, error)
    with pytest.raises(BenchError):
        model_bench.cold_start(tmp_path / "run", tmp_path / "table.csv", 8, {}, tmp_path / "b")
