# ============================================================================
# test_vco_sweep.py           Tuning table figures
# ============================================================================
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
@pytest.mark.parametrize("target, nearer", [(560.0, "slow"), (570.0, "fast")])
def test_nearest_band_by_ratio(slow, fast, target, nearer):
    # 570 MHz is nearer 400 by difference but nearer 800 by ratio
    table = {(slow, 0.85, REST): 400.0, (fast, 0.85, REST): 800.0}
    expected = slow if nearer == "slow" else fast
    assert vco_sweep.nearest_band(table, target) == expected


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
