# ============================================================================
# test_bench_times.py         CPU times read from signoff's command logs
# ============================================================================
import pytest

import bench_times
from bench_times import TimesError


def log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_minutes_and_seconds(tmp_path):
    log(tmp_path, "model", "tt", "bw = 2\ncpu_minutes = 12.5\n")
    log(tmp_path, "model", "ss", "cpu_minutes = 3\n")
    log(tmp_path, "vco", "tt", "points = 54\ncpu_s = 405\n")
    times = bench_times.bench_times(tmp_path / "spec")
    assert times == {"model": {"tt": 12.5, "ss": 3.0}, "vco": {"tt": pytest.approx(6.75)}}


def test_last_line_taken(tmp_path):
    log(tmp_path, "logic", "tt", "cpu_s = 60\nbuild_cpu_s = 83\ncpu_s = 120\n")
    assert bench_times.bench_times(tmp_path / "spec")["logic"]["tt"] == pytest.approx(2.0)


def test_corners_in_order(tmp_path):
    for corner, minutes in (("ff", 3), ("tt", 1), ("ss", 2)):
        log(tmp_path, "loop", corner, f"cpu_minutes = {minutes}\n")
    times = bench_times.bench_times(tmp_path / "spec")
    assert list(times["loop"]) == ["tt", "ss", "ff"]
    text = bench_times.table(times)
    assert text.index("tt") < text.index("ss") < text.index("ff")
    assert "| loop  | 1.0 | 2.0 | 3.0 |" in text


def test_samples_added_under_their_corner(tmp_path):
    log(tmp_path, "phases", "tt_sample_1", "cpu_minutes = 1.25\n")
    log(tmp_path, "phases", "tt_sample_2", "cpu_minutes = 0.5\n")
    log(tmp_path, "phases", "ss_sample_1", "cpu_minutes = 2\n")
    log(tmp_path, "vco", "ss", "cpu_minutes = 4\n")
    samples = {}
    times = bench_times.bench_times(tmp_path / "spec", samples)
    assert times == {"phases": {"tt": pytest.approx(1.75), "ss": 2.0}, "vco": {"ss": 4.0}}
    assert samples == {"phases": {"tt": 2, "ss": 1}}
    text = bench_times.table(times, samples)
    assert "1.8 (2 samples)" in text and "2.0 (1 sample)" in text
    assert "| vco    | no run" in text


def test_garbled_sample_log_fails(tmp_path):
    log(tmp_path, "phases", "tt_sample_1", "cpu_minutes = 1\n")
    log(tmp_path, "phases", "tt_sample_2", "cpu_minutes = one\n")
    with pytest.raises(TimesError):
        bench_times.bench_times(tmp_path / "spec")


def test_corner_not_run_shown(tmp_path):
    log(tmp_path, "loop", "tt", "cpu_minutes = 20\n")
    log(tmp_path, "loop", "ss", "cpu_minutes = 30\n")
    log(tmp_path, "lms", "tt", "cpu_minutes = 12\n")
    text = bench_times.table(bench_times.bench_times(tmp_path / "spec"))
    assert "| lms   | 12.0 | no run |" in text


def test_log_without_cpu_fails(tmp_path):
    log(tmp_path, "model", "ff", "error: no edge through to up/up_b in the record\n")
    with pytest.raises(TimesError, match="no cpu_minutes"):
        bench_times.bench_times(tmp_path / "spec")


def test_garbled_cpu_line_fails(tmp_path):
    log(tmp_path, "model", "tt", "cpu_minutes = twelve\n")
    with pytest.raises(TimesError, match="unreadable"):
        bench_times.bench_times(tmp_path / "spec")


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(TimesError):
        bench_times.bench_times(tmp_path / "spec")


def test_missing_run_fails(tmp_path):
    with pytest.raises(TimesError, match="no bench folders"):
        bench_times.bench_times(tmp_path / "spec")
