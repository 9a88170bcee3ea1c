# ============================================================================
# test_model_bench.py         Figures picked by the model bench
# ============================================================================
from pathlib import Path

import math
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


@pytest.mark.parametrize("corner, n, vmid, bands", [("ff", 16, 0.8, [11, 12]), ("ss", 16, 0.85, [15]),
                                                     ("tt", 16, 0.87, [13, 14]), ("tt", 8, 0.8, [7, 8]),
                                                     ("ss", 8, 0.85, [10, 11])])
def test_judged_bands_are_every_band_the_search_can_take(corner, n, vmid, bands):
    # Each pair is a count that can read either side of a decision, through
    # the vi curve at 0.8 and 0.87 V and on the table's preset point at 0.85 V.
    # The cases were found by a replay with model/band_search.py.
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


WIDE = (0.4, 1.3)
NARROW = (0.7, 0.8)


def test_drift_scales_known_answer():
    # a window wider than the drift: vi follows the band to its lock point
    scales = model_bench.drift_scales(straight_ends(), 2, 450.0, -40.0, WIDE)
    trim, far, vi_far = scales[(-40, 105)]
    assert trim == pytest.approx((1.0, 1.0))
    assert far == pytest.approx((120.0 / 140.0, 1.5))
    assert vi_far == pytest.approx(0.5 + 70.0 / (120.0 / 0.7))
    trim, far, vi_far = scales[(105, -40)]
    assert trim == pytest.approx((120.0 / 140.0, 1.5)) and far == pytest.approx((1.0, 1.0))
    assert vi_far == pytest.approx(0.75)
    scales = model_bench.drift_scales(straight_ends(), 2, 450.0, 32.5, WIDE)
    assert scales[(-40, 105)][0] == pytest.approx((140.0 / 130.0, 0.20 / 0.25))
    assert scales[(-40, 105)][1] == pytest.approx((120.0 / 130.0, 0.30 / 0.25))


def test_drift_scales_with_vi_held_in_the_window():
    # cold: 400 + 200 (vi - 0.5) MHz, hot: 380 + 171.43 (vi - 0.5) MHz, 450 MHz
    hot_slope = 120.0 / 0.7
    scales = model_bench.drift_scales(straight_ends(), 2, 450.0, -40.0, NARROW)
    trim, far, vi_far = scales[(-40, 105)]
    # warmed, vi would need 0.908 V and stops at the window's top, 0.8 V
    assert trim == pytest.approx((1.0, 1.0)) and vi_far == pytest.approx(0.8)
    assert far[0] == pytest.approx(450.0 * hot_slope / (380.0 + 0.3 * hot_slope) / 200.0)
    # searched hot at 0.908 V, pulled to 0.8 V in lock, then cooled: vi would
    # fall to 0.657 V and stops at the window's bottom, 0.7 V
    trim, far, vi_far = scales[(105, -40)]
    assert trim[0] == pytest.approx(hot_slope / 200.0) and vi_far == pytest.approx(0.7)
    assert far[0] == pytest.approx(450.0 * 200.0 / 440.0 / 200.0)


def test_tracked_vi_in_both_directions():
    cold, hot = (400.0, 470.0, 540.0), (380.0, 440.0, 500.0)
    assert model_bench.tracked_vi(cold, hot, 450.0, NARROW) == pytest.approx((0.75, 0.8))
    start, far = model_bench.tracked_vi(hot, cold, 450.0, NARROW)
    assert start == pytest.approx(0.5 + 70.0 / (120.0 / 0.7)) and far == pytest.approx(0.7)
    # inside the window nothing is held
    assert model_bench.tracked_vi(cold, hot, 450.0, WIDE)[1] == pytest.approx(0.5 + 70.0 / (120.0 / 0.7))


def test_curve_point_follows_the_model_law():
    points = (300.0, 400.0, 600.0)
    c2, c1, c0 = np.polyfit((0.5, 0.85, 1.2), points, 2)
    assert model_bench.curve_point(points, 1.0) == pytest.approx((np.polyval((c2, c1, c0), 1.0), 2 * c2 + c1))
    high = 2 * c2 * 1.2 + c1
    assert model_bench.curve_point(points, 1.3) == pytest.approx((600.0 + 0.1 * high, high))
    assert model_bench.curve_point((300.0, 301.0, 600.0), 0.4) == pytest.approx((300.0, 0.0))


@pytest.mark.parametrize("temperature", [-41.0, 106.0])
def test_drift_scales_outside_the_ends_fail(temperature):
    with pytest.raises(BenchError):
        model_bench.drift_scales(straight_ends(), 2, 450.0, temperature, WIDE)


@pytest.mark.parametrize("up, down, worst", [(-22.0, 25.0, 25.0), (-31.0, 25.0, 31.0)])
def test_track_figures_take_the_larger_magnitude_in_either_order(up, down, worst):
    result = {"track_m4_up_ps": up, "track_m4_down_ps": down,
              "track_burst_m4_up_ps": 3 * down, "track_burst_m4_down_ps": -3 * up}
    figures = model_bench.track_figures(result, 8, 5)
    assert figures["track_hit_n8_band5_up_ps"] == up and figures["track_hit_n8_band5_down_ps"] == down
    assert figures["track_phase_hit_n8_band5_ps"] == worst
    assert figures["track_burst_phase_n8_band5_ps"] == 3 * worst


def test_track_figures_need_the_single_pulses_and_the_bursts():
    with pytest.raises(BenchError):
        model_bench.track_figures({"track_m4_up_ps": 3.0, "track_m4_down_ps": -3.0}, 8, 5)
    with pytest.raises(BenchError):
        model_bench.track_figures({"track_burst_m4_up_ps": 3.0, "track_burst_m4_down_ps": -3.0}, 8, 5)


# ----------------------------------------------------------------------------
# Tracking path fits
# ----------------------------------------------------------------------------
def even_track(gain, points=(0.35, 0.6, 0.85, 1.1, 1.35)):
    """Every band on a straight vt law of the given slope about 0.85 V."""
    return {band: (points, tuple(1 + gain * (vt - 0.85) for vt in points)) for band in range(16)}


def test_track_table_within_the_agreement_is_taken_as_it_is():
    bands = even_track(1.0)
    rows, table_gain, scale = model_bench.track_shape(bands, 4, 1.15)
    assert table_gain == pytest.approx(1.0) and scale == 1.0
    assert rows[4][1] == pytest.approx(bands[4][1])


@pytest.mark.parametrize("fitted", [1.5, 0.6])
def test_track_table_outside_the_agreement_is_scaled_to_the_fitted_gain(fitted):
    rows, table_gain, scale = model_bench.track_shape(even_track(1.0), 4, fitted)
    assert scale == pytest.approx(fitted)
    points, ratios = rows[4]
    assert (ratios[3] - ratios[1]) / (points[3] - points[1]) == pytest.approx(fitted)
    assert ratios[2] == pytest.approx(1.0)


def test_track_table_slope_is_the_secant_next_to_vmid():
    points = (0.35, 0.6, 0.85, 1.1, 1.35)
    bands = {band: (points, (0.5, 0.7, 1.0, 1.5, 1.6)) for band in range(16)}
    assert model_bench.track_shape(bands, 0, 1.6)[1] == pytest.approx(0.8 / 0.5)


def test_track_table_scaled_below_zero_fails():
    with pytest.raises(BenchError):
        model_bench.track_shape(even_track(1.0), 4, 3.0)


@pytest.mark.parametrize("fitted", [0.0, -1.0])
def test_track_table_needs_a_rising_fitted_gain(fitted):
    with pytest.raises(BenchError):
        model_bench.track_shape(even_track(1.0), 4, fitted)


def test_falling_track_table_fails():
    with pytest.raises(BenchError):
        model_bench.track_shape(even_track(-0.5), 4, 1.0)


def test_corner_track_of_the_committed_tables():
    rows = model_bench.corner_track("tt", 27.0)
    assert sorted(rows) == list(range(16))
    points, ratios = rows[8]
    assert points[2] == pytest.approx(0.85) and ratios[2] == pytest.approx(1.0)
    with pytest.raises(BenchError):
        model_bench.corner_track("tt", 60.0)
    with pytest.raises(BenchError):
        model_bench.corner_track("nokit", 27.0)


def test_corner_conditions_of_the_limits_and_the_crossings():
    assert model_bench.corner_conditions("ff") == ("ff", -40.0)
    assert model_bench.corner_conditions("tt") == ("tt", 27.0)
    assert model_bench.corner_conditions("ss_cold") == ("ss", -40.0)
    with pytest.raises(BenchError):
        model_bench.corner_conditions("nokit")


def test_corner_conditions_of_a_point_away_from_its_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40.0")
    assert model_bench.corner_conditions("ss") == ("ss", -40.0)
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(BenchError):
        model_bench.corner_conditions("ss")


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


class TrackModel:
    """Stands in for the model: a pulse's record moves by the sign's share,
    and a burst's by four times as much."""
    moduli = (8,)

    def __init__(self, up, down):
        self.moves = {1: up, -1: down}
        self.cases = {}

    def run_many(self, cases):
        self.cases.update(cases)
        records = {}
        for name, case in cases.items():
            n = np.arange(case["cycles"])
            move = self.moves[case["track_sign"]] * (4 if case["track_burst"] > 1 else 1)
            moved = np.where(n >= case["track_burst_cycle"], move, 0.0)
            records[name] = {"offset_ps": 5.0 + moved, "vi": 0.85 - 1e-4 * moved}
        return records


@pytest.mark.parametrize("up, down, worst", [(-40.0, 30.0, 40.0), (-30.0, 40.0, 40.0)])
def test_track_study_runs_one_pulse_and_a_burst_of_each_sign(up, down, worst):
    model = TrackModel(up, down)
    figures, _ = run_model.study_track(model)
    assert figures["track_m8_up_ps"] == pytest.approx(up) and figures["track_m8_down_ps"] == pytest.approx(down)
    assert figures["track_burst_m8_up_ps"] == pytest.approx(4 * up)
    assert figures["track_phase_hit_ps"] == pytest.approx(worst)
    assert figures["track_burst_phase_ps"] == pytest.approx(4 * worst)
    assert {case["track_sign"] for case in model.cases.values()} == {1, -1}
    assert {case["track_burst"] for case in model.cases.values()} == {1, run_model.TRACK_BURST}
    assert all(case["track_spacing"] == 16 for case in model.cases.values())


# ----------------------------------------------------------------------------
# Window deck and vt gain
# ----------------------------------------------------------------------------
WINDOW_TEXT = """vi_edge = 8.500000e-01
vi_edge = 8.512000e-01
high_error_mv = 3.900000e-01
low_error_mv = -7.110000e+00
power_mw = 3.950000e-02
"""


def test_window_figures_take_the_thresholds_and_leave_the_measures():
    assert model_bench.window_figures(WINDOW_TEXT) == {"low_error_mv": -7.11, "high_error_mv": 0.39}


@pytest.mark.parametrize("text", [
    WINDOW_TEXT.replace("low_error_mv = -7.110000e+00\n", ""),
    WINDOW_TEXT + "high_error_mv = 4.100000e-01\n",
    WINDOW_TEXT.replace("-7.110000e+00", "-7.11x"),
    WINDOW_TEXT.replace("-7.110000e+00", "nan"),
    "",
])
def test_window_figures_missing_repeated_or_garbled_fail(text):
    with pytest.raises(BenchError):
        model_bench.window_figures(text)


def test_relative_vt_slope_known_answer():
    # 380 and 420 MHz 0.04 V apart about 400 MHz: 40 / 0.04 / 400 = 2.5 per volt
    assert model_bench.loop_fit.relative_slope(380.0, 420.0, 0.04) == pytest.approx(2.5)
    assert model_bench.loop_fit.relative_slope(380.0, 420.0, 0.08) == pytest.approx(1.25)


@pytest.mark.parametrize("low, high, step", [(420.0, 380.0, 0.04), (400.0, 400.0, 0.04), (380.0, 420.0, 0.0),
                                             (float("nan"), 420.0, 0.04), (0.0, 420.0, 0.04)])
def test_relative_vt_slope_swapped_flat_or_garbled_fails(low, high, step):
    with pytest.raises(BenchError):
        model_bench.loop_fit.relative_slope(low, high, step)


@pytest.mark.parametrize("values", [[float("nan"), 2.9], [2.9, float("nan")]])
def test_farthest_from_nominal_of_a_failed_trim_is_nan(values):
    assert math.isnan(model_bench.farthest_from_nominal(values))
