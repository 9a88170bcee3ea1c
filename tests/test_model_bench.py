# ============================================================================
# test_model_bench.py         Figures picked by the model bench
# ============================================================================
from pathlib import Path

import pytest

import model_bench
from bench_common import BenchError

REST = model_bench.vco_sweep.VP_REST
CASES = Path(__file__).resolve().parent / "cases"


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


@pytest.mark.parametrize("values, worst", [
    ([2.0, 1.62], 1.62),
    ([1.62, 2.0], 1.62),
    ([2.37, 1.65], 2.37),
    ([1.65, 2.37], 2.37),
    ([2.0, 1.5, 2.5], 1.5),
    ([2.5, 2.0], 2.5),
])
def test_worst_band_is_nearest_a_limit_in_either_order(values, worst):
    assert model_bench.nearest_limit(values) == worst


def test_no_band_to_judge_fails():
    with pytest.raises(BenchError):
        model_bench.nearest_limit([])


def bandwidth_result(m, low, high, codes=(15, 16)):
    return {f"bw_trim_m{m}_p1_i1_low_mhz": low, f"bw_trim_m{m}_p1_i1_high_mhz": high,
            f"trim_m{m}_p1_i1_pcode_low": codes[0], f"trim_m{m}_p1_i1_pcode_high": codes[1],
            f"trim_m{m}_p1_i1_pcode": codes[1], f"bw_m{m}_c16_mhz": high}


def test_bandwidth_figures_take_the_modulus_of_n():
    result = {**bandwidth_result(4, 1.70, 1.90, (14, 15)), **bandwidth_result(8, 2.05, 2.30, (17, 18))}
    n8 = model_bench.bandwidth_figures(result, 8, 3)
    n16 = model_bench.bandwidth_figures(result, 16, 11)
    assert n8 == {"bw_n8_band3_code_low_mhz": 1.70, "bw_n8_band3_code_high_mhz": 1.90,
                  "trim_pcode_n8_band3_low": 14, "trim_pcode_n8_band3_high": 15, "bw_n8_band3_mhz": 1.70,
                  "trim_pcode_n8_band3": 15, "bw_n8_band3_pcode16_mhz": 1.90}
    assert n16["bw_n16_band11_mhz"] == 2.30 and n16["trim_pcode_n16_band11"] == 18


@pytest.mark.parametrize("missing", ["bw_trim_m8_p1_i1_high_mhz", "trim_m8_p1_i1_pcode", "bw_m8_c16_mhz"])
def test_bandwidth_figures_without_a_model_figure_fail(missing):
    result = bandwidth_result(8, 2.0, 2.1)
    del result[missing]
    with pytest.raises(BenchError):
        model_bench.bandwidth_figures(result, 16, 11)


# ----------------------------------------------------------------------------
# Judged bands and fit estimates
# ----------------------------------------------------------------------------
def corner_table(corner):
    import run_logic_bench
    return run_logic_bench.read_table(CASES / f"ring_table_{corner}.csv")


@pytest.mark.parametrize("corner, n, vmid, bands", [("ff", 16, 0.85, [11]), ("ss", 16, 0.85, [15]),
                                                     ("tt", 16, 0.88, [13, 14]), ("tt", 8, 0.89, [6, 7])])
def test_judged_bands_are_every_band_the_search_can_take(corner, n, vmid, bands):
    # at ff and M = 8 one count used to give band 11 or 12 (design review R16)
    assert model_bench.judged_bands(corner_table(corner), n, vmid) == bands


def test_judged_bands_without_a_band_fail():
    table = {key: value for key, value in corner_table("tt").items() if key[0] != 8}
    with pytest.raises(BenchError, match="band 8"):
        model_bench.judged_bands(table, 16, 0.85)


CURVE = {(6, 0.5, REST): 600.0, (6, 0.85, REST): 700.0, (6, 1.2, REST): 900.0, (6, 0.85, 0.95): 2000.0,
         (7, 0.85, REST): 800.0}


def test_estimates_follow_the_band_curve_at_rest():
    points = [(6, 0.95, REST), (6, 0.85, 0.95), (6, 0.75, REST), (6, 0.85, 0.75)]
    known = model_bench.estimates(CURVE, points)
    assert known == {(6, 0.95, REST): pytest.approx(700.0 + 0.1 * 200.0 / 0.35),
                     (6, 0.85, 0.95): pytest.approx(700.0), (6, 0.75, REST): pytest.approx(600.0 + 0.25 * 100.0 / 0.35),
                     (6, 0.85, 0.75): pytest.approx(700.0)}


@pytest.mark.parametrize("target, dropped", [(800.0, 0.95), (870.0, 0.75)])
def test_gain_points_keep_the_side_of_the_target(target, dropped):
    points = model_bench.vco_sweep.gain_points(14)
    kept = model_bench.lock_side(points, 836.5, target)
    assert sorted(set(points) - set(kept)) == [(14, dropped, REST)]
    assert (14, 0.85, 0.95) in kept and (14, 0.85, 0.75) in kept


def test_estimate_without_a_curve_fails():
    with pytest.raises(BenchError):
        model_bench.estimates(CURVE, [(7, 0.9, REST)])


# ----------------------------------------------------------------------------
# Reset pulse
# ----------------------------------------------------------------------------
def test_reset_run_ends_after_the_aligned_cycle(tmp_path, monkeypatch):
    seen = {}

    def run(body, folder, corner, params, name, require):
        seen["text"] = body.read_text()
        return {"reset_ps": 131.95}

    monkeypatch.setattr(model_bench.spice, "run", run)
    assert model_bench.fit_reset(tmp_path) == {"reset_ps": 131.95}
    text = seen["text"]
    assert text.count(".tran ") == 1 and ".tran 1p 25n 0 10p" in text
    assert "from=20.5n to=25n" in text and "xdut" in text and text.count(".control") == 1


@pytest.mark.parametrize("value", [0.0, -5.0, float("nan")])
def test_reset_pulse_that_is_not_positive_fails(tmp_path, monkeypatch, value):
    monkeypatch.setattr(model_bench.spice, "run", lambda *args, **kwargs: {"reset_ps": value})
    with pytest.raises(BenchError):
        model_bench.fit_reset(tmp_path)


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
