# ============================================================================
# test_vco_sweep.py           Tuning table figures
# ============================================================================
import csv

import pytest

import vco_sweep
from vco_sweep import SweepError

REST = vco_sweep.VP_REST


# ----------------------------------------------------------------------------
# Band spans
# ----------------------------------------------------------------------------
def test_spans_take_lowest_and_highest_point():
    table = {
        (4,  1.2,  REST): 900.0,
        (4,  0.5,  REST): 600.0,
        (4,  0.85, REST): 780.0,
        (11, 0.85, REST): 1150.0,
        (11, 0.5,  REST): 1000.0,
        (11, 1.2,  REST): 1300.0,
        (4,  0.85, 0.95): 2000.0,
    }
    assert vco_sweep.band_spans(table) == {4: (600.0, 900.0), 11: (1000.0, 1300.0)}
    assert vco_sweep.band_spans(table, vp=0.95) == {4: (2000.0, 2000.0)}


def test_spans_without_points_at_vp_give_no_overlap():
    table = {(4, 0.5, 0.95): 600.0, (4, 1.2, 0.95): 900.0}
    assert vco_sweep.band_spans(table) == {}
    with pytest.raises(SweepError):
        vco_sweep.worst_overlap(vco_sweep.band_spans(table))


# ----------------------------------------------------------------------------
# Overlap
# ----------------------------------------------------------------------------
def test_overlap_is_share_of_slower_span():
    assert vco_sweep.worst_overlap({0: (700.0, 800.0), 1: (780.0, 980.0)}) == pytest.approx(20.0)
    assert vco_sweep.worst_overlap({1: (780.0, 980.0), 0: (700.0, 800.0)}) == pytest.approx(20.0)


def test_gap_is_negative():
    assert vco_sweep.worst_overlap({0: (700.0, 800.0), 1: (810.0, 900.0)}) == pytest.approx(-10.0)


@pytest.mark.parametrize("spans", [
    {15: (600.0, 700.0), 14: (680.0, 780.0), 13: (770.0, 900.0)},
    {15: (600.0, 700.0), 14: (690.0, 790.0), 13: (770.0, 900.0)},
    {13: (600.0, 700.0), 14: (680.0, 780.0), 15: (770.0, 900.0)},
    {13: (600.0, 700.0), 14: (690.0, 790.0), 15: (770.0, 900.0)},
], ids=["worst-last", "worst-first", "codes-up-worst-last", "codes-up-worst-first"])
def test_worst_pair_in_either_place(spans):
    assert vco_sweep.worst_overlap(spans) == pytest.approx(10.0)


def test_bands_ordered_by_frequency_not_code():
    spans = {3: (900.0, 1000.0), 8: (600.0, 700.0), 12: (680.0, 920.0)}
    assert vco_sweep.worst_overlap(spans) == pytest.approx(100.0 * 20.0 / 240.0)


def test_bands_ordered_by_centre_not_low_edge():
    spans = {0: (700.0, 1000.0), 1: (750.0, 800.0)}
    assert vco_sweep.worst_overlap(spans) == pytest.approx(200.0)


@pytest.mark.parametrize("spans", [{}, {5: (600.0, 900.0)}], ids=["none", "one"])
def test_overlap_needs_two_bands(spans):
    with pytest.raises(SweepError):
        vco_sweep.worst_overlap(spans)


def test_slow_band_that_does_not_tune_fails():
    with pytest.raises(SweepError):
        vco_sweep.worst_overlap({0: (750.0, 750.0), 1: (740.0, 900.0)})


def test_fast_band_that_does_not_tune_fails():
    with pytest.raises(SweepError):
        vco_sweep.worst_overlap({0: (700.0, 800.0), 1: (790.0, 790.0)})


# ----------------------------------------------------------------------------
# Nearest band
# ----------------------------------------------------------------------------
def test_nearest_band_at_preset_only():
    table = {
        (2, 0.85, REST): 820.0,
        (9, 0.85, REST): 610.0,
        (5, 0.85, REST): 1010.0,
        (9, 0.95, REST): 800.0,
        (5, 0.85, 0.95): 800.0,
    }
    assert vco_sweep.nearest_band(table, 800.0) == 2
    assert vco_sweep.nearest_band(table, 800.0, vi=0.95) == 9
    assert vco_sweep.nearest_band(table, 800.0, vp=0.95) == 5


@pytest.mark.parametrize("slow, fast", [(7, 3), (3, 7)], ids=["codes-down", "codes-up"])
@pytest.mark.parametrize("target, nearer", [(710.0, "slow"), (720.0, "fast")])
def test_nearest_band_weighs_fast_errors(slow, fast, target, nearer):
    # at 710 MHz, 800 is 12.7% fast (15.8% weighted) and 600 is 15.5% slow;
    # at 720 MHz, 800 is 11.1% fast (13.9% weighted) and 600 is 16.7% slow
    table = {(slow, 0.85, REST): 600.0, (fast, 0.85, REST): 800.0}
    expected = slow if nearer == "slow" else fast
    assert vco_sweep.nearest_band(table, target) == expected


@pytest.mark.parametrize("low, high", [(11, 12), (12, 11)], ids=["codes-up", "codes-down"])
def test_nearest_band_takes_the_slow_side_of_a_near_tie(low, high):
    # extracted ring at ff: band 12 6.1% fast, band 11 6.3% slow of 800 MHz
    table = {(low, 0.85, REST): 749.93, (high, 0.85, REST): 848.71}
    assert vco_sweep.nearest_band(table, 800.0) == low
    table = {(low, 0.85, REST): 749.93, (high, 0.85, REST): 838.0}
    assert vco_sweep.nearest_band(table, 800.0) == high


def test_nearest_band_without_preset_point_fails():
    table = {(2, 0.5, REST): 600.0, (2, 1.2, REST): 900.0}
    with pytest.raises(SweepError):
        vco_sweep.nearest_band(table, 800.0)


# ----------------------------------------------------------------------------
# Slope
# ----------------------------------------------------------------------------
GAIN_TABLE = {
    (6, 0.75, REST): 785.0,
    (6, 0.95, REST): 815.0,
    (6, 0.85, 0.75): 812.0,
    (6, 0.85, 0.95): 800.0,
    (7, 0.75, REST): 500.0,
    (7, 0.95, REST): 500.0,
}


def test_slope_in_vi():
    assert vco_sweep.slope(GAIN_TABLE, 6, (0.75, REST), (0.95, REST)) == pytest.approx(150.0)
    assert vco_sweep.slope(GAIN_TABLE, 6, (0.95, REST), (0.75, REST)) == pytest.approx(150.0)


def test_slope_in_vp_keeps_sign():
    assert vco_sweep.slope(GAIN_TABLE, 6, (0.85, 0.75), (0.85, 0.95)) == pytest.approx(-60.0)


def test_band_that_does_not_tune_has_no_slope():
    assert vco_sweep.slope(GAIN_TABLE, 7, (0.75, REST), (0.95, REST)) == 0.0


def test_slope_missing_point_fails():
    with pytest.raises(KeyError):
        vco_sweep.slope(GAIN_TABLE, 7, (0.85, 0.75), (0.85, 0.95))


def test_slope_over_one_point_fails():
    with pytest.raises(ZeroDivisionError):
        vco_sweep.slope(GAIN_TABLE, 6, (0.75, REST), (0.75, REST))


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
CURVE = {
    (6, 0.5,  REST): 600.0,
    (6, 0.85, REST): 700.0,
    (6, 1.2,  REST): 900.0,
    (6, 0.85, 0.95): 2000.0,
    (9, 0.85, REST): 1000.0,
}


@pytest.mark.parametrize("target, vi", [(800.0, 1.025), (650.0, 0.675), (600.0, 0.5), (900.0, 1.2)])
def test_operating_voltage_interpolates_the_bracket(target, vi):
    assert vco_sweep.operating_voltage(CURVE, 6, target) == pytest.approx(vi)


@pytest.mark.parametrize("target", [590.0, 910.0])
def test_operating_voltage_outside_the_band_fails(target):
    with pytest.raises(SweepError):
        vco_sweep.operating_voltage(CURVE, 6, target)


def test_operating_voltage_needs_two_points():
    with pytest.raises(SweepError):
        vco_sweep.operating_voltage(CURVE, 9, 1000.0)


def test_operating_voltage_of_a_falling_curve_fails():
    table = dict(CURVE)
    table[(6, 1.2, REST)] = 650.0
    with pytest.raises(SweepError):
        vco_sweep.operating_voltage(table, 6, 680.0)


def test_operating_points_ignore_points_off_the_grid():
    table = {(band, vi, REST): f * 1.8 ** band
             for band in (0, 1, 2) for vi, f in ((0.5, 300.0), (0.85, 400.0), (1.2, 520.0))}
    base = vco_sweep.operating_points(table)
    table[(1, 0.9, REST)] = 1000.0
    table[(0, 0.9, REST)] = 1.0
    assert vco_sweep.operating_points(table) == base
    assert base == {800.0: (1, 0.98), 400.0: (0, 0.85)}


def test_around_points_step_vi_at_both_and_vp_at_the_first_target():
    points = vco_sweep.around_points({800.0: (12, 0.9), 400.0: (6, 0.7)})
    assert points == [(12, 0.95, REST), (12, 0.85, REST), (12, 0.9, 0.95), (12, 0.9, 0.75),
                      (6, 0.75, REST), (6, 0.65, REST)]


# ----------------------------------------------------------------------------
# Reach and span
# ----------------------------------------------------------------------------
def test_reach_is_low_then_high_over_preset():
    assert vco_sweep.reach(CURVE, 6) == (pytest.approx(600.0 / 700.0), pytest.approx(900.0 / 700.0))


def test_reach_without_preset_point_fails():
    with pytest.raises(KeyError):
        vco_sweep.reach({(6, 0.5, REST): 600.0, (6, 1.2, REST): 900.0}, 6)


@pytest.mark.parametrize("spans", [{0: (300.0, 400.0), 1: (350.0, 450.0)},
                                   {1: (350.0, 450.0), 0: (300.0, 400.0)}])
def test_narrowest_span_in_either_order(spans):
    assert vco_sweep.narrowest_span(spans) == pytest.approx(100.0 * 100.0 / 350.0)


@pytest.mark.parametrize("spans", [{}, {0: (0.0, 400.0)}, {0: (400.0, 300.0)}],
                         ids=["none", "zero", "inverted"])
def test_narrowest_span_of_bad_spans_fails(spans):
    with pytest.raises(SweepError):
        vco_sweep.narrowest_span(spans)


# ----------------------------------------------------------------------------
# Start states
# ----------------------------------------------------------------------------
FAST, SLOW = (15, 0.85, REST), (5, 0.85, REST)


@pytest.mark.parametrize("fast, slow", [((1000.0, 1001.0), (500.0, 499.0)),
                                        ((1001.0, 1000.0), (499.0, 500.0)),
                                        ((1000.0, 1000.5), (500.0, 501.0))])
def test_start_state_spread_is_worst_point(fast, slow):
    results = {(FAST, "discharged"): fast[0], (FAST, "operating_point"): fast[1],
               (SLOW, "discharged"): slow[0], (SLOW, "operating_point"): slow[1]}
    expected = max(100.0 * abs(fast[1] - fast[0]) / fast[0], 100.0 * abs(slow[1] - slow[0]) / slow[0])
    assert vco_sweep.start_state_spread(results) == pytest.approx(expected)


@pytest.mark.parametrize("results", [
    {},
    {(FAST, "discharged"): 1000.0},
    {(FAST, "discharged"): 1000.0, (FAST, "operating_point"): float("nan")},
    {(FAST, "discharged"): 0.0, (FAST, "operating_point"): 1000.0},
], ids=["none", "one-start", "nan", "zero"])
def test_start_state_spread_of_missing_or_bad_results_fails(results):
    with pytest.raises(SweepError):
        vco_sweep.start_state_spread(results)


def test_operating_point_start_drops_the_initial_condition():
    discharged = vco_sweep.bench_circuit()
    operating = vco_sweep.bench_circuit("operating_point")
    assert discharged.count(vco_sweep.START_LINE) == 1
    assert vco_sweep.START_LINE not in operating
    with pytest.raises(SweepError):
        vco_sweep.bench_circuit("charged")


def test_state_deck_measures_after_settling():
    known = {FAST: 1200.0, SLOW: 400.0}
    discharged = vco_sweep.state_body([FAST, SLOW], known, "discharged")
    operating = vco_sweep.state_body([FAST, SLOW], known, "operating_point")
    assert discharged.count(" uic\n") == 2 and " uic" not in operating
    settle = f"td={vco_sweep.SETTLE_NS:.1f}n"
    assert operating.count(f"rise=1 {settle}") == 2
    assert operating.count(f"rise={vco_sweep.STATE_CYCLES + 1} {settle}") == 2
    step = float(operating.split("tran ")[1].split()[0])
    assert 1 / (step * 1200e6) == pytest.approx(52.5)


def test_states_are_read_by_start(monkeypatch, tmp_path):
    runs = {"discharged": {"s0_freq_mhz": 1000.0, "s1_freq_mhz": 400.0},
            "operating_point": {"s0_freq_mhz": 1002.0, "s1_freq_mhz": 401.0}}
    monkeypatch.setattr(vco_sweep.spice, "run",
                        lambda body, workdir, corner, params, name: runs[name.split("_", 2)[2]])
    results = vco_sweep.run_states([FAST, SLOW], tmp_path, "tt", "vco_start", {FAST: 1000.0, SLOW: 400.0})
    assert results == {(FAST, "discharged"): 1000.0, (SLOW, "discharged"): 400.0,
                       (FAST, "operating_point"): 1002.0, (SLOW, "operating_point"): 401.0}


def test_state_missing_from_a_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(vco_sweep.spice, "run",
                        lambda body, workdir, corner, params, name: {"s0_freq_mhz": 1000.0})
    with pytest.raises(SweepError):
        vco_sweep.run_states([FAST, SLOW], tmp_path, "tt", "vco_start", {FAST: 1000.0, SLOW: 400.0})


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------
def test_known_points_take_their_value():
    estimates = vco_sweep.predictions([FAST, SLOW, (5, 0.5, 0.95)], known={SLOW: 412.5})
    assert estimates[1] == ("412.500", 0.9, 1.1)
    assert estimates[2] == ("$f1", 0.5, None)


def test_lower_vi_in_the_first_band_is_no_faster_than_the_point_before():
    points = [(15, 1.2, REST), (15, 0.85, REST), (15, 0.5, REST), (15, 0.85, 0.95), (14, 1.2, REST)]
    estimates = vco_sweep.predictions(points)
    assert estimates[1] == ("$f0", 0.7, 1.0)
    assert estimates[2] == ("$f1", 0.7, 1.0)
    assert estimates[3] == ("$f2", 0.5, None)
    assert estimates[4][1:] == (0.5, None)


def test_a_step_over_the_whole_vi_range_takes_a_longer_window():
    points = vco_sweep.row_points()
    estimates = vco_sweep.predictions(points)
    assert points[:2] == [(15, 1.2, REST), (15, 0.5, REST)]
    assert estimates[1] == ("$f0", 0.6, 1.0)
    assert estimates[3] == ("$f2*$f1/$f0", 0.9, 1.1)


# ----------------------------------------------------------------------------
# Bench rows
# ----------------------------------------------------------------------------
def test_row_points_hold_both_ends_of_every_band():
    points = vco_sweep.row_points()
    assert len(points) == 32 and len(set(points)) == 32
    assert {p[0] for p in points} == set(range(16))
    assert {p[1:] for p in points} == {(1.2, REST), (0.5, REST)}


def test_preset_estimate_known_answers():
    # band 5 takes the geometric mean of 300 and 400 MHz, band 15 weights the
    # high end 0.58: 300 x (4/3)^0.58 = 354.48 MHz
    table = {}
    for band in (5, 15):
        table.update({(band, 1.2, REST): 400.0, (band, 0.5, REST): 300.0, (band, 0.85, REST): 1000.0})
    assert vco_sweep.preset_estimate(table, 5) == pytest.approx(346.41, rel=1e-4)
    assert vco_sweep.preset_estimate(table, 15) == pytest.approx(354.48, rel=1e-4)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_preset_estimate_is_close_on_the_corner_tables(cases, corner):
    lines = [line for line in (cases / f"ring_table_{corner}.csv").read_text().splitlines()
             if not line.startswith("#")]
    table = {(int(r["band"]), float(r["vi"]), float(r["vp"])): float(r["freq_mhz"])
             for r in csv.DictReader(lines)}
    for band in vco_sweep.STATE_BANDS:
        assert vco_sweep.preset_estimate(table, band) == pytest.approx(table[(band, 0.85, REST)], rel=0.025)


def test_start_state_corners_come_from_the_row():
    assert vco_sweep.state_corners() == ("ss", "ff")


STATE_ROW = '[[spec]]\nname = "vco_start_state"\nfigure = "vco.start_state_pct"\nmax = 0.1\n'


@pytest.mark.parametrize("text, corners", [
    (STATE_ROW + 'corners = ["ff"]\n', ("ff",)),
    (STATE_ROW, None),
], ids=["one-corner", "every-corner"])
def test_start_state_corners_of_other_rows(tmp_path, text, corners):
    path = tmp_path / "belq.toml"
    path.write_text(text)
    assert vco_sweep.state_corners(path) == corners


@pytest.mark.parametrize("text", [
    "",
    STATE_ROW + STATE_ROW,
    STATE_ROW + "corners = []\n",
    STATE_ROW + "corners = [\n",
], ids=["no-row", "two-rows", "no-corner", "garbled"])
def test_start_state_corners_without_one_clear_row_fail(tmp_path, text):
    path = tmp_path / "belq.toml"
    path.write_text(text)
    with pytest.raises(SweepError):
        vco_sweep.state_corners(path)


def test_start_state_corners_without_the_file_fail(tmp_path):
    with pytest.raises(SweepError):
        vco_sweep.state_corners(tmp_path / "missing.toml")


def row_records(table):
    return [(point, freq, 50.0, 2.0) for point, freq in table.items()]


def ladder(scale=1.0):
    """Every band 8% above the one below, tuning 0.78 to 1 of its top."""
    table = {}
    for band in range(16):
        top = 300.0 * 1.08 ** band * scale
        table[(band, 1.2, REST)] = top
        table[(band, 0.5, REST)] = 0.78 * top
    return table


def test_row_figures_known_answer():
    figures = vco_sweep.row_figures(row_records(ladder()))
    assert figures["fmin_mhz"] == pytest.approx(0.78 * 300.0)
    assert figures["fmax_mhz"] == pytest.approx(300.0 * 1.08 ** 15)
    assert figures["overlap_pct"] == pytest.approx(100.0 * (1 - 0.78 * 1.08) / 0.22)
    assert figures["span_min_pct"] == pytest.approx(100.0 * (1 / 0.78 - 1))
    assert "start_state_pct" not in figures


@pytest.mark.parametrize("band", [0, 15])
def test_row_figures_take_the_extremes_from_any_band(band):
    table = ladder()
    table[(band, 0.5, REST)] = 150.0
    table[(band, 1.2, REST)] = 5000.0
    figures = vco_sweep.row_figures(row_records(table))
    assert figures["fmin_mhz"] == 150.0
    assert figures["fmax_mhz"] == 5000.0


@pytest.mark.parametrize("point", [(7, 0.5, REST), (7, 1.2, REST)])
def test_row_figures_without_a_band_end_fail(point):
    table = ladder()
    del table[point]
    with pytest.raises(SweepError):
        vco_sweep.row_figures(row_records(table))


def test_row_figures_add_the_start_states():
    results = {(FAST, "discharged"): 1000.0, (FAST, "operating_point"): 1000.5}
    figures = vco_sweep.row_figures(row_records(ladder()), results)
    assert figures["start_state_pct"] == pytest.approx(0.05)


def test_rows_run_the_start_states_only_where_their_row_applies(monkeypatch, tmp_path):
    runs = []

    def points(points, workdir, corner, name, first_guess=None, known=None, plates=None):
        runs.append(name)
        return [(p, 1250.0 if p[1] == 1.2 else 800.0, 50.0, 2.0) for p in points]

    def states(points, workdir, corner, name, known):
        runs.append(name)
        # 800 x 1.5625^0.58 in band 15, the geometric mean 1000 in band 5
        assert known == {(15, 0.85, REST): pytest.approx(1036.35, rel=1e-5), (5, 0.85, REST): pytest.approx(1000.0)}
        return {(p, s): 1000.0 for p in points for s in ("discharged", "operating_point")}

    monkeypatch.setattr(vco_sweep, "run_points", points)
    monkeypatch.setattr(vco_sweep, "run_states", states)
    assert vco_sweep.measure_rows("tt", tmp_path)[3] == {}
    assert runs == ["vco_rows"]
    assert len(vco_sweep.measure_rows("ff", tmp_path)[3]) == 4
    assert runs == ["vco_rows", "vco_rows", "vco_start"]


def test_sweep_and_state_decks_ask_for_klu_before_their_control_block():
    bodies = [vco_sweep.sweep_body([FAST, SLOW]), vco_sweep.state_body([FAST], {FAST: 1000.0}, "discharged")]
    for body in bodies:
        assert body.count(vco_sweep.SOLVER_LINE) == 1
        assert body.index(vco_sweep.SOLVER_LINE) < body.index(".control")


def test_fallback_step_follows_measured_points_only():
    body = vco_sweep.sweep_body([(15, 1.2, REST), (14, 1.2, REST)])
    assert "set fastest = 0\n" in body
    assert "let t_step = 1/(50*1.05*$fastest*1e6)" in body
    assert "let t_step = 1/(50*1.0*f_est*1e6)" in body


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner, crossing", [("tt", False), ("ss", False), ("ff", False),
                                              ("ss_cold", True), ("ff_hot_low", True)])
def test_crossing_is_a_corner_outside_the_limits(corner, crossing):
    assert vco_sweep.is_crossing(corner) is crossing


@pytest.mark.parametrize("text", ["kind = \"models\"\n", "[[corner]\nname = \"tt\"\n"])
def test_limits_without_corners_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SweepError):
        vco_sweep.is_crossing("tt", path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(SweepError):
        vco_sweep.is_crossing("tt", tmp_path / "nowhere.toml")


def test_start_states_run_at_a_crossing(monkeypatch, tmp_path):
    runs = []

    def points(points, workdir, corner, name, first_guess=None, known=None, plates=None):
        runs.append(name)
        return [(p, 1250.0 if p[1] == 1.2 else 800.0, 50.0, 2.0) for p in points]

    def states(points, workdir, corner, name, known):
        runs.append(name)
        return {(p, s): 1000.0 for p in points for s in ("discharged", "operating_point")}

    monkeypatch.setattr(vco_sweep, "run_points", points)
    monkeypatch.setattr(vco_sweep, "run_states", states)
    assert len(vco_sweep.measure_rows("ss_cold", tmp_path)[3]) == 4
    assert runs == ["vco_rows", "vco_start"]


# ----------------------------------------------------------------------------
# Closed-switch plates
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("band, bits", [(15, []), (14, [0]), (13, [1]), (7, [3]), (0, [0, 1, 2, 3])])
def test_closed_bits_are_the_band_bits_at_zero(band, bits):
    assert vco_sweep.closed_bits(band) == bits


def test_plate_nodes_name_every_ring_node_of_a_closed_bit():
    assert vco_sweep.plate_nodes(13) == [f"xring.sw{node}1" for node in range(8)]


def test_plate_points_are_the_top_of_vi_with_a_closed_switch():
    points = vco_sweep.row_points()
    assert vco_sweep.plate_points(points) == [(band, 1.2, REST) for band in range(14, -1, -1)]


def test_sweep_body_records_plates_only_when_asked():
    points = [(13, 1.2, REST), (13, 0.5, REST)]
    assert "plate" not in vco_sweep.sweep_body(points)
    body = vco_sweep.sweep_body(points, plates=True)
    assert body.count("meas tran m0_sw") == 8 and "m1_sw" not in body
    assert "save v(ck_t) i(vcore) i(vbuf) v(xring.sw01)" in body


@pytest.mark.parametrize("low, high", [(-0.31, -0.12), (-0.12, -0.31)])
def test_lowest_plate_takes_the_minimum_in_either_order(low, high):
    plates = {((13, 1.2, REST), "xring.sw21"): low, ((14, 1.2, REST), "xring.sw40"): high}
    value, band, node = vco_sweep.lowest_plate(plates)
    assert value == -0.31
    assert (band, node) == ((13, "xring.sw21") if low == -0.31 else (14, "xring.sw40"))


def test_no_plates_fail():
    with pytest.raises(SweepError):
        vco_sweep.lowest_plate({})


def test_missing_plate_figure_fails(monkeypatch, tmp_path):
    figures = vco_sweep.spice.Figures({"p0_freq_mhz": 1000.0, "p0_duty_pct": 50.0, "p0_power_mw": 2.0, "p0_step_ps": 19.0})
    monkeypatch.setattr(vco_sweep.spice, "run", lambda *args, **kwargs: figures)
    with pytest.raises(SweepError, match="p0_plate_sw01_v"):
        vco_sweep.run_points([(13, 1.2, REST)], tmp_path, "tt", "rows", plates={})
