#!/usr/bin/env python3
# ============================================================================
# track_span.py               Ring tracking span at both temperature ends
# ============================================================================
"""Span of the ring's tracking input vt at the corner in SIGNOFF_CORNER.

For every band that the band search can take at each temperature end, the
ring runs with vi at the window's upper 3-sigma edge and vt at vmid and at
its top, and with vi at the lower edge and vt at vmid and at its bottom.
"""
import csv
import math
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import band_search  # noqa: E402
import spice  # noqa: E402
import vco_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

VT_BOTTOM    = 0.35
VT_HEADROOM  = 0.45
WINDOW_EDGE  = 0.18
TEMPERATURES = (-40, 105)
MODULI       = range(4, 9)
VP_REST      = vco_sweep.VP_REST

# frequency windows of a point's run, as shares of its estimate
FIRST_WINDOW = (0.8, 1.25)
NEAR_WINDOW  = (0.9, 1.1)
RATIO_WINDOW = (0.85, 1.2)
UP_WINDOW    = (0.95, 2.0)
DOWN_WINDOW  = (0.4, 1.05)
STEPS_MIN    = 49.5

TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = ([-+\d.eE]+)")
VT_SOURCE = re.compile(r"^v\w*\s+\S+\s+0\s+\{vt\}", re.M)


class TrackError(RuntimeError):
    pass


def vmid(vdd):
    return round(spice.VMID_SHARE * vdd, 4)


def vt_levels(vdd):
    """vt's bottom, vmid and top at the supply."""
    return VT_BOTTOM, vmid(vdd), round(vdd - VT_HEADROOM, 4)


# ----------------------------------------------------------------------------
# points
# ----------------------------------------------------------------------------
def temperature_table(corner, cases=CASES):
    """The corner's temperature table, {temperature: {(band, vi, vp): MHz}}."""
    try:
        return band_search.read_temperatures(Path(cases) / f"ring_temperature_{corner}.csv")
    except band_search.BenchError as error:
        raise TrackError(str(error)) from None


def search_bands(table, preset_vi):
    """Bands the search can end on at any M, over every count phase.

    The union of the search with vi preset at the table's own level, as the
    logic bench replays it, and at vmid with vp at rest there, as the chip
    presets it."""
    bands = set()
    try:
        for m in MODULI:
            bands.update(band_search.search_bands(table, m))
            bands.update(band_search.search_bands(table, m, preset_vi, preset_vi))
    except band_search.SearchError as error:
        raise TrackError(str(error)) from None
    if not bands:
        raise TrackError("the search ends on no band")
    return sorted(bands)


def span_points(vdd, bands):
    """(temperature, band, vi, vt) of every run, grouped by temperature end.

    bands maps temperature to its bands. Each band has the upper edge first,
    at vt = vmid and then at vt's top, and the lower edge, at vt = vmid and
    then at vt's bottom."""
    bottom, middle, top = vt_levels(vdd)
    high, low = round(vmid(vdd) + WINDOW_EDGE, 4), round(vmid(vdd) - WINDOW_EDGE, 4)
    points = []
    for temperature in sorted(bands):
        for band in sorted(bands[temperature], reverse=True):
            points += [(temperature, band, high, middle), (temperature, band, high, top),
                       (temperature, band, low, middle), (temperature, band, low, bottom)]
    return points


def table_estimate(table, band, vi):
    """The band's frequency at vi with vp at rest, from its three vi points."""
    try:
        rows = band_search.band_rows(table)
        return band_search.preset_frequency(rows, band, vi, VP_REST)
    except (band_search.BenchError, band_search.SearchError) as error:
        raise TrackError(str(error)) from None


def estimates(points, table, middle):
    """(expression, lowest share, highest share) of each point's frequency.

    A point at vt = vmid takes the table's frequency, or the band's last
    vt = vmid point scaled by the table's ratio. A point away from vmid starts
    from the earlier point of its band and vi whose vt is nearest its own, so
    span_points and the track tables run vt = vmid first. Where an earlier
    band already ran the same step in vt at the same vi, its ratio narrows
    the window; otherwise the window is wide, because vt moves the slow
    corner's cold ring by up to 1.9 times."""
    result = []
    last = {}
    index_of = {}
    for index, (_, band, vi, vt) in enumerate(points):
        index_of[(band, vi, vt)] = index
        if abs(vt - middle) < 1e-9:
            if band in last:
                before, before_vi = last[band]
                ratio = table_estimate(table, band, vi) / table_estimate(table, band, before_vi)
                result.append((f"$f{before}*{ratio:.5f}", *NEAR_WINDOW))
            else:
                result.append((f"{table_estimate(table, band, vi):.3f}", *FIRST_WINDOW))
            last[band] = (index, vi)
            continue
        earlier = [(abs(point[3] - vt), -number) for number, point in enumerate(points[:index])
                   if point[1:3] == (band, vi)]
        if not earlier:
            raise TrackError(f"point {points[index]} has no earlier point of its band and vi")
        base = -min(earlier)[1]
        others = [other for (other, other_vi, other_vt) in index_of
                  if other != band and other_vi == vi and other_vt == points[base][3]
                  and (other, vi, vt) in index_of]
        if others:
            other = min(others, key=lambda b: (abs(b - band), b))
            result.append((f"$f{base}*$f{index_of[(other, vi, vt)]}/$f{index_of[(other, vi, points[base][3])]}",
                           *RATIO_WINDOW))
        else:
            result.append((f"$f{base}", *(UP_WINDOW if vt > points[base][3] else DOWN_WINDOW)))
    return result


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------
def deck_body(points, estimates_, temperature):
    """One ngspice deck that runs every point at one temperature."""
    circuit = vco_sweep.bench_circuit()
    if not VT_SOURCE.search(circuit):
        raise TrackError("the vco bench has no source driven by the parameter vt")
    lines = [circuit, f".temp {temperature}", vco_sweep.SOLVER_LINE, ".control",
             "set num_threads=1", "set vmid = \"$&v_mid\"", "set vdd = \"$&v_dd\"",
             "save v(ck_t) i(vcore) i(vbuf)", "set fastest = 0"]
    for index, ((_, band, vi, vt), estimate) in enumerate(zip(points, estimates_)):
        lines.append(f"alterparam vt={vt}")
        lines.append(vco_sweep.point_commands(index, band, vi, VP_REST, estimate))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_temperature(log, temperature):
    """Every analysis of the run's log was done at the temperature asked for."""
    found = [float(value) for value in TEMPERATURE_LINE.findall(log)]
    if not found:
        raise TrackError("the run's log gives no analysis temperature")
    wrong = sorted({t for t in found if abs(t - temperature) > 1e-6})
    if wrong:
        raise TrackError(f"analyses at {wrong} C, not {temperature} C")


def point_frequencies(figures, points):
    """MHz of each point from a run's figures; a missing or bad one raises."""
    result = []
    for index, point in enumerate(points):
        keys = [f"p{index}_freq_mhz", f"p{index}_step_ps"]
        if any(key not in figures for key in keys):
            raise TrackError(f"no {keys[0]} or {keys[1]} for {point}")
        freq, step = (figures[key] for key in keys)
        if not (freq > 0 and math.isfinite(freq)):
            raise TrackError(f"frequency {freq} at {point}")
        if 1e6 / (freq * step) < STEPS_MIN:
            raise TrackError(f"{1e6 / (freq * step):.1f} steps a cycle at {point}")
        result.append(freq)
    return result


def run_points(points, estimates_, temperature, workdir, corner, name):
    """{point: MHz} from one run at one temperature."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    body = workdir / f"{name}_body.spice"
    body.write_text(deck_body(points, estimates_, temperature))
    _, band, vi, vt = points[0]
    try:
        figures = spice.run(body, workdir, corner, {"band": band, "vi": vi, "vp": VP_REST, "vt": vt}, name=name)
    except spice.SimulationError as error:
        raise TrackError(str(error)) from None
    check_temperature((workdir / f"{name}.log").read_text(), temperature)
    return dict(zip(points, point_frequencies(figures, points)))


def run_all(points, table, vdd, workdir, corner, prefix):
    """{point: MHz}, one run for each temperature; table maps temperature to
    the ring table whose frequencies give the runs their windows."""
    middle = vt_levels(vdd)[1]
    measured = {}
    for temperature in sorted({p[0] for p in points}):
        group = [p for p in points if p[0] == temperature]
        name = f"{prefix}_{'m' if temperature < 0 else 'p'}{abs(temperature)}"
        measured.update(run_points(group, estimates(group, table[temperature], middle),
                                   temperature, workdir, corner, name))
    return measured


# ----------------------------------------------------------------------------
# measure
# ----------------------------------------------------------------------------
def spans(measured, vdd):
    """{(temperature, band): (rise %, fall %, gain up, gain down)}.

    The rise is that from vt = vmid to vt's top at the upper vi edge, the
    fall that from vmid to vt's bottom at the lower edge, both in percent of
    the frequency at vt = vmid; a gain is (1/f) df/dvt between the two
    points, f at vt = vmid."""
    bottom, middle, top = vt_levels(vdd)
    groups = {}
    for (temperature, band, vi, vt), freq in measured.items():
        groups.setdefault((temperature, band), {})[(vi, vt)] = freq
    if not groups:
        raise TrackError("no points measured")
    result = {}
    for key, group in groups.items():
        vis = sorted({vi for vi, _ in group})
        if len(vis) != 2 or len(group) != 4:
            raise TrackError(f"band {key[1]} at {key[0]} C has points {sorted(group)}")
        low, high = vis
        try:
            up_mid, up_end = group[(high, middle)], group[(high, top)]
            down_mid, down_end = group[(low, middle)], group[(low, bottom)]
        except KeyError:
            raise TrackError(f"band {key[1]} at {key[0]} C lacks a vt level: {sorted(group)}") from None
        result[key] = (100.0 * (up_end / up_mid - 1.0), 100.0 * (1.0 - down_end / down_mid),
                       (up_end - up_mid) / (top - middle) / up_mid,
                       (down_mid - down_end) / (middle - bottom) / down_mid)
    return result


def worst(values):
    """(value, temperature, band) of the least value; ties go to the lower
    temperature and then the lower band."""
    if not values:
        raise TrackError("no spans")
    (temperature, band), value = min(values.items(), key=lambda item: (item[1], item[0]))
    return value, temperature, band


def figures(measured, vdd):
    table = spans(measured, vdd)
    up = worst({key: value[0] for key, value in table.items()})
    down = worst({key: value[1] for key, value in table.items()})
    gains = [gain for value in table.values() for gain in value[2:]]
    return {
        "span_up_pct":      up[0],
        "span_up_band":     up[2],
        "span_up_temp_c":   up[1],
        "span_down_pct":    down[0],
        "span_down_band":   down[2],
        "span_down_temp_c": down[1],
        "gain_max_per_v":   max(gains),
        "bands":            len(table),
        "points":           len(measured),
    }


def write_csv(path, corner, measured):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "band", "vi", "vt", "freq_mhz"])
        for (temperature, band, vi, vt), freq in sorted(measured.items()):
            writer.writerow([corner, temperature, band, vi, vt, f"{freq:.2f}"])


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (corner and folder and os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")):
        print("track_span: runs under signoff, which sets SIGNOFF_CORNER, SIGNOFF_DIR, "
              "SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    try:
        vdd = spice.corner_vdd(corner)
        tables = temperature_table(corner)
        bands = {t: search_bands(tables[t], vmid(vdd)) for t in TEMPERATURES}
        for temperature in TEMPERATURES:
            print(f"{temperature} C: bands {', '.join(map(str, bands[temperature]))}")
        measured = run_all(span_points(vdd, bands), tables, vdd, folder, corner, "track")
        results = figures(measured, vdd)
        write_csv(Path(folder) / f"track_span_{corner}.csv", corner, measured)
    except (TrackError, spice.SimulationError, vco_sweep.SweepError, OSError) as error:
        print(f"track_span: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
