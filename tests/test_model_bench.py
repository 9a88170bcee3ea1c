# ============================================================================
# test_model_bench.py         Figures picked by the model bench
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

import model_bench
from bench_common import BenchError

# model/ is on the path once model_bench is imported
import band_search  # noqa: E402
import run_model  # noqa: E402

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
    return band_search.read_table(CASES / f"ring_table_{corner}.csv")


@pytest.mark.parametrize("corner, n, vmid, bands", [("ff", 16, 0.85, [11, 12]), ("ss", 16, 0.85, [15]),
                                                     ("tt", 16, 0.9, [13, 14]), ("tt", 8, 0.85, [7, 8])])
def test_judged_bands_are_every_band_the_search_can_take(corner, n, vmid, bands):
    # at ff and M = 8 one count gives band 11 or 12 (design review R16)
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


# ----------------------------------------------------------------------------
# Temperature drift
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, worst", [
    ([2.3, 1.6], 1.6),
    ([1.6, 2.3], 1.6),
    ([1.75, 2.3], 2.3),
    ([2.3, 1.75], 2.3),
    ([2.0, 1.9, 2.05], 1.9),
])
def test_farthest_from_nominal_in_either_order(values, worst):
    assert model_bench.farthest_from_nominal(values) == worst


def test_farthest_from_nominal_without_values_fails():
    with pytest.raises(BenchError):
        model_bench.farthest_from_nominal([])


def drift_result(m, low, high, code=15):
    return {f"bw_drift_m{m}_low_mhz": low, f"bw_drift_m{m}_high_mhz": high, f"drift_m{m}_pcode": code}


def test_drift_figures_known_answer():
    figures = model_bench.drift_figures(drift_result(8, 2.25, 2.05, 17), 16, -40)
    assert figures == {"bandwidth_drift_n16_trim_cold": 2.25, "bandwidth_drift_n16_trim_cold_code_low": 2.25,
                       "bandwidth_drift_n16_trim_cold_code_high": 2.05, "drift_pcode_n16_trim_cold": 17}
    assert model_bench.drift_figures(drift_result(4, 1.95, 1.70), 8, 105)["bandwidth_drift_n8_trim_hot"] == 1.70
    with pytest.raises(BenchError):
        model_bench.drift_figures({"bw_drift_m4_low_mhz": 2.0}, 8, 105)


def test_lock_point_known_answer():
    # 300, 400 and 600 MHz at vi = 0.5, 0.85 and 1.2 V
    points = (300.0, 400.0, 600.0)
    c2, c1, c0 = np.polyfit((0.5, 0.85, 1.2), points, 2)
    vi, slope = model_bench.lock_point(points, 500.0)
    assert np.polyval((c2, c1, c0), vi) == pytest.approx(500.0) and 0.85 < vi < 1.2
    assert slope == pytest.approx(2 * c2 * vi + c1)
    # tangents outside the points
    high = 2 * c2 * 1.2 + c1
    assert model_bench.lock_point(points, 650.0) == pytest.approx((1.2 + 50.0 / high, high))
    low = 2 * c2 * 0.5 + c1
    assert model_bench.lock_point(points, 280.0) == pytest.approx((0.5 - 20.0 / low, low))


def test_lock_point_below_a_flat_band_fails():
    # the tangent at 0.5 V falls, so it is held flat and never reaches 250 MHz
    with pytest.raises(BenchError):
        model_bench.lock_point((300.0, 301.0, 600.0), 250.0)


def straight_ends():
    # band 2 straight in vi: 200 MHz/V cold, 171.43 MHz/V hot, Kv_p / f
    # 0.20 and 0.30 /V
    cold = {band: (400.0, 470.0, 540.0, 0.20) for band in range(16)}
    hot = {band: (380.0, 440.0, 500.0, 0.30) for band in range(16)}
    return {-40: cold, 105: hot}


def test_drift_scales_known_answer():
    scales = model_bench.drift_scales(straight_ends(), 2, 450.0, -40.0)
    assert scales[-40] == pytest.approx((1.0, 1.0))
    assert scales[105] == pytest.approx((120.0 / 140.0, 1.5))
    scales = model_bench.drift_scales(straight_ends(), 2, 450.0, 32.5)
    assert scales[-40] == pytest.approx((140.0 / 130.0, 0.20 / 0.25))
    assert scales[105] == pytest.approx((120.0 / 130.0, 0.30 / 0.25))


@pytest.mark.parametrize("temperature", [-41.0, 106.0])
def test_drift_scales_outside_the_ends_fail(temperature):
    with pytest.raises(BenchError):
        model_bench.drift_scales(straight_ends(), 2, 450.0, temperature)


def test_corner_conditions_of_the_limits_and_the_crossings():
    assert model_bench.corner_conditions("ff") == ("ff", -40.0)
    assert model_bench.corner_conditions("tt") == ("tt", 27.0)
    assert model_bench.corner_conditions("ss_cold") == ("ss", -40.0)
    with pytest.raises(BenchError):
        model_bench.corner_conditions("nokit")


def test_temperature_ends_of_the_committed_tables():
    ends = model_bench.temperature_ends("ff")
    assert sorted(ends) == [-40, 105] and len(ends[105]) == 16
    with pytest.raises(BenchError):
        model_bench.temperature_ends("nokit")


class DriftModel:
    """Stands in for the model: a trim settles in the cycle 15, 16 and a
    step's record decays by a factor set by its case's scales and code."""
    moduli = (4,)
    fref = 50e6

    def __init__(self):
        self.cases = []

    def run_many(self, cases):
        records = {}
        for name, case in cases.items():
            self.cases.append((name, dict(case)))
            if "lms" in case:
                codes = np.array([16] * 40 + [15, 16] * 8)
                records[name] = {"pcode": codes, "window_end": np.ones(codes.size), "dither": np.ones(codes.size),
                                 "cal_failed": np.zeros(codes.size)}
            else:
                decay = 0.5 + 0.1 * case["kvp_scale"] + 0.05 * case["kvi_scale"] + 0.001 * case["pcode"]
                records[name] = {"offset_ps": 1000.0 * decay ** np.arange(200)}
        return records


def test_drift_study_trims_at_one_end_and_measures_at_the_other():
    model = DriftModel()
    figures, _ = run_model.study_drift(model, (1.2, 1.1), (0.8, 0.9))
    (trim_name, trim), *steps = model.cases
    assert trim["kvi_scale"] == 1.2 and trim["kvp_scale"] == 1.1 and trim["lms"] == 1
    assert {case["pcode"] for _, case in steps} == {15, 16}
    assert all(case["kvi_scale"] == 0.8 and case["kvp_scale"] == 0.9 for _, case in steps)
    assert figures["drift_m4_pcode_low"] == 15 and figures["drift_m4_pcode_high"] == 16
    for side, code in (("low", 15), ("high", 16)):
        decay = 0.5 + 0.1 * 0.9 + 0.05 * 0.8 + 0.001 * code
        impulse = run_model.measure.step_transfer(1000.0 * decay ** np.arange(200), 1000.0)
        expected = run_model.measure.bandwidth_3db(impulse, 50e6)[0] / 1e6
        assert figures[f"bw_drift_m4_{side}_mhz"] == pytest.approx(expected)
    assert figures["bw_drift_m4_low_mhz"] != figures["bw_drift_m4_high_mhz"]


def test_drift_study_with_a_failed_trim_fails():
    model = DriftModel()
    original = model.run_many

    def failing(cases):
        records = original(cases)
        for record in records.values():
            if "cal_failed" in record:
                record["cal_failed"][-1] = 1
        return records

    model.run_many = failing
    with pytest.raises(run_model.ModelError):
        run_model.study_drift(model, (1.0, 1.0), (1.0, 1.0))
