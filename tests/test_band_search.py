# ============================================================================
# test_band_search.py         Replica of the logic's band search
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import band_search  # noqa: E402


def table_of(preset, low=0.9, high=1.14):
    """Ring table with the given preset frequency (MHz) of each band."""
    table = {}
    for band, frequency in preset.items():
        table[(band, 0.5, 0.85)] = low * frequency
        table[(band, 0.85, 0.85)] = frequency
        table[(band, 1.2, 0.85)] = high * frequency
    return table


def bands_around(target_11, target_12):
    """Band 11 and 12 at the given frequencies, every other band 10% apart."""
    preset = {band: 750.0 * 1.1 ** (band - 11) for band in range(16)}
    preset[11], preset[12] = target_11, target_12
    preset[13] = 1.1 * target_12
    return table_of(preset)


# ----------------------------------------------------------------------------
# Decision
# ----------------------------------------------------------------------------
def test_known_band():
    # At M = 8, band 11 counts 63 and band 12 counts 65 in 64 cycles. Band 11
    # keeps 1130/16384 of its reach upward, band 12 1109/16384 downward
    # (worked by hand from REACH_UP and REACH_DOWN).
    assert band_search.reach_score(63, 11) == 1130
    assert band_search.reach_score(65, 12) == 1109
    assert band_search.search_bands(bands_around(787.5, 812.5), 8) == [11]


def test_count_on_either_side_gives_both_bands():
    # Band 12 counts 68.5: a reading of 68 keeps 404 and beats band 11's
    # 296 at 60 counts, a reading of 69 keeps 169 and loses to it (worked
    # by hand).
    assert band_search.reach_score(60, 11) == 296
    assert band_search.reach_score(68, 12) == 404
    assert band_search.reach_score(69, 12) == 169
    assert band_search.search_bands(bands_around(750.0, 856.25), 8) == [11, 12]


def test_equal_count_errors_either_side():
    # Bands 11 and 12 count 58 and 70: 6 counts slow leaves band 11 260
    # short upward, 6 counts fast leaves band 12 66 short downward. The faster
    # band wins because its reach down spans 5.74 counts and band 11's reach
    # up 4.98 (worked by hand).
    assert band_search.reach_score(58, 11) == -260
    assert band_search.reach_score(70, 12) == -66
    assert band_search.search_bands(bands_around(725.0, 875.0), 8) == [12]


def test_band_zero_by_extrapolation():
    # Every probed band is fast at M = 4; band 0 counts about 71.3 from bands 1 and 2.
    preset = {band: 445.5 * 1.1 ** band for band in range(16)}
    counts = band_search.preset_counts(table_of(preset), 4)
    assert counts[1] == pytest.approx(78.408)
    assert band_search.search_bands(table_of(preset), 4) == [0]


def test_tie_goes_to_the_slower_band_in_both_orders():
    assert band_search.better(100, 3, 100, 4)
    assert not band_search.better(100, 4, 100, 3)
    assert band_search.better(101, 4, 100, 3)
    assert not band_search.better(100, 3, 101, 4)


def test_readings():
    assert band_search.readings(60.0) == [60]
    assert band_search.readings(66.5) == [66, 67]
    assert band_search.readings(256.5) == [0, 1]


# ----------------------------------------------------------------------------
# Reach constants
# ----------------------------------------------------------------------------
def test_no_tables_fail():
    with pytest.raises(band_search.SearchError):
        band_search.reach_constants([])


def test_reach_takes_the_least_of_the_tables_in_both_orders():
    narrow = table_of({band: 500.0 for band in range(16)}, low=0.92, high=1.10)
    wide = table_of({band: 500.0 for band in range(16)}, low=0.88, high=1.16)
    for order in ((narrow, wide), (wide, narrow)):
        down, up = band_search.reach_constants(order)
        assert down == (math.floor(256 * 0.08 + 1e-9),) * 16
        assert up == (math.floor(256 * 0.10 + 1e-9),) * 16


def test_rtl_constants_match_the_replica_and_the_tables(cases):
    rtl = band_search.rtl_constants()
    assert rtl["REACH_DOWN"] == band_search.REACH_DOWN
    assert rtl["REACH_UP"] == band_search.REACH_UP
    assert rtl["WINDOW_CYCLES"] == band_search.WINDOW_CYCLES
    tables = []
    for corner in ("tt", "ss", "ff"):
        tables.append(band_search.read_table(cases / f"ring_table_{corner}.csv"))
        tables += band_search.read_temperatures(cases / f"ring_temperature_{corner}.csv").values()
    assert len(tables) == 9
    assert band_search.reach_constants(tables) == (band_search.REACH_DOWN, band_search.REACH_UP)


def test_corner_tables_known_bands(cases):
    table = band_search.read_table(cases / "ring_table_ff.csv")
    assert band_search.search_bands(table, 8) == [11]
    assert band_search.search_bands(table, 4) == [1]

    # ss at M = 4: band 10 counts 60.76 and band 11 68.05, and readings of
    # 60 and 68 take band 11 where 61 keeps band 10 (counts from a replay)
    table = band_search.read_table(cases / "ring_table_ss.csv")
    assert band_search.search_bands(table, 4) == [10, 11]


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------
def test_missing_preset_point_fails():
    table = bands_around(750.0, 850.0)
    del table[(5, 0.85, 0.85)]
    with pytest.raises(band_search.SearchError):
        band_search.search_bands(table, 8)


@pytest.mark.parametrize("value", [math.nan, -10.0, 0.0, math.inf])
def test_bad_frequency_fails(value):
    table = bands_around(750.0, 850.0)
    table[(9, 0.85, 0.85)] = value
    with pytest.raises(band_search.SearchError):
        band_search.search_bands(table, 8)


@pytest.mark.parametrize("m", [3, 9])
def test_modulus_outside_the_plan_fails(m):
    with pytest.raises(band_search.SearchError):
        band_search.search_bands(bands_around(750.0, 850.0), m)


def test_falling_band_fails_the_reach():
    table = bands_around(750.0, 850.0)
    table[(4, 1.2, 0.85)] = 0.5 * table[(4, 0.85, 0.85)]
    with pytest.raises(band_search.SearchError):
        band_search.reach_constants([table])


def test_garbled_rtl_fails(tmp_path):
    text = band_search.RTL.read_text().replace("5'd21, 5'd22, ", "5'd21, ", 1)
    path = tmp_path / "belq_band_search.sv"
    path.write_text(text)
    with pytest.raises(band_search.SearchError):
        band_search.rtl_constants(path)


def test_garbled_table_file_fails(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("corner,band,vi,vp,freq_mhz\ntt,0,0.85,0.85,fast\n")
    with pytest.raises(band_search.BenchError):
        band_search.search_bands(band_search.read_table(path), 8)
    assert band_search.main([str(path)]) == 1


# ----------------------------------------------------------------------------
# Margin over temperature
# ----------------------------------------------------------------------------
def test_drift_margin_takes_the_worse_end_in_both_orders():
    # band 0 at a 400 MHz target: 360 to 456 MHz cold, 380 to 420 MHz hot,
    # so 5.3% left downward and 5.0% upward
    cold = table_of({0: 400.0}, low=0.90, high=1.14)
    hot = table_of({0: 400.0}, low=0.95, high=1.05)
    for order in ((cold, hot), (hot, cold)):
        assert band_search.drift_margin(order, 0, 4) == pytest.approx(5.0)
    short = table_of({0: 380.0}, low=0.90, high=1.04)
    assert band_search.drift_margin([cold, short], 0, 4) == pytest.approx(100 * (380 * 1.04 / 400 - 1))
    assert band_search.drift_margin([cold, short], 0, 4) < 0


def test_drift_listing_known_answer(tmp_path, capsys):
    # band 0 runs at 400 MHz at the preset at both ends and spans 380 to
    # 420 MHz at 105 C, so the search takes it at either end and it keeps
    # 5.0% over both
    lines = ["corner,temp_c,band,vi,vp,freq_mhz"]
    for temperature, low, high in ((-40, 0.90, 1.14), (105, 0.95, 1.05)):
        preset = {band: 400.0 * 1.1 ** band for band in range(16)}
        for (band, vi, vp), value in with_vp_points(table_of(preset, low, high), 0, 0.25).items():
            lines.append(f"tt,{temperature},{band},{vi},{vp},{value:.4f}")
        for band in range(1, 16):
            lines += [f"tt,{temperature},{band},0.85,0.75,{preset[band] * 0.975:.4f}",
                      f"tt,{temperature},{band},0.85,0.95,{preset[band] * 1.025:.4f}"]
    path = tmp_path / "ring_temperature_tt.csv"
    path.write_text("\n".join(lines) + "\n")
    assert band_search.main(["--drift", str(path)]) == 0
    output = capsys.readouterr().out.splitlines()
    assert "ring_temperature_tt.csv: M = 4 searched at -40 C: band 0 +5.0%" in output
    assert "ring_temperature_tt.csv: M = 4 searched at 105 C: band 0 +5.0%" in output


def test_drift_listing_without_vp_points_fails(tmp_path):
    lines = ["corner,temp_c,band,vi,vp,freq_mhz"]
    for temperature in (-40, 105):
        for (band, vi, vp), value in table_of({band: 400.0 * 1.1 ** band for band in range(16)}).items():
            lines.append(f"tt,{temperature},{band},{vi},{vp},{value:.4f}")
    path = tmp_path / "ring_temperature_tt.csv"
    path.write_text("\n".join(lines) + "\n")
    assert band_search.main(["--drift", str(path)]) == 1


def test_drift_margin_without_an_end_fails():
    table = table_of({0: 400.0})
    del table[(0, 1.2, 0.85)]
    with pytest.raises(band_search.SearchError):
        band_search.drift_margin([table], 0, 4)


# ----------------------------------------------------------------------------
# Preset away from the table's point
# ----------------------------------------------------------------------------
def with_vp_points(table, band, share):
    table = dict(table)
    preset = table[(band, 0.85, 0.85)]
    table[(band, 0.85, 0.75)] = preset * (1 - 0.1 * share)
    table[(band, 0.85, 0.95)] = preset * (1 + 0.1 * share)
    return table


def test_preset_on_the_table_point_reads_the_table():
    table = with_vp_points(bands_around(750.0, 850.0), 5, 0.25)
    on_point = band_search.preset_counts(table, 8)
    through_curve = band_search.preset_counts(table, 8, preset_vi=0.85 + 1e-12, rest_vp=0.85)
    for band in range(16):
        assert through_curve[band] == pytest.approx(on_point[band], rel=1e-9)


def test_preset_away_from_the_table_known_answer():
    # band 11: 675, 750 and 855 MHz at vi = 0.5, 0.85 and 1.2 V; the quadratic
    # gives 750 + 0.05 x 257.14 + 0.05^2 x 122.45 = 763.16 MHz at 0.9 V, and
    # vp 0.05 V above rest at Kv_p / f = 0.25 /V adds 1.25%
    table = with_vp_points(bands_around(750.0, 850.0), 11, 0.25)
    rows = band_search.band_rows(table)
    frequency = band_search.preset_frequency(rows, 11, 0.9, 0.9)
    curve = 750.0 + 0.05 * 180.0 / 0.7 + 0.05 ** 2 * 30.0 / (2 * 0.35 ** 2)
    assert curve == pytest.approx(763.16, abs=0.01)
    assert frequency == pytest.approx(curve * 1.0125, rel=1e-9)
    assert band_search.preset_counts(table, 8, 0.9, 0.9)[11] == pytest.approx(64 * frequency / 800)


def test_faster_preset_moves_the_search_down():
    table = with_vp_points(bands_around(750.0, 856.25), 11, 0.25)
    assert band_search.search_bands(table, 8) == [11, 12]
    assert band_search.search_bands(table, 8, preset_vi=0.95, rest_vp=0.95) == [11]
    assert band_search.search_bands(table, 8, preset_vi=0.75, rest_vp=0.75) == [12]


@pytest.mark.parametrize("preset_vi", [0.45, 1.25])
def test_preset_outside_the_table_fails(preset_vi):
    table = with_vp_points(bands_around(750.0, 850.0), 5, 0.25)
    with pytest.raises(band_search.SearchError):
        band_search.search_bands(table, 8, preset_vi=preset_vi, rest_vp=0.85)


def test_preset_away_without_vp_points_fails():
    with pytest.raises(band_search.SearchError):
        band_search.search_bands(bands_around(750.0, 850.0), 8, preset_vi=0.9, rest_vp=0.9)
