# ============================================================================
# test_track_span.py          Track span figures, band choice and tables
# ============================================================================
import csv
import math

import pytest

import track_span
import track_tables
from track_span import TrackError

VDD = 1.8
BOTTOM, MIDDLE, TOP = track_span.vt_levels(VDD)
HIGH, LOW = 1.03, 0.67


def band_points(temperature, band, up_mid, up_end, down_mid, down_end):
    return {(temperature, band, HIGH, MIDDLE): up_mid, (temperature, band, HIGH, TOP): up_end,
            (temperature, band, LOW, MIDDLE): down_mid, (temperature, band, LOW, BOTTOM): down_end}


# ----------------------------------------------------------------------------
# Levels and points
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd, vmid, top", [(1.80, 0.850, 1.35), (1.71, 0.8075, 1.26), (1.89, 0.8925, 1.44)])
def test_levels_at_each_supply(vdd, vmid, top):
    assert track_span.vt_levels(vdd) == (0.35, pytest.approx(vmid), pytest.approx(top))


def test_points_put_vmid_before_each_end():
    points = track_span.span_points(VDD, {105: [7], -40: [3, 9]})
    assert len(points) == 12
    assert [p[0] for p in points] == [-40] * 8 + [105] * 4
    assert points[:4] == [(-40, 9, HIGH, MIDDLE), (-40, 9, HIGH, TOP), (-40, 9, LOW, MIDDLE), (-40, 9, LOW, BOTTOM)]


# ----------------------------------------------------------------------------
# Spans
# ----------------------------------------------------------------------------
def test_known_rise_fall_and_gain():
    measured = band_points(105, 12, 700.0, 840.0, 600.0, 528.0)
    figures = track_span.figures(measured, VDD)
    assert figures["span_up_pct"] == pytest.approx(20.0)
    assert figures["span_down_pct"] == pytest.approx(12.0)
    assert figures["gain_max_per_v"] == pytest.approx(0.2 / (TOP - MIDDLE))
    assert (figures["span_up_band"], figures["span_up_temp_c"]) == (12, 105)
    assert figures["points"] == 4 and figures["bands"] == 1


def test_gain_takes_the_larger_side():
    measured = band_points(105, 12, 700.0, 735.0, 600.0, 480.0)
    assert track_span.figures(measured, VDD)["gain_max_per_v"] == pytest.approx(0.2 / (MIDDLE - BOTTOM))


def test_vt_that_slows_at_the_top_gives_a_negative_rise():
    measured = band_points(-40, 4, 700.0, 630.0, 600.0, 528.0)
    assert track_span.figures(measured, VDD)["span_up_pct"] == pytest.approx(-10.0)


def test_vt_that_speeds_at_the_bottom_gives_a_negative_fall():
    measured = band_points(-40, 4, 700.0, 840.0, 600.0, 660.0)
    assert track_span.figures(measured, VDD)["span_down_pct"] == pytest.approx(-10.0)


def test_swapped_vt_ends_change_both_figures():
    right = band_points(27, 6, 700.0, 840.0, 600.0, 528.0)
    swapped = band_points(27, 6, 840.0, 700.0, 528.0, 600.0)
    assert track_span.figures(right, VDD)["span_up_pct"] == pytest.approx(20.0)
    assert track_span.figures(swapped, VDD)["span_up_pct"] == pytest.approx(-100.0 / 6.0)
    assert track_span.figures(swapped, VDD)["span_down_pct"] == pytest.approx(100.0 * (1 - 600.0 / 528.0))


@pytest.mark.parametrize("order", ["worst-first", "worst-last"])
def test_worst_band_in_either_order(order):
    narrow = band_points(105, 9, 700.0, 805.0, 600.0, 552.0)
    wide = band_points(105, 11, 700.0, 875.0, 600.0, 510.0)
    measured = {**narrow, **wide} if order == "worst-first" else {**wide, **narrow}
    figures = track_span.figures(measured, VDD)
    assert (figures["span_up_pct"], figures["span_up_band"]) == (pytest.approx(15.0), 9)
    assert (figures["span_down_pct"], figures["span_down_band"]) == (pytest.approx(8.0), 9)


@pytest.mark.parametrize("order", ["cold-first", "hot-first"])
def test_worst_end_in_either_order(order):
    cold = band_points(-40, 9, 700.0, 875.0, 600.0, 540.0)
    hot = band_points(105, 9, 700.0, 812.0, 600.0, 510.0)
    measured = {**cold, **hot} if order == "cold-first" else {**hot, **cold}
    figures = track_span.figures(measured, VDD)
    assert (figures["span_up_pct"], figures["span_up_temp_c"]) == (pytest.approx(16.0), 105)
    assert (figures["span_down_pct"], figures["span_down_temp_c"]) == (pytest.approx(10.0), -40)


def test_missing_point_fails():
    measured = band_points(105, 12, 700.0, 840.0, 600.0, 528.0)
    del measured[(105, 12, LOW, BOTTOM)]
    with pytest.raises(TrackError):
        track_span.figures(measured, VDD)


def test_point_at_a_wrong_vt_fails():
    measured = band_points(105, 12, 700.0, 840.0, 600.0, 528.0)
    measured[(105, 12, LOW, 0.4)] = measured.pop((105, 12, LOW, BOTTOM))
    with pytest.raises(TrackError):
        track_span.figures(measured, VDD)


def test_no_points_fail():
    with pytest.raises(TrackError):
        track_span.figures({}, VDD)


# ----------------------------------------------------------------------------
# Run output
# ----------------------------------------------------------------------------
POINTS = [(105, 12, HIGH, MIDDLE), (105, 12, HIGH, TOP)]


def test_frequencies_read_in_point_order():
    figures = {"p0_freq_mhz": 700.0, "p0_step_ps": 25.0, "p1_freq_mhz": 800.0, "p1_step_ps": 20.0}
    assert track_span.point_frequencies(figures, POINTS) == [700.0, 800.0]


@pytest.mark.parametrize("figures", [
    {"p0_freq_mhz": 700.0, "p0_step_ps": 25.0},
    {"p0_freq_mhz": 700.0, "p0_step_ps": 25.0, "p1_freq_mhz": math.nan, "p1_step_ps": 20.0},
    {"p0_freq_mhz": 700.0, "p0_step_ps": 25.0, "p1_freq_mhz": -800.0, "p1_step_ps": 20.0},
    {"p0_freq_mhz": 700.0, "p0_step_ps": 25.0, "p1_freq_mhz": 800.0, "p1_step_ps": 30.0},
], ids=["missing", "nan", "negative", "coarse-step"])
def test_bad_run_output_fails(figures):
    with pytest.raises(TrackError):
        track_span.point_frequencies(figures, POINTS)


def test_log_at_the_temperature_asked_passes():
    track_span.check_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n" * 3, -40)


@pytest.mark.parametrize("log", [
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n",
    "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 27.000000 and TNOM = 27.0\n",
    "no analysis here\n",
], ids=["header-temperature", "one-run-wrong", "none"])
def test_log_at_another_temperature_fails(log):
    with pytest.raises(TrackError):
        track_span.check_temperature(log, -40)


def test_deck_sets_temperature_and_vt_of_each_point(monkeypatch):
    monkeypatch.setattr(track_span.vco_sweep, "bench_circuit", lambda: "title\nvvt  vt_src  0  {vt}\nxring ring_core")
    body = track_span.deck_body(POINTS, [("700", 0.8, 1.25), ("$f0", 0.95, 1.6)], 105)
    assert body.count(".temp 105") == 1
    assert body.index(f"alterparam vt={MIDDLE}") < body.index(f"alterparam vt={TOP}")


def test_deck_without_a_vt_source_fails(monkeypatch):
    monkeypatch.setattr(track_span.vco_sweep, "bench_circuit", lambda: "title\nvvt  vt_src  0  0.85\nxring ring_core")
    with pytest.raises(TrackError):
        track_span.deck_body(POINTS, [("700", 0.8, 1.25), ("$f0", 0.95, 1.6)], 105)


def test_deck_of_the_vco_bench_has_its_vt_source():
    assert track_span.VT_SOURCE.search(track_span.vco_sweep.bench_circuit())


# ----------------------------------------------------------------------------
# Band choice and windows
# ----------------------------------------------------------------------------
def test_bands_are_the_union_of_both_presets(monkeypatch):
    answers = {(4, 0.85): [2], (4, 0.892): [3], (5, 0.85): [5], (5, 0.892): [5], (6, 0.85): [8],
               (6, 0.892): [8, 9], (7, 0.85): [10], (7, 0.892): [10], (8, 0.85): [11], (8, 0.892): [11]}

    def search(table, m, preset_vi=0.85, rest_vp=0.85):
        assert rest_vp == preset_vi
        return answers[(m, preset_vi)]

    monkeypatch.setattr(track_span.band_search, "search_bands", search)
    assert track_span.search_bands({}, 0.892) == [2, 3, 5, 8, 9, 10, 11]


def test_bands_on_a_committed_table_lie_within_the_search(cases):
    table = track_span.temperature_table("ff", cases)[105]
    bands = track_span.search_bands(table, 0.892)
    own = {b for m in range(4, 9) for b in track_span.band_search.search_bands(table, m)}
    assert own <= set(bands) and all(0 <= b <= 15 for b in bands)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TrackError):
        track_span.temperature_table("tt", tmp_path)


def test_garbled_table_fails(tmp_path, cases):
    text = (cases / "ring_temperature_tt.csv").read_text().splitlines()
    text[6] = text[6].replace(",", ";", 2)
    (tmp_path / "ring_temperature_tt.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(TrackError):
        track_span.temperature_table("tt", tmp_path)


def test_windows_follow_the_vmid_point(cases):
    table = track_span.temperature_table("tt", cases)[105]
    points = track_span.span_points(VDD, {105: [12]})
    estimates = track_span.estimates(points, table, MIDDLE)
    assert float(estimates[0][0]) == pytest.approx(track_span.table_estimate(table, 12, HIGH))
    assert estimates[1] == ("$f0", *track_span.UP_WINDOW)
    assert estimates[2][0].startswith("$f0*")
    assert estimates[3] == ("$f2", *track_span.DOWN_WINDOW)


def test_second_band_takes_the_ratio_of_the_first(cases):
    table = track_span.temperature_table("tt", cases)[105]
    points = track_span.span_points(VDD, {105: [12, 13]})
    estimates = track_span.estimates(points, table, MIDDLE)
    assert estimates[1] == ("$f0", *track_span.UP_WINDOW)
    assert estimates[5] == ("$f4*$f1/$f0", *track_span.RATIO_WINDOW)
    assert estimates[7] == ("$f6*$f3/$f2", *track_span.RATIO_WINDOW)


def test_point_without_an_earlier_one_fails(cases):
    table = track_span.temperature_table("tt", cases)[105]
    with pytest.raises(TrackError):
        track_span.estimates([(105, 12, HIGH, TOP)], table, MIDDLE)


# ----------------------------------------------------------------------------
# Track tables
# ----------------------------------------------------------------------------
def test_table_vt_grid():
    assert track_tables.vt_grid(1.8) == [0.85, 1.1, 1.35, 0.6, 0.35]


def test_table_temperatures():
    assert [track_tables.corner_temperature(c) for c in ("tt", "ss", "ff")] == [27, 105, -40]
    with pytest.raises(TrackError):
        track_tables.corner_temperature("nokit")


def test_table_written_in_its_format(tmp_path):
    measured = {(27, 3, 0.85, vt): 300.0 + 100 * vt for vt in track_tables.vt_grid(1.8)}
    path = tmp_path / "ring_track_tt.csv"
    track_tables.write_table(path, "tt", measured)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ring_track_tt.csv, generated by scripts/track_tables.py")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert list(rows[0]) == track_tables.COLUMNS
    assert [float(r["vt"]) for r in rows] == [0.35, 0.6, 0.85, 1.1, 1.35]
    assert rows[0]["freq_mhz"] == "335.00"
