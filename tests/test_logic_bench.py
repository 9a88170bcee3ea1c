# ============================================================================
# test_logic_bench.py         Logic bench runner, parsing and one real case
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import band_search  # noqa: E402
import run_logic_bench as bench  # noqa: E402

RUN_TEXT = """\
event 0.0000 -2 band 8
event 1.7700 87 probe_count 38
event 1.7700 87 band 4
event 29.2900 1463 lock 1
lock_time_us = 29.29
band = 7
pcode = 16
vi_final = 0.93
cal_failed = 0
lock = 1
model done: coldstart, lock = 1
- model/belq_model_top.sv:660: Verilog $finish
"""


# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------
def test_run_output_known_answer():
    run = bench.parse_output(RUN_TEXT)
    assert run["figures"]["lock_time_us"] == 29.29
    assert run["figures"]["band"] == 7
    assert run["events"][1] == (1.77, 87, "probe_count", 38)
    assert not run["assertions"]


def test_assertion_is_kept_as_a_failure():
    text = RUN_TEXT + "[0] %Error: belq_model_counter.sv:50: Assertion failed: assertion: counter loaded modulus 2\n"
    run = bench.parse_output(text)
    assert len(run["assertions"]) == 1
    run["name"] = "x"
    assert "modulus 2" in bench.asserted(run)


@pytest.mark.parametrize("text", [
    RUN_TEXT.replace("band = 7", "band is 7"),
    RUN_TEXT.replace("event 29.2900 1463 lock 1", "event 29.29 lock 1"),
    RUN_TEXT.replace("model done: coldstart, lock = 1\n", ""),
    RUN_TEXT.replace("lock_time_us = 29.29\n", ""),
    RUN_TEXT + "band = 9\n",
    "",
])
def test_garbled_or_missing_output_raises(text):
    with pytest.raises(bench.BenchError):
        bench.parse_output(text)


# ----------------------------------------------------------------------------
# Case counting
# ----------------------------------------------------------------------------
def test_case_lines_known_answer():
    text = ("case a_m4: pass\ncase b: fail (lock fell 200 ns after the last reference edge)\n"
            "case c: pass\ncase d_x1.1: fail (band 6 where an undisturbed start chose 7)\n"
            "case e_from-40: miss (lock fell; listed: no reach)\nfailures = 2\n")
    passes, failures = bench.count_cases(text)
    assert passes == ["a_m4", "c"]
    assert failures == ["b", "d_x1.1", "e_from-40"]


@pytest.mark.parametrize("text", ["case a: passed\n", "case a: fail\n", "failures = 0\n", ""])
def test_garbled_case_lines_raise(text):
    with pytest.raises(bench.BenchError):
        bench.count_cases(text)


def test_judge_counts_failures():
    runs = {"one": {"name": "one"}, "two": {"name": "two"}}
    cases = [("good", ["one"], lambda r: None), ("bad", ["one", "two"], lambda r: f"{len(r)} runs")]
    lines, failed, missed = bench.judge(cases, runs, listed={})
    assert lines == ["case good: pass", "case bad: fail (2 runs)"]
    assert failed == ["bad"] and missed == []


def test_judge_keeps_listed_misses_apart():
    runs = {"one": {"name": "one"}}
    cases = [("good", ["one"], lambda r: None), ("bad", ["one"], lambda r: "no lock")]
    lines, failed, missed = bench.judge(cases, runs, listed={"bad": "table too slow"})
    assert lines == ["case good: pass", "case bad: miss (no lock; listed: table too slow)"]
    assert failed == [] and missed == ["bad"]
    lines, failed, missed = bench.judge(cases, runs, listed={"good": "table too slow"})
    assert lines == ["case good: fail (passes, but is listed as a miss)", "case bad: fail (no lock)"]
    assert failed == ["good", "bad"] and missed == []
    passes, failures = bench.count_cases("case good: pass\ncase bad: miss (no lock; listed: table too slow)\n")
    assert passes == ["good"] and failures == ["bad"]


def frozen(codes):
    return [{"name": f"u{i}", "assertions": [], "figures": {"lock_time_us": 29.0, "cal_failed": 0, "pcode": c}}
            for i, c in enumerate(codes)]


@pytest.mark.parametrize("codes, passes", [((16, 16, 16), True), ((16, 16, 17), False),
                                           ((17, 16, 16), False), ((15, 16, 15), False)])
def test_freeze_check_compares_every_count(codes, passes):
    assert (bench.check_freeze(frozen(codes)) is None) == passes


def stop_run(fall_ns, loss_ns):
    figures = {"lock_time_us": 29.0, "stop_lock_fall_ns": fall_ns, "stop_loss_rise_ns": loss_ns,
               "stop_fb_edges": 250, "stop_vi_min": 0.8, "stop_vi_max": 0.9, "relock_time_us": 29.0}
    return [{"name": "stop", "assertions": [], "figures": figures}]


@pytest.mark.parametrize("fall, loss, passes", [(140.0, 140.0, True), (400.0, 140.0, False),
                                                (140.0, 400.0, False), (-1.0, 140.0, False)])
def test_watchdog_delay_check(fall, loss, passes):
    assert (bench.check_reference_stop(stop_run(fall, loss)) is None) == passes


# ----------------------------------------------------------------------------
# Ring tables
# ----------------------------------------------------------------------------
def test_corner_table_known_answer(cases):
    rows = band_search.band_rows(band_search.read_table(cases / "ring_table_tt.csv"))
    f0, f1, f2, ratio = rows[12]
    assert (f0, f1, f2) == (552.66, 644.26, 741.67)
    assert ratio == pytest.approx((668.75 - 626.02) / 0.2 / 644.26, rel=1e-9)


def table_text(drop=None, vp_points=True, value=None):
    lines = ["corner,band,vi,vp,freq_mhz,duty_pct,ring_buffer_mw"]
    for band in range(16):
        scale = 1.1 ** band
        for vi, f in ((0.5, 230.0), (0.85, 250.0), (1.2, 300.0)):
            if (band, vi) != drop:
                text = value if value and (band, vi) == (3, 0.85) else f"{f * scale:.3f}"
                lines.append(f"tt,{band},{vi},0.85,{text},50,2")
        if vp_points and band == 5:
            lines += [f"tt,5,0.85,0.75,{240 * scale:.3f},50,2", f"tt,5,0.85,0.95,{260 * scale:.3f},50,2"]
    return "# comment line\n" + "\n".join(lines) + "\n"


def test_missing_vp_points_take_the_nearest_band(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(table_text())
    rows = band_search.band_rows(band_search.read_table(path))
    assert rows[5][3] == pytest.approx(20.0 / 0.2 / 250.0, rel=1e-4)
    assert rows[0][3] == rows[5][3] == rows[15][3]
    with pytest.raises(bench.BenchError, match="band 0"):
        band_search.band_rows(band_search.read_table(path), borrow=False)


@pytest.mark.parametrize("kind", ["band", "vp", "number", "file"])
def test_broken_tables_raise(tmp_path, kind):
    path = tmp_path / "table.csv"
    if kind == "band":
        path.write_text(table_text(drop=(9, 1.2)))
    elif kind == "vp":
        path.write_text(table_text(vp_points=False))
    elif kind == "number":
        path.write_text(table_text(value="fast"))
    with pytest.raises(bench.BenchError):
        band_search.band_rows(band_search.read_table(path))


def test_ring_file_known_answer(tmp_path):
    rows = {band: (100.0 + band, 110.0 + band, 130.0 + band, 0.25) for band in range(16)}
    text = bench.write_ring_file(rows, tmp_path / "ring.txt").read_text().splitlines()
    assert text[:3] == ["vi 0.5 0.85 1.2", "vp 0.85", "0 100.0000 110.0000 130.0000 0.250000"]
    assert len(text) == 18 and text[-1].startswith("15 115.0000 ")


# ----------------------------------------------------------------------------
# Drift cases
# ----------------------------------------------------------------------------
DRIFT_NAMES = {f"temperature_drift_{corner}_m{m}_from{start}"
               for corner in ("tt", "ss", "ff") for m in range(4, 9) for start in (-40, 105)}


# Track tables for the plan's tests, made here from the temperature tables:
# every band at vi = vmid scaled by 1 + 0.4 (vt - vmid), which is a test
# input and not the ring.
TRACK_SUPPLY = {"tt": (0.850, 1.80, 27), "ss": (0.807, 1.71, 105), "ff": (0.892, 1.89, -40)}


def track_text(corner, cases, gain=0.4, drop=None):
    vmid, vdd, own = TRACK_SUPPLY[corner]
    ends = band_search.read_temperatures(cases / f"ring_temperature_{corner}.csv")
    lines = ["# synthetic track table for tests", "corner,temp_c,band,vi,vt,freq_mhz"]
    for temperature in sorted({-40, 105, own}):
        x = (temperature + 40) / 145
        for band in range(16):
            middle = ends[-40][(band, 0.85, 0.85)] * (1 - x) + ends[105][(band, 0.85, 0.85)] * x
            for vt in (0.35, (0.35 + vmid) / 2, vmid, (vmid + vdd - 0.45) / 2, vdd - 0.45):
                if drop != (temperature, band, round(vt, 4)):
                    lines.append(f"{corner},{temperature},{band},{vmid},{vt:.4f},{middle * (1 + gain * (vt - vmid)):.3f}")
    return "\n".join(lines) + "\n"


def track_tables(folder, cases):
    paths = {}
    for corner in bench.CORNERS:
        paths[corner] = folder / f"ring_track_{corner}.csv"
        paths[corner].write_text(track_text(corner, cases))
    return paths


def test_track_table_known_answer(tmp_path, cases):
    path = tmp_path / "track.csv"
    path.write_text(track_text("ss", cases))
    track = bench.read_track(path, "ss")
    assert sorted(track) == [-40, 105]
    vts, ratios = track[105][9]
    assert vts == (0.35, 0.5785, 0.807, 1.0335, 1.26)
    assert ratios[2] == 1.0 and ratios[4] == pytest.approx(1 + 0.4 * (1.26 - 0.807), rel=1e-3)
    assert ratios[0] == pytest.approx(1 - 0.4 * (0.807 - 0.35), rel=1e-3)
    text = bench.write_track_file(track[105], tmp_path / "track.txt").read_text().splitlines()
    assert text[0] == "vt 0.35 0.5785 0.807 1.0335 1.26" and len(text) == 17
    assert text[10].split()[0] == "9" and float(text[10].split()[3]) == 1.0


@pytest.mark.parametrize("kind", ["point", "corner", "number", "falling", "file", "temperature"])
def test_broken_track_tables_raise(tmp_path, cases, kind):
    path = tmp_path / "track.csv"
    text = track_text("tt", cases, drop=(105, 3, 0.6) if kind == "point" else None)
    if kind == "corner":
        text = text.replace("\ntt,27,4,", "\nff,27,4,", 1)
    if kind == "number":
        text = text.replace("\ntt,27,4,0.85,0.3500,", "\ntt,27,4,0.85,0.3500,x", 1)
    if kind == "falling":
        text = track_text("tt", cases, gain=-0.4)
    if kind == "temperature":
        text = "\n".join(line for line in text.splitlines() if ",105," not in line) + "\n"
    if kind != "file":
        path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_track(path, "tt")


@pytest.mark.parametrize("ups, downs, count", [(10, 3, 7), (3, 10, -7), (2047, 0, 2047), (2048, 0, -2048),
                                               (0, 2049, 2047)])
def test_signed_count_wraps_as_twelve_bits(ups, downs, count):
    assert bench.signed_count(ups, downs) == count


def test_drift_cases_are_every_corner_modulus_and_end(tmp_path, cases):
    rings = bench.prepare_rings(tmp_path, {c: cases / f"ring_table_{c}.csv" for c in bench.CORNERS},
                                {c: cases / f"ring_temperature_{c}.csv" for c in bench.CORNERS},
                                track_tables(tmp_path, cases))
    runs, plan = bench.plan(rings, bench.BENCH_PARAMS)
    drift = {name: names for name, names, _ in plan if name.startswith("temperature_drift")}
    assert set(drift) == DRIFT_NAMES and len(drift) == 30
    for name, (run,) in drift.items():
        corner, start = name.split("_")[2], int(name.split("from")[1])
        finish = 105 if start == -40 else -40
        assert runs[run]["ring_table"] == str(rings[f"{corner}_{start}"]["file"])
        assert runs[run]["ring_table_far"] == str(rings[f"{corner}_{finish}"]["file"])
        assert runs[run]["track_table"] == str(rings[f"{corner}_{start}"]["track"])
        assert runs[run]["track_table_far"] == str(rings[f"{corner}_{finish}"]["track"])
        assert runs[run]["m"] == int(name.split("_m")[1][0])
        assert runs[run]["drift_ramp_us"] >= 200.0
        assert runs[run]["max_us"] >= bench.LOCK_LIMIT + runs[run]["drift_after_us"] + 2 * runs[run]["drift_ramp_us"]
        assert f"track_rules_drift_{name.split('drift_')[1]}" in {case for case, _, _ in plan}
    assert set(bench.LISTED_MISSES) <= {name for name, _, _ in plan}


def test_plan_without_track_tables_fails(tmp_path, cases):
    rings = bench.prepare_rings(tmp_path, {c: cases / f"ring_table_{c}.csv" for c in bench.CORNERS},
                                {c: cases / f"ring_temperature_{c}.csv" for c in bench.CORNERS})
    with pytest.raises(bench.BenchError):
        bench.plan(rings, bench.BENCH_PARAMS)


def test_temperature_ends_take_their_own_vp_points(tmp_path, cases):
    rings = bench.prepare_rings(tmp_path, {"ff": cases / "ring_table_ff.csv"}, {"ff": cases / "ring_temperature_ff.csv"})
    hot = band_search.read_temperatures(cases / "ring_temperature_ff.csv")[105]
    low, high = hot[(11, 0.85, 0.75)], hot[(11, 0.85, 0.95)]
    assert rings["ff_105"]["rows"][11][3] == pytest.approx((high - low) / 0.2 / hot[(11, 0.85, 0.85)], rel=1e-9)
    assert rings["ff_105"]["rows"][11][3] != rings["ff_-40"]["rows"][11][3]


# ----------------------------------------------------------------------------
# Real runs
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bench_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("logic_bench")


def test_probe_counts_follow_the_table(bench_folder, capsys, cases, monkeypatch):
    # Band 8 at the preset vi runs at 900 MHz with this speed, 72 feedback
    # edges a window at M = 4; each later probe counts its own band. The
    # plan needs track tables, which this case does not use.
    monkeypatch.setattr(bench, "TRACK_TABLES", bench_folder)
    track_tables(bench_folder, cases)
    status = bench.main(["bench", "--case", "count_72_reads_fast", "--out", str(bench_folder)])
    output = capsys.readouterr().out
    assert status == 0
    passes, failures = bench.count_cases(output)
    assert passes + failures == ["count_72_reads_fast"]
    rows = band_search.band_rows(band_search.read_table(ROOT / "tests" / "cases" / "ring_table_tt.csv"))
    speed = 72 / 32 * 400.0 / rows[8][1]
    run = bench.parse_output((bench_folder / "runs" / "count72.log").read_text().split("\n", 1)[1])
    bands = [value for _, _, name, value in run["events"] if name == "band"]
    counts = [value for _, _, name, value in run["events"] if name == "probe_count"]
    probes = list(zip(bands[1:], counts[2:]))
    assert len(probes) >= 3
    for band, count in probes[:3]:
        assert count == pytest.approx(32 * speed * rows[band][1] / 400.0, abs=1.0)


@pytest.mark.parametrize("speed", [1.0, 1.45])
def test_cold_start_settles_on_the_band_curve(bench_folder, capsys, speed):
    # In lock vp rests at vmid, which is the table's vp, so vi must sit where
    # the band's quadratic through its three points gives 600 MHz at M = 6.
    table = ROOT / "tests" / "cases" / "ring_table_tt.csv"
    status = bench.main(["coldstart", "--table", str(table), "--m", "6", "--param", f"ring_scale={speed}",
                         "--out", str(bench_folder / f"cold{speed}"), "--build", str(bench_folder / "model_build")])
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert set(figures) == {"lock_time_us", "band", "pcode", "vi_final", "cal_failed"}
    assert status == (0 if float(figures["lock_time_us"]) > 0 else 1)
    rows = band_search.band_rows(band_search.read_table(table))
    curve = np.polyfit(bench.VI_POINTS, speed * np.array(rows[int(figures["band"])][:3]), 2)
    curve[2] -= 600.0
    vi = [root.real for root in np.roots(curve) if 0.5 <= root.real <= 1.2]
    assert len(vi) == 1
    assert float(figures["vi_final"]) == pytest.approx(vi[0], abs=1e-3)


# Two rings written here: the far one moves each vi point by its own ratio
# and raises Kv_p / f from 0.20 to 0.28 /V.
DRIFT_START = {band: (410.0 * 1.07 ** (band - 8), 450.0 * 1.07 ** (band - 8), 525.0 * 1.07 ** (band - 8), 0.20)
               for band in range(16)}
DRIFT_RATIOS = (0.97, 0.95, 0.92, 1.4)
DRIFT_FAR = {band: tuple(value * ratio for value, ratio in zip(row, DRIFT_RATIOS)) for band, row in DRIFT_START.items()}


def drift_frequency(band, fraction, vi, vp):
    """The band's frequency on the ring's law, each point and Kv_p / f moved
    by the fraction from the start ring toward the far one."""
    *points, ratio = (start + fraction * (far - start) for start, far in zip(DRIFT_START[band], DRIFT_FAR[band]))
    return np.polyval(np.polyfit(bench.VI_POINTS, points, 2), vi) * (1.0 + ratio * (vp - bench.VP_REST))


@pytest.mark.parametrize("fraction", [0.0, 0.5, 1.0])
def test_ring_follows_both_tables_point_by_point(bench_folder, fraction):
    # vmid 0.95 V keeps vp 0.1 V above the tables' vp in lock, so the run
    # also weighs Kv_p / f; lock puts the ring on 600 MHz at M = 6
    binary = bench.run_model.build(bench_folder / "model_build")
    folder = bench_folder / f"drift{fraction:g}"
    folder.mkdir()
    start = bench.write_ring_file(DRIFT_START, folder / "start.txt")
    far = bench.write_ring_file(DRIFT_FAR, folder / "far.txt")
    run = bench.run_coldstart(binary, folder, "drift", dict(ring_table=start, ring_table_far=far, drift=fraction,
                                                           m=6, vmid=0.95))
    f = run["figures"]
    assert not run["assertions"] and f["lock"] == 1 and f["lock_falls"] == 0
    assert 0.5 < f["vi_final"] < 1.2 and f["vp_final"] == pytest.approx(0.95, abs=0.01)
    assert drift_frequency(int(f["band"]), fraction, f["vi_final"], f["vp_final"]) == pytest.approx(600.0, rel=3e-4)
    # the start and far rings alone are 3 to 8% apart, and Kv_p / f moves the
    # frequency by 0.8% at this vp from one end to the other
    for other in {0.0, 0.5, 1.0} - {fraction}:
        assert drift_frequency(int(f["band"]), other, f["vi_final"], f["vp_final"]) != pytest.approx(600.0, rel=2e-3)


def test_far_table_on_other_vi_points_is_fatal(bench_folder):
    binary = bench.run_model.build(bench_folder / "model_build")
    folder = bench_folder / "drift_points"
    folder.mkdir()
    start = bench.write_ring_file(DRIFT_START, folder / "start.txt")
    far = folder / "far.txt"
    far.write_text(bench.write_ring_file(DRIFT_FAR, far).read_text().replace("vi 0.5 0.85 1.2", "vi 0.4 0.85 1.2"))
    run = bench.run_coldstart(binary, folder, "drift", dict(ring_table=start, ring_table_far=far, m=6))
    assert any("vi points or vp differ" in line for line in run["assertions"])


def test_search_before_the_bias_is_an_assertion(bench_folder, capsys):
    # a bias three times slower than the logic's 50-cycle timer
    table = ROOT / "tests" / "cases" / "ring_table_tt.csv"
    status = bench.main(["coldstart", "--table", str(table), "--m", "8", "--param", "t_bias=3e-6",
                         "--out", str(bench_folder / "slow_bias"), "--build", str(bench_folder / "model_build")])
    captured = capsys.readouterr()
    assert status == 1
    assert "before the bias was ready" in captured.err
    assert "lock_time_us = nan" in captured.out


# ----------------------------------------------------------------------------
# Band and hand-back checks
# ----------------------------------------------------------------------------
def figures_run(name, events=(), **figures):
    base = {"lock_time_us": 31.85, "band": 11, "pcode": 16, "lock": 1, "loss_of_lock": 0, "lock_falls": 0}
    base.update(figures)
    return {"name": name, "assertions": [], "figures": base, "events": list(events)}


@pytest.mark.parametrize("band, allowed, passes", [(11, [11], True), (12, [11, 12], True), (12, [11], False),
                                                   (10, [11, 12], False)])
def test_band_check_against_the_replica(band, allowed, passes):
    assert (bench.band_check(allowed)([figures_run("cold", band=band)]) is None) == passes


def test_band_check_without_a_band_fails():
    run = figures_run("cold")
    del run["figures"]["band"]
    assert bench.band_check([11])([run]) is not None


LOCKED = [(31.85, 1591, "lock", 1), (32.88, 1642, "write2", 0)]


@pytest.mark.parametrize("events, figures, passes", [
    (LOCKED, {}, True),
    (LOCKED, {"lock_falls": 1}, False),
    (LOCKED, {"loss_of_lock": 1}, False),
    (LOCKED, {"band": 0}, False),
    (LOCKED + [(33.0, 1650, "band", 0), (33.1, 1655, "band", 11)], {}, False),
    (LOCKED + [(33.0, 1650, "pcode", 0), (33.1, 1655, "pcode", 16)], {}, False),
    ([(31.85, 1591, "lock", 1)], {}, False),
    ([(30.0, 1500, "write2", 0), (31.85, 1591, "lock", 1)], {}, False),
])
def test_handback_check(events, figures, passes):
    runs = [figures_run("handback", events, **figures), figures_run("plain")]
    assert (bench.handback_check(2)(runs) is None) == passes


DRIFT = [(0.0, -2, "band", 8), (3.0, 150, "band", 11), (31.85, 1591, "lock", 1), (32.85, 1641, "drift", 1),
         (82.85, 4141, "drift", 2), (132.85, 6641, "drift", 0)]


@pytest.mark.parametrize("events, figures, passes", [
    (DRIFT, {}, True),
    (DRIFT + [(70.05, 3500, "lock", 0), (71.0, 3550, "band", 12)], {"lock_falls": 1, "loss_of_lock": 1,
                                                                  "band": 12}, False),
    (DRIFT + [(90.0, 4500, "loss_of_lock", 1), (91.0, 4550, "loss_of_lock", 0)], {}, False),
    (DRIFT, {"loss_of_lock": 1}, False),
    (DRIFT, {"lock": 0}, False),
    (DRIFT[:-1], {}, False),
    (DRIFT[:-2] + DRIFT[-1:], {}, False),
    (DRIFT, {"lock_time_us": -1.0}, False),
])
def test_drift_check(events, figures, passes):
    run = figures_run("drift", sorted(events), vi_min=0.8, vi_max=1.2, **figures)
    reason = bench.check_drift([run])
    assert (reason is None) == passes
    if figures.get("lock_falls"):
        assert "from band 11" in reason and "37.2 us into the drift out" in reason


def test_drift_check_tells_the_way_back():
    events = sorted(DRIFT + [(90.05, 4500, "lock", 0)])
    run = figures_run("drift", events, vi_min=0.8, vi_max=1.2, lock=0, lock_falls=1)
    assert "7.2 us into the drift back" in bench.check_drift([run])


# ----------------------------------------------------------------------------
# Tracking checks
# ----------------------------------------------------------------------------
def track_run(events=(), **figures):
    base = dict(track_ups=2, track_downs=1, track_count=1, track_up_in_flight=0, track_dn_in_flight=0,
                vt_final=0.85, vt_mid=0.85, vt_high_end=1.35, track_limit=0, track_unlocked=0, track_both=0,
                track_in_stop=0, track_spacing_min=16, track_width_min_ns=20.0, track_width_max_ns=20.0,
                vi_final=0.9)
    base.update(figures)
    pulses = [(31.85, 1591, "lock", 1), (32.0, 1600, "track_up", 1), (32.32, 1616, "track_dn", 1),
              (32.64, 1632, "track_up", 2)]
    return figures_run("track", list(pulses) + list(events), **base)


@pytest.mark.parametrize("figures, events, passes", [
    ({}, [], True),
    ({"track_spacing_min": 15}, [], False),
    ({"track_both": 1}, [], False),
    ({"track_unlocked": 1}, [], False),
    ({"track_in_stop": 1}, [], False),
    ({"track_width_max_ns": 160.0}, [], False),
    ({"track_count": -1}, [], False),
    ({"track_count": 0, "track_up_in_flight": 1}, [], True),
    ({}, [(20.0, 1000, "track_up", 1)], False),
    ({"track_count": 0}, [(32.5, 1624, "track_preset", 1), (32.6, 1630, "track_preset", 0)], False),
    ({"track_count": 1}, [(32.5, 1624, "track_preset", 1), (32.6, 1630, "track_preset", 0)], True),
])
def test_track_rules_check(figures, events, passes):
    assert (bench.check_track_rules([track_run(events, **figures)]) is None) == passes


def test_track_rules_without_figures_fail():
    run = figures_run("track")
    with pytest.raises(bench.BenchError):
        bench.check_track_rules([run])


@pytest.mark.parametrize("side, figures, passes", [
    ("track_ups", {}, True),
    ("track_downs", {"track_downs": 0}, False),
    ("track_ups", {"vi_final": 1.05}, False),
    ("track_ups", {"track_limit": 1}, False),
    ("track_ups", {"lock_falls": 1}, False),
])
def test_pull_in_check(side, figures, passes):
    assert (bench.pull_in_check(side)([track_run(**figures)]) is None) == passes


def drift_run(**figures):
    events = [(31.85, 1591, "lock", 1), (32.85, 1640, "drift", 1), (332.85, 16640, "drift", 2),
              (632.85, 31640, "drift", 0), (0.0, -2, "band", 13)]
    return track_run(events, vi_min=0.7, vi_max=1.0, **figures)


@pytest.mark.parametrize("figures, events, passes", [
    ({}, [], True),
    ({"track_limit": 1}, [], False),
    ({}, [(100.0, 5000, "track_limit", 1)], False),
])
def test_drift_check_needs_track_limit_low(figures, events, passes):
    run = drift_run(**figures)
    run["events"] += events
    assert (bench.check_drift([run]) is None) == passes


def test_track_model_run_moves_vt_by_its_pulses(bench_folder, cases):
    # tt at M = 8 locks below the window, so down pulses pull vi in; vt moves
    # by 0.33 mV a pulse, and the ring then runs at the band's frequency at
    # vi times the track table's ratio at vt
    binary = bench.run_model.build(bench_folder / "model_build")
    folder = bench_folder / "track"
    folder.mkdir()
    (folder / "track.csv").write_text(track_text("tt", cases))
    rings = bench.prepare_rings(folder, {"tt": cases / "ring_table_tt.csv"}, {}, {"tt": folder / "track.csv"})
    run = bench.run_coldstart(binary, folder, "pull", dict(bench.BENCH_PARAMS, ring_table=rings["tt"]["file"],
                                                          track_table=rings["tt"]["track"], m=8, max_us=120,
                                                          speed_step_us=1.0, speed_step=1.0))
    f = run["figures"]
    assert not run["assertions"] and f["lock"] == 1 and f["track_downs"] > 10
    net = f["track_ups"] - f["track_downs"] - f["track_up_in_flight"] + f["track_dn_in_flight"]
    assert f["vt_final"] - f["vt_mid"] == pytest.approx(0.33e-3 * net, abs=1e-9)
    vts, ratios = rings["tt"]["ratios"][int(f["band"])]
    ratio = float(np.interp(f["vt_final"], vts, ratios))
    frequency = bench.band_curve(rings["tt"]["rows"][int(f["band"])][:3], f["vi_final"])
    frequency *= 1.0 + rings["tt"]["rows"][int(f["band"])][3] * (f["vp_final"] - bench.VP_REST)
    assert frequency * ratio == pytest.approx(800.0, rel=3e-4)
    assert frequency != pytest.approx(800.0, rel=3e-3)
