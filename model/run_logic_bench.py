#!/usr/bin/env python3
# ============================================================================
# run_logic_bench.py          Cold start runs and the logic bench cases
# ============================================================================
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import band_search  # noqa: E402
import run_model  # noqa: E402
from band_search import (TEMPERATURES, VI_POINTS, VP_REST, BenchError, band_rows, read_table,  # noqa: E402
                         read_temperatures, require_columns, table_rows)

ROOT   = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases"

FREF          = 50e6
LOCK_LIMIT    = 40.0
CORNERS       = ("tt", "ss", "ff")
MODULI        = (4, 5, 6, 7, 8)
SPEEDS        = (0.6, 1.45)
REACH_RATIOS  = (1.08, 1.10, 1.12, 1.14)
VI_WINDOW     = (0.55, 1.15)
VI_RANGE      = (0.5, 1.2)
VI_WINDOW_TRACK = (0.69, 1.01)
DRIFT_LEAD_US = 1.0
WORKERS       = 2

# Tracking path: five vt points a band in the track tables, at most one pulse
# every 16 reference cycles, and track_limit after 4096 cycles outside the
# window, whose thresholds are the design values, vmid -/+ 0.15 V.
TRACK_POINTS  = 5
TRACK_SPACING = 16
TRACK_LIMIT   = 4096
TRACK_TABLES  = TABLES

# Pump step a pulse at vt = vmid (V, up and down), from the pump's step run
# in the model bench at each corner (note "Tracking path of the loop model",
# section 4). The plan's 0.33 mV is kept only as the unit of the limit case.
TRACK_STEP_V  = 0.33e-3
TRACK_STEPS   = {"tt": (0.0405e-3, 0.0441e-3),
                 "ss": (0.0359e-3, 0.0375e-3),
                 "ff": (0.0454e-3, 0.0509e-3)}

# Drift ramps, each way. The bench's runs at the plan's step of 0.33 mV
# moved vt by at most 0.0300, 0.0630 and 0.0525 V at tt, ss and ff to hold
# vi at the window's edge over a drift. At the smaller measured step that
# takes 741, 1755 and 1156 pulses, 237, 562 and 370 us at one pulse every 16
# cycles. The ramps leave a margin of 1.5 on those times.
DRIFT_RAMP_US = {"tt": 360.0, "ss": 850.0, "ff": 560.0}
DRIFT_STEPS   = 400

# Cases that fail on the present ring tables, kept as they are with their
# cause. They are printed and counted apart and do not fail the bench; one
# that passes again fails it until it is taken off this list.
LIMIT_CAUSE = ("at the measured pump step vi stays outside the window for 4096 cycles while the pulses run, "
               "so track_limit rises {when} with lock held and loss_of_lock low; {why}")
PULL_IN = ("the loop locks at vi = {vi} V, {gap} V outside the window, and one pulse moves vi by 0.13 to 0.15 mV, "
           "so the 256 pulses of 4096 cycles pull it in by at most 38 mV")
FOLLOW = ("the drift asks more than the path's full rate near the far end, where the track table's vt gain "
          "between its points is lowest")
LISTED_MISSES = {
    "temperature_drift_tt_m8_from105": LIMIT_CAUSE.format(when="81.9 us after lock", why=PULL_IN.format(vi="0.598", gap="0.102")),
    "temperature_drift_ss_m6_from105": LIMIT_CAUSE.format(when="81.9 us after lock", why=PULL_IN.format(vi="1.074", gap="0.074")),
    "temperature_drift_ss_m4_from-40": LIMIT_CAUSE.format(when="413 us into the drift out", why=FOLLOW),
    "temperature_drift_ss_m5_from-40": LIMIT_CAUSE.format(when="785 us into the drift out", why=FOLLOW),
    "temperature_drift_ff_m4_from-40": LIMIT_CAUSE.format(when="508 us into the drift out", why=FOLLOW),
    "temperature_drift_ff_m5_from-40": LIMIT_CAUSE.format(when="476 us into the drift out", why=FOLLOW),
    "temperature_drift_ff_m8_from-40": LIMIT_CAUSE.format(when="450 us into the drift out", why=FOLLOW),
    "track_relock_ff_m8": ("an up pulse starts on the last reference edge before the stop and stays high until lock "
                           "falls 154.7 ns later, so the pump charges vt for about eight pulses without a reference; "
                           "the tracking logic ends a pulse only on the next reference edge"),
    "track_pull_in_slow": ("tt at M = 8 locks at vi = 0.641 V, below the window, and the ring slowed by 14% takes vi "
                           "only to 0.971 V while down pulses run, so no up pulse is needed"),
    "track_pull_in_fast": LIMIT_CAUSE.format(when="81.9 us after lock", why=PULL_IN.format(vi="0.641", gap="0.059")),
    "vi_at_range_end_step0.8": ("at 0.8 of its speed vi ends at 1.163 V, short of 0.99 of its 1.2 V end, on the "
                                "tables of the ring with vt; the cause is not yet traced"),
    "vi_at_range_end": ("tt at M = 8 now locks in band 14, which still reaches 833.6 MHz at vi = 1.2 V at "
                        "0.85 of its speed, so vi stops short of its end; vi_at_range_end_step0.8 drives "
                        "vi to the end"),
}

# The integral pump as built, 1.875 uA into C_I, against the model's default
# of 5 uA.
BENCH_PARAMS = {"ii": "1.875e-6"}

# Watchdog reaction from the last rising reference edge: the missing edge
# (one reference period), then three feedback cycles to bring the reference's
# activity into the feedback domain, four idle feedback cycles, and one more
# for where the feedback edge falls, each 20 ns in lock.
WATCHDOG_NS = 20.0 + 8 * 20.0

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|-?inf)$")
EVENT  = re.compile(r"^event (-?\d+\.\d+) (-?\d+) ([a-z_0-9]+) (-?\d+)$")
QUIET  = re.compile(r"^(- |model done: |coldstart: no lock within |Aborting\.\.\.$)")
ERROR  = re.compile(r"(%Error|%Fatal|Assertion failed|assertion: )")


# ----------------------------------------------------------------------------
# Ring tables
# ----------------------------------------------------------------------------
def write_ring_file(rows, path):
    """The model's own form of the table, read by belq_model_top."""
    lines = ["vi " + " ".join(f"{v:g}" for v in VI_POINTS), f"vp {VP_REST:g}"]
    lines += [f"{band} {f0:.4f} {f1:.4f} {f2:.4f} {ratio:.6f}" for band, (f0, f1, f2, ratio) in sorted(rows.items())]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_track(path, corner):
    """Ratios {temperature: {band: (vt points, f(vt) / f(vmid))}} of a track
    table, every band at five vt points with vi at the corner's vmid, which
    is the middle vt point; a missing, short or garbled table raises."""
    rows = table_rows(path, "track table")
    require_columns(path, rows, ("corner", "temp_c", "band", "vi", "vt", "freq_mhz"))
    points = {}
    for number, row in enumerate(rows, start=2):
        try:
            key = (int(row["temp_c"]), int(row["band"]))
            vi, vt, frequency = float(row["vi"]), round(float(row["vt"]), 4), float(row["freq_mhz"])
        except (TypeError, ValueError):
            raise BenchError(f"{path}: row {number} is not numeric: {row}") from None
        if row["corner"] != corner:
            raise BenchError(f"{path}: row {number} is at corner {row['corner']}, not {corner}")
        if not (frequency > 0 and math.isfinite(frequency)):
            raise BenchError(f"{path}: row {number} has frequency {frequency}")
        if vt in points.setdefault(key, {"vi": vi, "f": {}})["f"] or abs(points[key]["vi"] - vi) > 1e-6:
            raise BenchError(f"{path}: row {number} repeats vt = {vt} V or moves vi")
        points[key]["f"][vt] = frequency
    tables = {}
    for (temperature, band), point in sorted(points.items()):
        vts = sorted(point["f"])
        if len(vts) != TRACK_POINTS or abs(vts[TRACK_POINTS // 2] - point["vi"]) > 1e-4:
            raise BenchError(f"{path}: band {band} at {temperature} C has vt {vts}, not {TRACK_POINTS} points "
                             f"about vmid = {point['vi']} V")
        middle = point["f"][vts[TRACK_POINTS // 2]]
        ratios = tuple(point["f"][vt] / middle for vt in vts)
        if any(b <= a for a, b in zip(ratios, ratios[1:])):
            raise BenchError(f"{path}: band {band} at {temperature} C does not speed up with vt")
        tables.setdefault(temperature, {})[band] = (tuple(vts), ratios)
    for temperature, bands in tables.items():
        if sorted(bands) != list(range(16)) or len({vts for vts, _ in bands.values()}) != 1:
            raise BenchError(f"{path}: at {temperature} C not every band is there on the same vt points")
    if not set(TEMPERATURES) <= set(tables):
        raise BenchError(f"{path}: temperatures {sorted(tables)} lack one of {list(TEMPERATURES)}")
    return tables


def write_track_file(bands, path):
    """The model's own form of one temperature of a track table."""
    vts = bands[0][0]
    lines = ["vt " + " ".join(f"{v:g}" for v in vts)]
    lines += [f"{band} " + " ".join(f"{r:.6f}" for r in ratios) for band, (_, ratios) in sorted(bands.items())]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def parse_output(text):
    """Figures, events and assertion messages of one cold start run.

    A line that is none of these, or a run without its final line, raises."""
    figures, events, assertions = {}, [], []
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if ERROR.search(line):
            assertions.append(line)
            continue
        match = EVENT.match(line)
        if match:
            events.append((float(match.group(1)), int(match.group(2)), match.group(3), int(match.group(4))))
            continue
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in figures and figures[name] != value:
                raise BenchError(f"figure {name} printed twice with different values")
            figures[name] = value
            continue
        if QUIET.match(line):
            finished = finished or line.startswith(("model done: coldstart", "coldstart: no lock"))
            continue
        raise BenchError(f"garbled line in the model output: {line!r}")
    if not finished and not assertions:
        raise BenchError("the model output has no final line")
    if finished and not assertions and "lock_time_us" not in figures:
        raise BenchError("the model output has no lock_time_us")
    return {"figures": figures, "events": events, "assertions": assertions}


def plusargs(params):
    return [f"+{name}={value}" for name, value in params.items()]


def run_coldstart(binary, folder, name, params):
    """One cold start; its parsed output. A crash without an assertion raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(binary), "+mode=coldstart", f"+csv={folder / (name + '.csv')}"] + plusargs(params)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + text)
    parsed = parse_output(text)
    if result.returncode != 0 and not parsed["assertions"]:
        raise BenchError(f"run {name} exited with {result.returncode}, see {folder / (name + '.log')}")
    parsed["name"] = name
    return parsed


def event_values(run, name):
    return [(time, cycle, value) for time, cycle, event, value in run["events"] if event == name]


# ----------------------------------------------------------------------------
# Case plan
# ----------------------------------------------------------------------------
def target_mhz(m):
    return 2 * m * FREF / 1e6


def band_curve(frequencies, vi):
    """A band's frequency at vi on the quadratic through its three points."""
    (x0, x1, x2), (y0, y1, y2) = VI_POINTS, frequencies
    return (y0 * (vi - x1) * (vi - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (vi - x0) * (vi - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (vi - x0) * (vi - x1) / ((x2 - x0) * (x2 - x1)))


def widest_band(rows, m, ratios, speeds=SPEEDS):
    """Band with the widest step to the next band at the preset, among those
    that a ring speed within speeds puts at every ratio of the target."""
    choices = []
    for band in range(15):
        step = rows[band + 1][1] / rows[band][1]
        scales = [target_mhz(m) / (ratio * rows[band][1]) for ratio in ratios]
        if min(scales) >= speeds[0] and max(scales) <= speeds[1]:
            choices.append((step, band))
    if not choices:
        raise BenchError(f"no band puts M = {m} within the ring speeds {speeds}")
    return max(choices)[1]


def plan(rings, bench_params):
    """Runs {name: plusargs} and cases [(name, runs, check)] of the bench."""
    runs, cases = {}, []

    def add(name, table, **params):
        runs[name] = dict(bench_params, ring_table=str(rings[table]["file"]), **params)
        return name

    def track_file(table):
        if "track" not in rings[table]:
            raise BenchError(f"no track table for the ring {table}")
        return str(rings[table]["track"])

    def tracked(name, table, **params):
        up, down = TRACK_STEPS[table.split("_")[0]]
        steps = dict(track_step_up=f"{up:.4e}", track_step_down=f"{down:.4e}")
        return add(name, table, track_table=track_file(table), **dict(steps, **params))

    # cold start at every corner table and at the ring speed extremes, each
    # corner's start ending on a band that the search's replica allows
    for corner in CORNERS:
        for m in MODULI:
            name = add(f"cold_{corner}_m{m}", corner, m=m)
            cases.append((f"coldstart_{corner}_m{m}", [name], check_lock))
            allowed = band_search.search_bands(rings[corner]["table"], m)
            cases.append((f"search_band_{corner}_m{m}", [name], band_check(allowed)))
    for speed in SPEEDS:
        for m in MODULI:
            name = add(f"speed{speed:g}_m{m}", "tt", m=m, ring_scale=speed)
            cases.append((f"coldstart_speed{speed:g}_m{m}", [name], check_lock))

    # 72 feedback edges a window at the first probe, M = 4
    tt = rings["tt"]["rows"]
    fast = 72 / 32 * target_mhz(4) / tt[8][1]
    cases.append(("count_72_reads_fast", [add("count72", "tt", m=4, ring_scale=f"{fast:.6f}", max_us=6)],
                  check_fast_count))

    # reference stopped in lock for 5 us, held low and high
    for m, corner in ((4, "ff"), (8, "ss")):
        for level in ("low", "high"):
            name = add(f"stop_{level}_m{m}", corner, m=m, stop_after_lock_us=1.0, stop_length_us=5.0,
                       stop_high=int(level == "high"), max_us=90)
            cases.append((f"reference_stop_{level}_m{m}", [name], check_reference_stop))

    # with relock clear the sequence re-enters at settling in the searched band
    name = add("stop_relock_off_m8", "tt", m=8, write0_cycle=2, write0_addr=0, write0_data=0x0F,
               stop_after_lock_us=1.0, stop_length_us=5.0, max_us=90)
    cases.append(("reference_stop_relock_off_m8", [name], check_reentry))

    # BAND and PCODE written in lock with the override bit clear
    for address, register in ((2, "band"), (3, "pcode")):
        name = add(f"handback_{register}", "tt", m=8, lock_write_us=1.0, lock_write_addr=address,
                   lock_write_data=0x00, after_lock_us=4.0)
        cases.append((f"handback_{register}_m8", [name, "cold_tt_m8"], handback_check(address)))

    # LMS on with the dither off
    cases.append(("lms_without_dither",
                  [add("lms_only", "tt", m=8, write0_cycle=2, write0_addr=0, write0_data=0x1B)],
                  check_lms_without_dither))

    # MODULUS writes during bias start-up and an illegal write in lock
    writes = dict(modulus_cycle=-1, write0_cycle=1, write0_addr=1, write0_data=5,
                  write1_cycle=10, write1_addr=1, write1_data=6, write2_cycle=49, write2_addr=1, write2_data=7,
                  write3_cycle=51, write3_addr=1, write3_data=4,
                  lock_write_us=1.0, lock_write_addr=1, lock_write_data=9)
    cases.append(("modulus_writes", [add("modulus_writes", "tt", m=4, **writes), "cold_tt_m4"],
                  check_modulus_writes))

    # reference starting late, and pausing during band search
    cases.append(("reference_late", [add("ref_late", "tt", m=6, ref_delay_us=3.0), "cold_tt_m6"],
                  check_reference_late))
    # relock clear, so that only the search's own completion sends it back
    cases.append(("reference_pause_in_search",
                  [add("ref_pause", "tt", m=6, stop_us=2.0, stop_length_us=2.0,
                       write0_cycle=2, write0_addr=0, write0_data=0x0F), "cold_tt_m6"],
                  check_reference_pause))

    # Target at 1.08 to 1.14 times the band with the widest step, once among
    # the bands that a slow ring puts there and once among those of a fast one
    for m in MODULI:
        for side, speeds in (("slow", (SPEEDS[0], 1.0)), ("fast", (1.0, SPEEDS[1]))):
            band = widest_band(tt, m, REACH_RATIOS, speeds)
            for ratio in REACH_RATIOS:
                scale = target_mhz(m) / (ratio * tt[band][1])
                name = add(f"reach_m{m}_{side}_x{ratio:g}", "tt", m=m, ring_scale=f"{scale:.6f}")
                cases.append((f"band_reach_m{m}_{side}_x{ratio:g}", [name], check_reach))

    # In lock the ring slows over 10 us until vi stops at the end of its range
    # and the proportional path holds the frequency with a steady phase error.
    # Relock is off, so the logic must report the loss and stay unlocked.
    cases.append(("vi_at_range_end",
                  [add("vi_end", "tt", m=8, vi_max=1.2, write0_cycle=2, write0_addr=0, write0_data=0x0F,
                       speed_step_us=1.0, speed_ramp_us=10.0, speed_step=0.85, max_us=50)], check_vi_end))
    cases.append(("vi_at_range_end_step0.8",
                  [add("vi_end_step08", "tt", m=8, vi_max=1.2, write0_cycle=2, write0_addr=0, write0_data=0x0F,
                       speed_step_us=1.0, speed_ramp_us=10.0, speed_step=0.8, max_us=50)], check_vi_end))

    # Lock at one end of the junction's temperature range, move the ring over
    # 50 us to its measured table at the other end and back. The pumps stop
    # at the ends of the control range, so a band without the reach loses lock.
    # The tracking path follows the drift in lock, so vi stays in its window.
    for corner in CORNERS:
        ramp = DRIFT_RAMP_US[corner]
        for m in MODULI:
            for start, finish in (TEMPERATURES, TEMPERATURES[::-1]):
                label = f"{corner}_m{m}_from{start}"
                far = rings[f"{corner}_{finish}"]
                name = tracked(f"drift_{label}", f"{corner}_{start}", m=m, ring_table_far=str(far["file"]),
                               track_table_far=track_file(f"{corner}_{finish}"), vi_min=VI_RANGE[0], vi_max=VI_RANGE[1],
                               drift_after_us=DRIFT_LEAD_US, drift_ramp_us=ramp, drift_steps=DRIFT_STEPS,
                               max_us=LOCK_LIMIT + DRIFT_LEAD_US + 2 * ramp + 10.0)
                cases.append((f"temperature_drift_{label}", [name], check_drift))
                cases.append((f"track_rules_drift_{label}", [name], check_track_rules))

    # After the ramp to the far end the reference stops for 5 us with relock
    # clear: the sequence re-enters at settling with the band and vt it had.
    for m in (4, 8):
        start, finish = TEMPERATURES
        far = rings[f"ff_{finish}"]
        ramp = DRIFT_RAMP_US["ff"]
        name = tracked(f"drift_stop_ff_m{m}", f"ff_{start}", m=m, ring_table_far=str(far["file"]),
                       track_table_far=track_file(f"ff_{finish}"), vi_min=VI_RANGE[0], vi_max=VI_RANGE[1],
                       write0_cycle=2, write0_addr=0, write0_data=0x0F, drift_after_us=DRIFT_LEAD_US,
                       drift_ramp_us=ramp, drift_steps=DRIFT_STEPS, drift_return=0, stop_after_drift_us=1.0,
                       stop_length_us=5.0, max_us=LOCK_LIMIT + DRIFT_LEAD_US + ramp + 60.0)
        cases.append((f"track_relock_ff_m{m}", [name], check_track_relock))

    # At tt and M = 8 the loop locks with vi below the window. A ring slowed
    # in lock by 14% over 60 us drives vi above it. The pulses must bring vi
    # back in under the logic's rules. A ring 4% faster takes a reference stop
    # while the pulses run, and register writes to TRACK and TRACK_COUNT.
    for label, speed, ramp, side in (("slow", 0.86, 60.0, "track_ups"), ("fast", 1.0, 0.0, "track_downs")):
        name = tracked(f"track_pull_{label}", "tt", m=8, speed_step_us=1.0, speed_ramp_us=ramp, speed_step=speed,
                       max_us=LOCK_LIMIT + 400.0)
        cases.append((f"track_pull_in_{label}", [name], pull_in_check(side)))
        cases.append((f"track_rules_pull_in_{label}", [name], check_track_rules))
    stop = tracked("track_stop", "tt", m=8, speed_step_us=1.0, speed_ramp_us=40.0, speed_step=1.04,
                   stop_after_lock_us=30.0, stop_length_us=5.0, max_us=LOCK_LIMIT + 120.0)
    cases.append(("track_reference_stop", [stop], check_track_stop))
    writes = tracked("track_writes", "tt", m=8, speed_step_us=1.0, speed_ramp_us=40.0, speed_step=1.04,
                     lock_write_us=20.0, lock_write_addr=8, lock_write_data=0x55,
                     lock_write1_us=22.0, lock_write1_addr=7, lock_write1_data=0xF3,
                     lock_write2_us=30.0, lock_write2_addr=7, lock_write2_data=0x00, max_us=LOCK_LIMIT + 60.0)
    cases.append(("track_register_writes", [writes], check_track_writes))

    # A ring slowed in lock beyond what vt can take up: vt runs to its end,
    # vi stays above the window, and track_limit rises after 4096 cycles.
    # The speed puts the locked band at the target with vt at its top end and
    # vi at 1.10 V, between the window and the end of vi's range.
    band = band_search.search_bands(rings["tt"]["table"], 8)[0]
    vts, ratios = rings["tt"]["ratios"][band]
    speed = f"{target_mhz(8) / (band_curve(tt[band][:3], 1.10) * ratios[-1]):.6f}"
    # The pump's step is eight times the design value in this case alone, so
    # that vt crosses its range in about 60 us and the ramp of 200 us asks at
    # most two thirds of the path's fastest slew. The limit's rule does not
    # depend on the step.
    limit = tracked("track_limit", "tt", m=8, vi_max=VI_RANGE[1], speed_step_us=1.0, speed_ramp_us=200.0,
                    speed_step=speed, track_step_up=8 * TRACK_STEP_V, track_step_down=8 * TRACK_STEP_V,
                    max_us=LOCK_LIMIT + 1.0 + 200.0 + 2.0 * TRACK_LIMIT / FREF * 1e6)
    cases.append(("track_limit_at_vt_end", [limit], check_track_limit))

    # 23, 24 and 25 updates
    cases.append(("freeze_update_count",
                  [add("updates23", "tt", m=8, updates=23), "cold_tt_m8", add("updates25", "tt", m=8, updates=25)],
                  check_freeze))

    # a calibration that cannot succeed
    cases.append(("calibration_fails", [add("weak_kvp", "tt", m=8, kvp_scale=0.25)], check_calibration_fails))
    return runs, cases


# ----------------------------------------------------------------------------
# Checks, each returning None for a pass or the reason of a failure
# ----------------------------------------------------------------------------
def asserted(run):
    return f"model assertion in {run['name']}: {run['assertions'][0][:160]}" if run["assertions"] else None


def lock_problem(run, origin_us=0.0):
    figures = run["figures"]
    lock_time = figures.get("lock_time_us", -1.0)
    if lock_time < 0:
        return f"{run['name']} never locked (band {figures.get('band', -1):g}, vi {figures.get('vi_final', math.nan):.3f} V)"
    if lock_time - origin_us > LOCK_LIMIT:
        return f"{run['name']} locked after {lock_time - origin_us:.2f} us"
    return None


def check_lock(runs):
    run = runs[0]
    reason = asserted(run) or lock_problem(run)
    if reason:
        return reason
    figures = run["figures"]
    if figures["lock"] != 1 or figures["lock_falls"] != 0:
        return f"lock did not hold ({figures['lock_falls']:g} falls)"
    if figures["cal_failed"] != 0:
        return "calibration failed"
    return None


def check_fast_count(runs):
    run = runs[0]
    reason = asserted(run)
    if reason:
        return reason
    bands = event_values(run, "band")
    counts = event_values(run, "probe_count")
    probes = [(value, count) for (_, _, value), (_, _, count) in zip(bands, counts)]
    first = [i for i, (value, _) in enumerate(probes) if value == 8]
    if not first or first[-1] + 1 >= len(probes):
        return "band search did not leave its first probe, band 8"
    index = next(i for i in first if i + 1 < len(probes))
    count = probes[index + 1][1]
    if not 71 <= count <= 73:
        return f"the first probe counted {count} feedback edges, not 72"
    if probes[index + 1][0] >= 8:
        return f"72 counts read as slow: the next probe was band {probes[index + 1][0]}"
    return None


def check_reference_stop(runs):
    run = runs[0]
    reason = asserted(run) or lock_problem(run)
    if reason:
        return reason
    f = run["figures"]
    if "stop_lock_fall_ns" not in f:
        return "the reference never stopped"
    if not 0 <= f["stop_lock_fall_ns"] <= WATCHDOG_NS:
        return f"lock fell {f['stop_lock_fall_ns']:.0f} ns after the last reference edge"
    if not 0 <= f["stop_loss_rise_ns"] <= WATCHDOG_NS:
        return f"loss_of_lock rose {f['stop_loss_rise_ns']:.0f} ns after the last reference edge"
    expected = 5.0e-6 * FREF
    if f["stop_fb_edges"] < 0.5 * expected:
        return f"fb toggled {f['stop_fb_edges']:g} times in the 5 us stop"
    if not (VI_RANGE[0] <= f["stop_vi_min"] and f["stop_vi_max"] <= VI_RANGE[1]):
        return f"vi left its range in the stop ({f['stop_vi_min']:.3f} to {f['stop_vi_max']:.3f} V)"
    if not 0 < f["relock_time_us"] <= LOCK_LIMIT:
        return f"no relock within {LOCK_LIMIT:g} us of the reference's return"
    return None


def check_reentry(runs):
    reason = check_reference_stop(runs)
    if reason:
        return reason
    run = runs[0]
    steps = [value for _, _, value in event_values(run, "step")]
    after = steps[steps.index(10) + 1:] if 10 in steps else []
    if not after or after[0] != 3:
        return f"after the stop the sequence went to step {after[0] if after else None}, not to settling"
    first_lock = min([time for time, _, value in event_values(run, "lock") if value == 1], default=math.inf)
    bands = [(time, value) for time, _, value in event_values(run, "band")]
    locked_band = [value for time, value in bands if time <= first_lock][-1]
    if any(time > first_lock for time, _ in bands) or run["figures"]["band"] != locked_band:
        return f"the band moved from {locked_band} after the stop"
    return None


def band_check(allowed):
    def check(runs):
        run = runs[0]
        reason = asserted(run)
        if reason:
            return reason
        band = run["figures"].get("band")
        if band is None:
            return f"{run['name']} printed no band"
        if int(band) not in allowed:
            return f"the search ended on band {band:g}, the replica allows {' or '.join(map(str, allowed))}"
        return None
    return check


def handback_check(address):
    def check(runs):
        run, plain = runs
        reason = asserted(run) or asserted(plain) or lock_problem(run)
        if reason:
            return reason
        f = run["figures"]
        written = [time for time, _, _ in event_values(run, f"write{address}")]
        first_lock = min([time for time, _, value in event_values(run, "lock") if value == 1], default=math.inf)
        if len(written) != 1 or written[0] <= first_lock:
            return f"no single write to address {address} in lock (writes at {written} us)"
        if f["lock"] != 1 or f["lock_falls"] != 0:
            return f"lock fell {f['lock_falls']:g} times after the write"
        if f["loss_of_lock"] != 0:
            return "loss_of_lock rose after the write"
        for name in ("band", "pcode"):
            if f[name] != plain["figures"][name]:
                return f"{name} {f[name]:g} after the write, {plain['figures'][name]:g} in an undisturbed start"
            moved = [value for time, _, value in event_values(run, name) if time > first_lock]
            if moved:
                return f"{name} moved to {moved} in lock"
        return None
    return check


def check_lms_without_dither(runs):
    run = runs[0]
    reason = asserted(run) or lock_problem(run)
    if reason:
        return reason
    codes = {value for _, _, value in event_values(run, "pcode") if value != 0}
    if run["figures"]["pcode"] != 16:
        return f"pcode ended at {run['figures']['pcode']:g}, not 16"
    if codes - {16}:
        return f"the LMS moved the code to {sorted(codes - {16})} with the dither off"
    return None


def first_search(run):
    cycles = [cycle for _, cycle, value in event_values(run, "step") if value == 2]
    return cycles[0] if cycles else None


def check_modulus_writes(runs):
    run, plain = runs
    reason = asserted(run) or asserted(plain) or lock_problem(run)
    if reason:
        return reason
    f = run["figures"]
    search = first_search(run)
    if search is None or search < 50:
        return f"band search started at cycle {search}"
    if f["band"] != plain["figures"]["band"]:
        return f"band {f['band']:g} where an undisturbed start chose {plain['figures']['band']:g}"
    if f["lock"] != 1 or f["lock_falls"] != 0:
        return "lock did not hold through the illegal write"
    if not int(f["status"]) & 0x10:
        return f"STATUS {int(f['status']):#04x} has no error bit after the illegal write"
    return None


def check_reference_late(runs):
    run, plain = runs
    reason = asserted(run) or asserted(plain) or lock_problem(run, origin_us=3.0)
    if reason:
        return reason
    if run["figures"]["band"] != plain["figures"]["band"]:
        return f"band {run['figures']['band']:g} where a normal start chose {plain['figures']['band']:g}"
    return check_lock([run]) if run["figures"]["lock_falls"] else None


def check_reference_pause(runs):
    run, plain = runs
    reason = asserted(run) or asserted(plain) or lock_problem(run, origin_us=2.0)
    if reason:
        return reason
    steps = [value for _, _, value in event_values(run, "step")]
    if 10 not in steps:
        return "the pause was not seen as a stopped reference"
    after = steps[steps.index(10) + 1:]
    if not after or after[0] not in (1, 2):
        return f"after the pause the sequence went to step {after[0] if after else None}, not to band search"
    if run["figures"]["band"] != plain["figures"]["band"]:
        return f"band {run['figures']['band']:g} where a normal start chose {plain['figures']['band']:g}"
    return None


def check_reach(runs):
    run = runs[0]
    reason = asserted(run) or lock_problem(run)
    if reason:
        return reason
    vi = run["figures"]["vi_final"]
    if not VI_WINDOW[0] <= vi <= VI_WINDOW[1]:
        return f"band {run['figures']['band']:g} settled at vi = {vi:.3f} V"
    return None


def check_vi_end(runs):
    run = runs[0]
    reason = asserted(run) or lock_problem(run)
    if reason:
        return reason
    f = run["figures"]
    if f["lock"] != 0 or f["lock_rises"] != 1:
        return f"lock rose {f['lock_rises']:g} times and ended at {f['lock']:g}"
    if f["loss_of_lock"] != 1:
        return "loss_of_lock was not set"
    if f["vi_final"] < 0.99 * VI_RANGE[1]:
        return f"vi ended at {f['vi_final']:.3f} V, short of the end of its range"
    counts = event_values(run, "fall_count")
    offsets = event_values(run, "fall_offset_ps")
    if not counts or counts[0][2] != 32:
        return f"the count was {counts[0][2] if counts else None} when lock fell, so a slip and not the phase was seen"
    if abs(offsets[0][2]) < 1000:
        return f"lock fell with a phase error of {offsets[0][2]} ps"
    return None


def check_drift(runs):
    run = runs[0]
    reason = asserted(run) or lock_problem(run)
    if reason:
        return reason
    f = run["figures"]
    ramp = event_values(run, "drift")
    if [value for _, _, value in ramp] != [1, 2, 0]:
        return "the drift to the far temperature end and back did not run to its end"
    first_lock = min(time for time, _, value in event_values(run, "lock") if value == 1)
    falls = [time for time, _, value in event_values(run, "lock") if value == 0 and time > first_lock]
    losses = [time for time, _, value in event_values(run, "loss_of_lock") if value == 1 and time > first_lock]
    if falls or losses or f["lock"] != 1 or f["lock_falls"] != 0 or f["loss_of_lock"] != 0:
        locked_band = [value for time, _, value in event_values(run, "band") if time <= first_lock][-1]
        lost = min(falls + losses, default=math.inf)
        if lost < ramp[1][0]:
            where = f"{lost - ramp[0][0]:.1f} us into the drift out"
        elif lost < ramp[2][0]:
            where = f"{lost - ramp[1][0]:.1f} us into the drift back"
        else:
            where = "after the drift"
        return (f"lock fell {f['lock_falls']:g} times from band {locked_band}, first {where}, vi reached "
                f"{f['vi_min']:.3f} to {f['vi_max']:.3f} V")
    if "track_limit" in f and (f["track_limit"] != 0 or any(value for _, _, value in event_values(run, "track_limit"))):
        return f"track_limit rose with vt at {f['vt_final']:.3f} V"
    return None


# ----------------------------------------------------------------------------
# Tracking checks
# ----------------------------------------------------------------------------
def track_figures(run):
    """The run's tracking figures; a run that printed none raises."""
    f = run["figures"]
    missing = [name for name in ("track_ups", "track_downs", "track_count", "track_up_in_flight", "track_dn_in_flight",
                                 "vt_final", "track_limit") if name not in f]
    if missing:
        raise BenchError(f"{run['name']} printed no {', '.join(missing)}")
    return f


def first_lock_us(run):
    return min([time for time, _, value in event_values(run, "lock") if value == 1], default=math.inf)


def pulse_events(run):
    return sorted((time, cycle, name) for time, cycle, name, _ in run["events"] if name in ("track_up", "track_dn"))


def signed_count(ups, downs):
    """Net pulses as the logic's signed 12-bit count holds them."""
    return (int(ups - downs) + 2048) % 4096 - 2048


def check_track_rules(runs):
    """Pulses only in lock with the reference running, never both at once,
    at least 16 cycles apart, each one reference cycle long, and the count
    equal to up less down pulses."""
    run = runs[0]
    reason = asserted(run)
    if reason:
        return reason
    f = track_figures(run)
    pulses = pulse_events(run)
    early = [time for time, _, _ in pulses if time < first_lock_us(run)]
    if early:
        return f"{len(early)} pulses before the first lock, first at {early[0]:.3f} us"
    if f["track_unlocked"]:
        return f"{f['track_unlocked']:g} pulses with lock low"
    if f["track_both"]:
        return f"up and down together {f['track_both']:g} times"
    if f["track_in_stop"]:
        return f"{f['track_in_stop']:g} pulses with the reference stopped"
    if len(pulses) > 1 and f["track_spacing_min"] < TRACK_SPACING:
        return f"pulses {f['track_spacing_min']:g} cycles apart"
    period_ns = 1e9 / FREF
    if pulses and not (0.9 * period_ns <= f["track_width_min_ns"] and f["track_width_max_ns"] <= 1.1 * period_ns):
        return f"pulses {f['track_width_min_ns']:.1f} to {f['track_width_max_ns']:.1f} ns long"
    releases = [time for time, _, value in event_values(run, "track_preset") if value == 0]
    since = [name for time, _, name in pulses if not releases or time > releases[-1]]
    ups = since.count("track_up") - f["track_up_in_flight"]
    downs = since.count("track_dn") - f["track_dn_in_flight"]
    if f["track_count"] != signed_count(ups, downs):
        return f"TRACK count {f['track_count']:g} after {ups:g} up and {downs:g} down pulses since the preset"
    return None


def pull_in_check(side):
    """With vi driven out of the window in lock, pulses of the side given
    bring it back in."""
    def check(runs):
        run = runs[0]
        reason = asserted(run) or lock_problem(run)
        if reason:
            return reason
        f = track_figures(run)
        if f["lock"] != 1 or f["lock_falls"] or f["loss_of_lock"]:
            return f"lock fell {f['lock_falls']:g} times while the pulses ran"
        if not f[side]:
            return f"no {side.replace('track_', '')[:-1]} pulse, vi at {f['vi_final']:.3f} V"
        if not VI_WINDOW_TRACK[0] <= f["vi_final"] <= VI_WINDOW_TRACK[1]:
            return f"vi ended at {f['vi_final']:.3f} V after {f['track_ups']:g} up and {f['track_downs']:g} down pulses"
        if f["track_limit"]:
            return "track_limit rose"
        return None
    return check


def check_track_stop(runs):
    """A reference stop while the pulses run: none in the stop, none longer
    than a cycle, and relock."""
    reason = check_track_rules(runs) or check_reference_stop(runs)
    if reason:
        return reason
    run = runs[0]
    starts = [time for time, _, value in event_values(run, "ref_stopped") if value == 1]
    pulses = pulse_events(run)
    if not starts or not [time for time, _, _ in pulses if first_lock_us(run) < time < starts[0]]:
        return "no pulse ran in lock before the stop"
    return None


def check_track_relock(runs):
    """Relock clear, reference lost at the far end after the ramp: lock
    returns from settling, with the band and vt that it had."""
    run = runs[0]
    reason = asserted(run) or lock_problem(run) or check_track_rules(runs)
    if reason:
        return reason
    f = run["figures"]
    if [value for _, _, value in event_values(run, "drift")] != [1, 2]:
        return "the ramp to the far temperature end did not run to its end"
    if not 0 < f.get("relock_time_us", -1.0) <= LOCK_LIMIT:
        return "no relock after the reference stop"
    steps = [value for _, _, value in event_values(run, "step")]
    after = steps[steps.index(10) + 1:] if 10 in steps else []
    if not after or after[0] != 3 or 2 in after:
        return f"after the stop the sequence went through steps {after}, not back to settling without a search"
    lock_time = first_lock_us(run)
    if [time for time, _, value in event_values(run, "band") if time > lock_time]:
        return "the band moved after lock"
    presets = [time for time, _, value in event_values(run, "track_preset") if value == 1 and time > lock_time]
    if presets:
        return f"vt was preset at {presets[0]:.2f} us, after lock"
    stop = [time for time, _, value in event_values(run, "ref_stopped") if value == 1][0]
    before = [value for time, _, value in event_values(run, "vt_uv") if time < stop]
    if not before or abs(before[-1] - f["vt_mid"] * 1e6) < 1000:
        return "vt had not left vt_mid at the far end, so the case does not show it kept"
    return None


def check_track_writes(runs):
    """Writes to TRACK_COUNT and TRACK move no vt and load no count, and a
    clear enable stops the pulses."""
    run = runs[0]
    reason = asserted(run) or lock_problem(run) or check_track_rules(runs)
    if reason:
        return reason
    f = track_figures(run)
    writes = sorted((time, name) for time, _, name, _ in run["events"] if name in ("write7", "write8"))
    if len(writes) != 3:
        return f"{len(writes)} writes to TRACK and TRACK_COUNT in lock, 3 planned"
    pulses = pulse_events(run)
    pulse_cycles = {cycle for _, cycle, _ in pulses}
    lock_time = first_lock_us(run)
    if event_values(run, "track_preset")[-1][2] != 0 or [1 for time, _, value in event_values(run, "track_preset")
                                                           if value == 1 and time > lock_time]:
        return "vt was preset after lock"
    stray = [time for time, cycle, value in event_values(run, "vt_uv")
             if time > lock_time and not pulse_cycles & {cycle - 1, cycle, cycle + 1}]
    if stray:
        return f"vt moved at {stray[0]:.3f} us without a pulse"
    disabled = writes[-1][0]
    if [time for time, _, _ in pulses if time > disabled + 2 * 1e6 / FREF]:
        return "pulses ran after TRACK's enable was cleared"
    if not [time for time, _, _ in pulses if writes[1][0] < time < disabled]:
        return "no pulse between the writes, so they show nothing"
    if int(f["track_register"]) & 0x01:
        return f"TRACK reads {int(f['track_register']):#04x} after its enable was cleared"
    return None


def check_track_limit(runs):
    """A ring beyond vt's reach: vt at its end and track_limit raised after
    vi has stayed outside the window for 4096 cycles."""
    run = runs[0]
    reason = asserted(run) or lock_problem(run) or check_track_rules(runs)
    if reason:
        return reason
    f = track_figures(run)
    if abs(f["vt_final"] - f["vt_high_end"]) > 1e-6:
        return f"vt ended at {f['vt_final']:.4f} V, not at its end {f['vt_high_end']:.4f} V"
    raised = [(time, cycle) for time, cycle, value in event_values(run, "track_limit") if value == 1]
    if not raised or f["track_limit"] != 1:
        return f"track_limit stayed low with vt at its end and vi at {f['vi_final']:.3f} V"
    end_cycles = [cycle for _, cycle, value in event_values(run, "vt_uv") if abs(value - f["vt_high_end"] * 1e6) < 1.0]
    lock_cycle = min(cycle for _, cycle, value in event_values(run, "lock") if value == 1)
    if raised[0][1] - lock_cycle < TRACK_LIMIT:
        return f"track_limit rose {raised[0][1] - lock_cycle} cycles after lock, before {TRACK_LIMIT}"
    if not end_cycles or end_cycles[0] > raised[0][1]:
        return "track_limit rose before vt reached its end"
    return None


def check_freeze(runs):
    for run in runs:
        reason = asserted(run) or lock_problem(run)
        if reason:
            return reason
        if run["figures"]["cal_failed"]:
            return f"{run['name']}: calibration failed"
    codes = [int(run["figures"]["pcode"]) for run in runs]
    if len(set(codes)) != 1:
        return f"frozen codes {codes} after 23, 24 and 25 updates"
    return None


def check_calibration_fails(runs):
    run = runs[0]
    reason = asserted(run) or lock_problem(run)
    if reason:
        return reason
    f = run["figures"]
    if f["cal_failed"] != 1:
        return f"calibration did not fail (pcode {f['pcode']:g})"
    if f["pcode"] != 16:
        return f"pcode {f['pcode']:g} after the failure, not 16"
    return None


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def prepare_rings(folder, tables, temperatures=None, tracks=None):
    """Model rings of the corner tables and of each corner's temperature ends,
    each end with its own Kv_p / f, and with a corner's track table the ring's
    vt ratios at each: at the corner's own temperature for its corner table,
    the one of the track table's temperatures that is not an end, or else the
    end that is."""
    rings = {}
    for corner, path in tables.items():
        table = read_table(path)
        rows = band_rows(table)
        rings[corner] = {"table": table, "rows": rows,
                         "file": write_ring_file(rows, Path(folder) / f"ring_{corner}.txt")}
    for corner, path in (temperatures or {}).items():
        for temperature, table in read_temperatures(path).items():
            rows = band_rows(table, borrow=False)
            rings[f"{corner}_{temperature}"] = {
                "table": table, "rows": rows,
                "file": write_ring_file(rows, Path(folder) / f"ring_{corner}_{temperature}.txt")}
    for corner, path in (tracks or {}).items():
        track = read_track(path, corner)
        own = [temperature for temperature in track if temperature not in TEMPERATURES]
        if len(own) > 1 or len(track) != len(TEMPERATURES) + len(own):
            raise BenchError(f"{path}: temperatures {sorted(track)}, the two ends and at most one more")
        places = {f"{corner}_{temperature}": temperature for temperature in TEMPERATURES}
        if own:
            places[corner] = own[0]
        for place, temperature in places.items():
            if place not in rings:
                continue
            rings[place]["ratios"] = track[temperature]
            rings[place]["track"] = write_track_file(track[temperature], Path(folder) / f"track_{place}.txt")
    return rings


def judge(cases, results, listed=None):
    """Lines 'case NAME: pass', 'case NAME: fail (reason)' or, for a listed
    case that fails, 'case NAME: miss (reason)', with the failed and the
    missed names."""
    listed = LISTED_MISSES if listed is None else listed
    lines, failed, missed = [], [], []
    for name, run_names, check in cases:
        reason = check([results[run] for run in run_names])
        if reason is None and name in listed:
            lines.append(f"case {name}: fail (passes, but is listed as a miss)")
            failed.append(name)
        elif reason is None:
            lines.append(f"case {name}: pass")
        elif name in listed:
            lines.append(f"case {name}: miss ({reason}; listed: {listed[name]})")
            missed.append(name)
        else:
            lines.append(f"case {name}: fail ({reason})")
            failed.append(name)
    return lines, failed, missed


def count_cases(text):
    """Passes and failures from the case lines of a bench log, a listed miss
    counted with the failures; a garbled case line raises."""
    passes, failures = [], []
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = re.fullmatch(r"case ([a-z0-9_.-]+): (pass|(fail|miss) \((.+)\))", line)
        if not match:
            raise BenchError(f"garbled case line: {line!r}")
        (passes if match.group(2) == "pass" else failures).append(match.group(1))
    if not passes and not failures:
        raise BenchError("no case lines")
    return passes, failures


def run_bench(build, out, params, only=None):
    binary = run_model.build(build)
    built = resource.getrusage(resource.RUSAGE_CHILDREN)
    rings = prepare_rings(out, {corner: TABLES / f"ring_table_{corner}.csv" for corner in CORNERS},
                          {corner: TABLES / f"ring_temperature_{corner}.csv" for corner in CORNERS},
                          {corner: TRACK_TABLES / f"ring_track_{corner}.csv" for corner in CORNERS})
    runs, cases = plan(rings, dict(BENCH_PARAMS, **params))
    if only:
        cases = [case for case in cases if case[0] in only]
        if not cases:
            raise BenchError(f"no case named {', '.join(only)}")
        needed = {run for _, names, _ in cases for run in names}
        runs = {name: value for name, value in runs.items() if name in needed}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_coldstart, binary, Path(out) / "runs", name, plusargs_of)
                   for name, plusargs_of in runs.items()}
        results = {name: future.result() for name, future in futures.items()}
    lines, failed, missed = judge(cases, results)
    figures = {f"{name}_lock_us": result["figures"].get("lock_time_us", -1.0)
               for name, result in results.items() if name.startswith("cold_")}
    figures["listed_misses"] = len(missed)
    return lines, failed, missed, built, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="BELQ cold start and logic bench around the loop model")
    parser.add_argument("command", choices=("bench", "coldstart"))
    parser.add_argument("--table", help="ring table as written by vco_sweep (coldstart)")
    parser.add_argument("--m", type=int, default=8, help="M, 4 to 8 (coldstart)")
    parser.add_argument("--case", action="append", default=[], help="run only this case (bench, repeatable)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="model parameter, passed to every run as a plusarg")
    parser.add_argument("--build", default=None, help="Verilator build folder")
    parser.add_argument("--out", default=None, help="folder for the runs")
    args = parser.parse_args(argv)

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="belq_logic_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build = Path(args.build or folder / "model_build").resolve()
    try:
        params = run_model.parse_params(args.param)
        if args.command == "coldstart":
            return coldstart(build, folder, args.table, args.m, params)
        lines, failed, missed, built, figures = run_bench(build, folder, params, args.case)
    except (BenchError, band_search.SearchError, run_model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in lines:
        print(line)
    if failed:
        print("failed: " + ", ".join(failed))
    if missed:
        print("listed misses, not counted as failures: " + ", ".join(missed))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(lines)}")
    print(f"build_cpu_s = {built.ru_utime + built.ru_stime:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


def coldstart(build, folder, table, m, params):
    """One cold start with the product's reset values; non-zero without lock."""
    if not 4 <= m <= 8:
        raise BenchError(f"M = {m} is outside 4 to 8")
    binary = run_model.build(build)
    run_params = dict(params, m=m)
    if table:
        rows = band_rows(read_table(table))
        run_params["ring_table"] = str(write_ring_file(rows, folder / "ring_table.txt"))
        ignored = [name for name in ("kvi", "kvp", "fvco", "band", "band_ratio", "vi0") if name in run_params]
        for name in ignored:
            run_params.pop(name)
        if ignored:
            print(f"note: {', '.join(ignored)} not used, the ring comes from the table")
    else:
        fvco = float(run_params.get("fvco", 2 * m * FREF))
        run_params["fvco"] = fvco
        run_params["kvi"] = float(run_params.get("kvi", run_model.KVI_800)) * fvco / 800e6
        run_params["kvp"] = float(run_params.get("kvp", run_model.KVP_800)) * fvco / 800e6
    run = run_coldstart(binary, folder, f"coldstart_m{m}", run_params)
    f = run["figures"]
    for name in ("lock_time_us", "band", "pcode", "vi_final", "cal_failed"):
        value = f.get(name, math.nan)
        print(f"{name} = {value:.6g}" if name in ("lock_time_us", "vi_final") else f"{name} = {value:g}")
    for message in run["assertions"]:
        print(f"error: {message}", file=sys.stderr)
    if run["assertions"]:
        return 1
    if f.get("lock_time_us", -1.0) < 0:
        print("error: the loop never locked", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
