#!/usr/bin/env python3
# ============================================================================
# phases_bench.py             Output phases and duty at 800 MHz
# ============================================================================
"""Quadrature, duty and edge spacings of the four outputs at 800 MHz, for one
mismatch sample at the corner in SIGNOFF_CORNER.

Every sample of a corner starts at one band and vi: the band that the logic's
search takes for 800 MHz on the corner's ring table, and the vi at which that
band reaches 800 MHz between the table's measured points either side. The
tables (tests/cases, written by scripts/corner_tables.py --extracted) hold the
extracted ring without mismatch, so the operating point costs no run, where a
search in each sample cost one or two. Mismatch moves a sample's frequency by
about 0.3% (one sigma) and its quadrature error by a few hundredths of a ps,
so each sample is measured against its own period and prints its frequency.

The ring settles from its operating point at 50 steps a cycle, and the record
carries on from its last state at 200 steps a cycle or more. Mismatch can put
a sample more than 1% from 800 MHz, so a sample estimated beyond 0.8% has its
vi moved once along the table's slope and settles again. A record more than
1% from 800 MHz fails, because the table then no longer describes the ring
that is simulated (a changed layout or the schematic ring).

A run whose operating point holds a node more than STATE_MARGIN_V outside
the supply is false (ss_cold, mismatch sample 19: xring.vsn at -3.24 V).
The first settling run is then taken again with uic from the power-up start
of tb_vco.spice, which needs no operating point and settles longer. A record
that drifts beyond SETTLED_PPM carries on from its last state through
another settling window and is taken again, up to SETTLE_WINDOWS windows.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import band_search  # noqa: E402
import bench_common  # noqa: E402
import loop_preset  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import vco_sweep  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
DECK  = ROOT / "bench" / "tb_phases.spice"
CASES = ROOT / "tests" / "cases"

TARGET_MHZ          = 800.0
FREQUENCY_TOLERANCE = 0.01
VP_REST             = vco_sweep.VP_REST
OUTPUTS             = ("ck_t", "dqs_t", "ck_c", "dqs_c")
RING_NODES          = ("p0", "p2", "p4", "p6")

# settling from the operating point, and after a trim of vi
SETTLE_STEPS   = 50
SETTLE_NS      = 7.0
TRIM_SETTLE_NS = 8.0
SETTLE_PERIODS = 2
TRIM_TOLERANCE = 0.008
SETTLE_WINDOWS = 3

# From uic the rails start discharged. At ss_cold (mismatch sample 19) the
# ring then still ran 0.11% fast after 7 ns and 0.014% after 14 ns.
POWER_UP_SETTLE_NS = 14.0

# The record at 200 steps a cycle runs 0.20 to 0.25% faster than the settling
# run at 50 (trapezoidal truncation, tt to ss without mismatch), so the settled
# frequency is scaled by that much before it is held to TRIM_TOLERANCE.
STEP_SPEEDUP = 0.0023

# record
RECORD_STEPS  = 200
RECORD_CYCLES = 8
LEAD_CYCLES   = 0.5
SETTLED_PPM   = 200.0

# vi carries about 1 mV of ripple from the starving rail through the vi
# device's gate capacitance, so its last point is held to its source loosely.
VI_RIPPLE_V = 5e-3

# A closed band switch node dips to about -0.5 V while its ring node falls
# (ss, schematic ring, band 13), so a carried state may stand that far outside
# the supply at any instant; a false operating point lies volts beyond it.
STATE_MARGIN_V = 1.0


class PhaseError(RuntimeError):
    pass


class FalseStart(PhaseError):
    pass


class Drifting(PhaseError):
    pass


# ----------------------------------------------------------------------------
# Edge figures
# ----------------------------------------------------------------------------
def output_edges(columns, threshold, nodes=OUTPUTS):
    """Rising and falling threshold crossings (s) of each output, by output
    name, taken from the columns of nodes in the same order."""
    time = measure.column(columns, "time")
    edges = {}
    for name, node in zip(OUTPUTS, nodes):
        voltage = measure.column(columns, f"v({node})")
        edges[name] = (measure.edge_times(time, voltage, threshold, rising=True),
                       measure.edge_times(time, voltage, threshold, rising=False))
    return edges


def edge_spacings(rises):
    """Rise-to-rise spacings (s) CK_t to DQS_t to CK_c to DQS_c to CK_t, one
    row a CK_t cycle. Every cycle must hold exactly one rise of each other
    output, in that order."""
    ck = np.asarray(rises["ck_t"], dtype=float)
    if ck.size < 2:
        raise measure.MeasureError("fewer than two CK_t rises")
    rows = []
    for start, stop in zip(ck[:-1], ck[1:]):
        times = [start]
        for name in OUTPUTS[1:]:
            edges = np.asarray(rises[name], dtype=float)
            inside = edges[(edges > start) & (edges < stop)]
            if inside.size != 1:
                raise measure.MeasureError(f"{name} rises {inside.size} times in the CK_t cycle "
                                           f"from {start:.6g} s")
            times.append(float(inside[0]))
        times.append(stop)
        spacing = np.diff(times)
        if np.any(spacing <= 0):
            raise measure.MeasureError(f"outputs rise out of order in the CK_t cycle from {start:.6g} s")
        rows.append(spacing)
    return np.array(rows)


def quadrature_error_ps(spacings):
    """CK_t rise to DQS_t rise less a quarter of the cycle (ps), mean over the cycles."""
    spacings = np.asarray(spacings, dtype=float)
    return float(np.mean(spacings[:, 0] - spacings.sum(axis=1) / 4)) * 1e12


def duty_pct(rises, falls):
    """Mean duty cycle (%) over the complete rise-to-rise periods of one output."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise measure.MeasureError("fewer than two rises")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falls in the period from {start:.6g} s")
        duties.append((inside[0] - start) / (stop - start))
    return float(np.mean(duties)) * 100


def worst_duty(duties):
    """(name, duty %) of the output farthest from 50%; the first one on a tie."""
    if not duties:
        raise measure.MeasureError("no duty cycles")
    name = max(duties, key=lambda key: abs(duties[key] - 50.0))
    return name, duties[name]


def crossing_offset_ps(ck_t_rises, ck_c_falls):
    """CK_c fall less CK_t rise (ps), the two single-ended edges that make
    one differential crossing, mean over the CK_t rises. Each rise must
    have a CK_c fall within a quarter of a period."""
    rises = np.asarray(ck_t_rises, dtype=float)
    falls = np.asarray(ck_c_falls, dtype=float)
    if rises.size < 2 or falls.size < 1:
        raise measure.MeasureError("too few CK_t rises or CK_c falls")
    quarter = float(np.median(np.diff(rises))) / 4
    nearest = np.clip(np.searchsorted(falls, rises), 1, falls.size) - 1
    after = np.clip(nearest + 1, 0, falls.size - 1)
    pick = np.where(np.abs(falls[after] - rises) < np.abs(falls[nearest] - rises), after, nearest)
    offsets = falls[pick] - rises
    if np.any(np.abs(offsets) >= quarter):
        first = rises[np.argmax(np.abs(offsets) >= quarter)]
        raise measure.MeasureError(f"no CK_c fall within a quarter period of the CK_t rise at {first:.6g} s")
    return float(np.mean(offsets)) * 1e12


def phase_figures(columns, threshold, start, cycles=RECORD_CYCLES):
    """Figures over the first cycles CK_t cycles from start (s)."""
    edges = output_edges(columns, threshold)
    ck_rises = edges["ck_t"][0]
    ck_rises = ck_rises[ck_rises >= start]
    if ck_rises.size < cycles + 1:
        raise measure.MeasureError(f"{max(ck_rises.size - 1, 0)} CK_t cycles recorded, {cycles} needed")
    first = ck_rises[0]
    rises = {name: edges[name][0] for name in OUTPUTS}
    rises["ck_t"] = ck_rises[:cycles + 1]
    spacings = edge_spacings(rises)

    # each output's own periods from the first CK_t rise on
    duties = {}
    for name in OUTPUTS:
        own, falls = edges[name]
        own = own[own >= first][:cycles + 1]
        if own.size < cycles + 1:
            raise measure.MeasureError(f"{name} has {max(own.size - 1, 0)} periods recorded, {cycles} needed")
        duties[name] = duty_pct(own, falls)
    worst_name, worst = worst_duty(duties)

    period = float(np.mean(spacings.sum(axis=1)))
    figures = {
        "quad_error_ps": quadrature_error_ps(spacings),
        "duty_pct":      worst,
        "ck_cross_ps":   crossing_offset_ps(ck_rises[:cycles], edges["ck_c"][1]),
    }
    for index in range(4):
        figures[f"spacing_{index}_ps"] = float(np.mean(spacings[:, index])) * 1e12
    figures["freq_mhz"] = 1e-6 / period
    for name in OUTPUTS:
        figures[f"duty_{name}_pct"] = duties[name]

    # the ring's own share, at its nodes
    ring = output_edges(columns, threshold, RING_NODES)
    ring_rises = {name: ring[name][0] for name in OUTPUTS}
    ring_rises["ck_t"] = ring_rises["ck_t"][ring_rises["ck_t"] >= start][:cycles + 1]
    figures["ring_quad_error_ps"] = quadrature_error_ps(edge_spacings(ring_rises))
    return figures, worst_name


def drift_ppm(rises, cycles):
    """Frequency of the second half of cycles against the first (ppm)."""
    rises = np.asarray(rises, dtype=float)
    half = cycles // 2
    if rises.size < 2 * half + 1 or half < 1:
        raise measure.MeasureError(f"{rises.size} rises, {2 * half + 1} needed for the drift")
    first = (rises[half] - rises[0]) / half
    second = (rises[2 * half] - rises[half]) / half
    return (first / second - 1) * 1e6


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
def corner_table(corner):
    """The corner's ring table, from BELQ_RING_TABLES where set (a crossing's
    table, made by its own runs), else from tests/cases."""
    folder = Path(os.environ.get("BELQ_RING_TABLES") or CASES)
    return band_search.read_table(folder / f"ring_table_{corner}.csv")


def operating_point(table, target_mhz=TARGET_MHZ):
    """Band the logic's search takes for target_mhz, replayed on the table by
    model/band_search.py, and the vi at which the table puts that band on it.
    Where the search can end on more than one band the lowest is taken, as
    in the loop bench."""
    m = round(target_mhz / (2 * bench_common.REFERENCE_HZ / 1e6))
    try:
        band = band_search.search_bands(table, m)[0]
    except band_search.SearchError as error:
        raise PhaseError(f"band search replica at M = {m}: {error}") from None
    return band, vco_sweep.operating_voltage(table, band, target_mhz)


def trimmed_voltage(table, band, vi, estimate_mhz, target_mhz=TARGET_MHZ):
    """vi that moves a sample estimated at estimate_mhz at vi onto
    target_mhz, along the slope of the table's segment of band that holds vi,
    scaled by the sample's speed against the table."""
    curve = sorted((v, f) for (b, v, p), f in table.items() if b == band and abs(p - VP_REST) < 1e-9)
    for (vi_a, f_a), (vi_b, f_b) in zip(curve, curve[1:]):
        if vi_a <= vi <= vi_b and f_b > f_a:
            speed = estimate_mhz / (f_a + (vi - vi_a) * (f_b - f_a) / (vi_b - vi_a))
            trimmed = vi + (target_mhz - estimate_mhz) / ((f_b - f_a) / (vi_b - vi_a) * speed)
            break
    else:
        raise PhaseError(f"band {band} has no rising segment of the ring table at vi {vi:.4f} V")
    if not vco_sweep.VI_LOW <= trimmed <= vco_sweep.VI_HIGH:
        raise PhaseError(f"the sample at {estimate_mhz:.2f} MHz needs vi {trimmed:.4f} V in band {band}, "
                         f"outside {vco_sweep.VI_LOW} to {vco_sweep.VI_HIGH} V")
    return trimmed


def check_frequency(frequency_mhz, band, vi, target_mhz=TARGET_MHZ, tolerance=FREQUENCY_TOLERANCE):
    error = frequency_mhz / target_mhz - 1
    if not abs(error) <= tolerance:
        raise PhaseError(f"the sample runs at {frequency_mhz:.2f} MHz in band {band} at vi {vi:.4f} V, "
                         f"{100 * error:+.2f}% from {target_mhz:g} MHz, beyond the {100 * tolerance:g}% "
                         f"within which the ring table's operating point stands for this ring")


def differential_quadrature_ps(columns, start, cycles=RECORD_CYCLES, nodes=OUTPUTS):
    """CK_t/CK_c crossing to DQS_t/DQS_c crossing less a quarter of the
    differential CK period (ps), mean over cycles CK cycles from start (s).
    nodes stand in for CK_t, DQS_t, CK_c and DQS_c, in that order."""
    time = measure.column(columns, "time")
    ck = measure.column(columns, f"v({nodes[0]})") - measure.column(columns, f"v({nodes[2]})")
    dqs = measure.column(columns, f"v({nodes[1]})") - measure.column(columns, f"v({nodes[3]})")
    ck_rises = measure.edge_times(time, ck, 0.0)
    ck_rises = ck_rises[ck_rises >= start]
    if ck_rises.size < cycles + 1:
        raise measure.MeasureError(f"{max(ck_rises.size - 1, 0)} differential CK cycles recorded, {cycles} needed")

    # differential falls stand in for the complement outputs' rises
    crossings = {"ck_t":  ck_rises[:cycles + 1],
                 "dqs_t": measure.edge_times(time, dqs, 0.0),
                 "ck_c":  measure.edge_times(time, ck, 0.0, rising=False),
                 "dqs_c": measure.edge_times(time, dqs, 0.0, rising=False)}
    return quadrature_error_ps(edge_spacings(crossings))


def settled_figures(columns, threshold, start, maxstep, band, vi, cycles=RECORD_CYCLES):
    """Figures of the cycles from start (s), with the checks that the record
    has its steps a cycle, is settled and runs near the target."""
    figures, worst = phase_figures(columns, threshold, start, cycles)
    figures["diff_quad_error_ps"] = differential_quadrature_ps(columns, start, cycles)
    figures["ring_diff_quad_error_ps"] = differential_quadrature_ps(columns, start, cycles, RING_NODES)
    steps = 1e-6 / (figures["freq_mhz"] * maxstep)
    if steps < RECORD_STEPS:
        raise PhaseError(f"{steps:.1f} steps a cycle in the record, {RECORD_STEPS} needed")
    rises = measure.edge_times(measure.column(columns, "time"), measure.column(columns, "v(ck_t)"), threshold)
    drift = drift_ppm(rises[rises >= start], cycles)
    if not abs(drift) <= SETTLED_PPM:
        raise Drifting(f"the ring drifts {drift:.0f} ppm over the record, not settled")
    check_frequency(figures["freq_mhz"], band, vi)
    return figures, worst, drift


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def write_circuit(folder, carry_on):
    """The circuit of the VCO bench, with its loads, for an include. A run
    that carries on from a state drops the bench's start condition."""
    text = vco_sweep.BENCH.read_text()
    cut = text.find(".control")
    if cut < 0 or text.count(vco_sweep.START_LINE) != 1:
        raise PhaseError(f"{vco_sweep.BENCH}: control block or initial condition not found")
    body = text[:cut].split("\n", 1)[1]
    if carry_on:
        body = body.replace(vco_sweep.START_LINE, "")
    path = Path(folder) / ("circuit_carry_on.spice" if carry_on else "circuit.spice")
    path.write_text(body)
    return path


def start_voltages(log):
    """Node voltages (V) of the initial transient solution in an ngspice log.
    Branch currents and the models' internal nodes (names with '#') are left out."""
    lines = Path(log).read_text().splitlines() if Path(log).is_file() else []
    heads = [index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if len(heads) != 1:
        raise PhaseError(f"{log}: {len(heads)} initial transient solutions, 1 expected")
    voltages = {}
    body = lines[heads[0] + 1:]
    for number, line in enumerate(body, start=heads[0] + 2):
        words = line.split()
        if not words:
            if voltages:
                break
            continue
        if words == ["Node", "Voltage"] or all(set(word) == {"-"} for word in words):
            continue
        try:
            name, value = words
            value = float(value)
        except ValueError:
            raise PhaseError(f"{log}:{number}: unreadable operating point line: {line.strip()}") from None
        if "#" not in name:
            voltages[name] = value
    if not voltages:
        raise PhaseError(f"{log}: the initial transient solution holds no node")
    return voltages


def check_start(log, vdd, margin=STATE_MARGIN_V):
    """The run's operating point from its log, held to within margin of the supply."""
    voltages = start_voltages(log)
    beyond = loop_preset.supply_excess(voltages, vdd, margin)
    outside = sorted(beyond, key=lambda node: -beyond[node])
    if outside:
        shown = ", ".join(f"{node} at {voltages[node]:.3g} V" for node in outside[:4])
        raise FalseStart(f"false operating point with {len(outside)} node(s) more than {margin:g} V "
                         f"outside the supply ({shown}), see {Path(log).parent}")


def power_up_deck(folder):
    """The bench deck with uic on its transient, for a start without an operating point."""
    text = DECK.read_text()
    line = ".tran {tprint} {tstop} {tsnap} {maxstep}"
    if text.count(line) != 1:
        raise PhaseError(f"{DECK}: transient line not found")
    path = Path(folder) / "tb_phases_power_up.spice"
    path.write_text(text.replace(line, line + " uic"))
    return path


def carried_state(raw, vi, vdd):
    """Initial conditions for the next run from the last point of a rawfile,
    with vi near its source and every node within STATE_MARGIN_V of the supply."""
    path, _ = loop_preset.state_ic(raw, Path(raw).with_name("carried_ic.spice"), "vi", vi, vdd, "last state of the run",
                                  vi_tolerance=VI_RIPPLE_V, margin=STATE_MARGIN_V, error=PhaseError)
    return path


def run(folder, corner, band, vi, maxstep, settle, window, state=None, power_up=False):
    """Columns of the outputs from settle to settle + window (s), from
    the start condition or, with a state, carrying on from it. A power-up
    run starts from the start condition with uic, every other run from its
    operating point, which is checked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    includes = [write_circuit(folder, state is not None)] + ([state] if state else [])
    params = {"band": band, "vi": f"{vi:.5f}", "vp": VP_REST, "vt": f"{spice.corner_vmid(corner):.4f}",
              "maxstep": f"{maxstep:.4e}",
              "tsnap": f"{settle:.4e}", "tstop": f"{settle + window:.4e}", "tprint": f"{window / 2:.4e}"}
    spice.run(power_up_deck(folder) if power_up else DECK, folder, corner, params, includes, name="phases")
    if not power_up:
        check_start(folder / "phases.log", spice.corner_vdd(corner))
    return measure.read_wrdata(folder / "phases.txt")


def settle(folder, corner, band, vi, state=None, settle_ns=SETTLE_NS, power_up=False):
    """State after settle_ns from the start condition or from a state, and the
    frequency (MHz) over its last SETTLE_PERIODS periods."""
    vdd = spice.corner_vdd(corner)
    period = 1e-6 / TARGET_MHZ
    window = (SETTLE_PERIODS + 1.5) * period
    maxstep = 1.0 / (SETTLE_STEPS * 1.02 * TARGET_MHZ * 1e6)
    columns = run(folder, corner, band, vi, maxstep, settle_ns * 1e-9 - window, window, state, power_up)
    edges = measure.edge_times(measure.column(columns, "time"), measure.column(columns, "v(ck_t)"), vdd / 2)
    frequency = measure.mean_frequency_hz(edges, periods=SETTLE_PERIODS) * 1e-6
    return carried_state(Path(folder) / "phases.raw", vi, vdd), frequency


def first_settle(folder, corner, band, vi):
    """Settled state and frequency (MHz) from the start condition, taken again
    from power-up where the operating point is false."""
    try:
        return settle(folder / "settle", corner, band, vi), False
    except FalseStart as error:
        first = error
    try:
        return settle(folder / "power_up", corner, band, vi, settle_ns=POWER_UP_SETTLE_NS, power_up=True), True
    except (PhaseError, measure.MeasureError) as error:
        raise PhaseError(f"first settling run: {first}; its restart from power-up failed too: {error}") from None


def settle_near_target(folder, corner, table, band, vi):
    """Settled state, the sample's own vi, its settled frequency (MHz) and
    whether it started from power-up, with vi trimmed once where the
    estimated record frequency lies beyond TRIM_TOLERANCE."""
    (state, frequency), restarted = first_settle(folder, corner, band, vi)
    estimate = frequency * (1 + STEP_SPEEDUP)
    if abs(estimate / TARGET_MHZ - 1) <= TRIM_TOLERANCE:
        return state, vi, frequency, restarted
    own = trimmed_voltage(table, band, vi, estimate)
    state, frequency = settle(folder / "trim", corner, band, own, state, TRIM_SETTLE_NS)
    return state, own, frequency, restarted


def record(folder, corner, band, vi, state, frequency_mhz):
    """Figures of the record, which carries on from the settled state. The
    operating point of a carried state puts the devices' internal nodes at
    their DC values, which lengthens the first period by about 0.3 ps (tt),
    so the record is measured from LEAD_CYCLES on."""
    period = 1e-6 / frequency_mhz
    maxstep = 1.0 / (RECORD_STEPS * 1.02 * TARGET_MHZ * 1e6)
    lead = LEAD_CYCLES * period
    columns = run(folder, corner, band, vi, maxstep, 0.0, lead + (RECORD_CYCLES + 2) * period, state)
    return settled_figures(columns, spice.corner_vdd(corner) / 2, lead, maxstep, band, vi)


def settled_record(folder, corner, band, vi, state, frequency_mhz):
    """Figures of the first record that holds still, the count of settling
    windows it took and the last settled frequency (MHz). A drifting record
    carries on from its last state through one more window of SETTLE_NS
    before it is taken again."""
    vdd = spice.corner_vdd(corner)
    for windows in range(1, SETTLE_WINDOWS + 1):
        place = folder / ("record" if windows == 1 else f"record_{windows}")
        try:
            return record(place, corner, band, vi, state, frequency_mhz) + (windows, frequency_mhz)
        except Drifting as error:
            if windows == SETTLE_WINDOWS:
                raise PhaseError(f"{error} after {windows} settling windows") from None
        state, frequency_mhz = settle(folder / f"settle_{windows + 1}", corner, band, vi,
                                      carried_state(place / "phases.raw", vi, vdd))


def netlist_label():
    """Which ring the run simulates, from the heading signoff gives it in the cell netlist."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return "ring_core schematic (analog/ring_core.spice)"
    headings = [line[1:].strip() for line in Path(netlist).read_text().splitlines()
                if line.startswith("* ring_core")]
    if len(headings) != 1:
        raise PhaseError(f"{netlist}: no ring_core heading")
    return f"{headings[0]} ({netlist})"


def bench():
    corner = bench_common.corner()
    folder = bench_common.workdir("phases")
    label = netlist_label()
    table = corner_table(corner)
    band, table_vi = operating_point(table)
    state, vi, settled_mhz, restarted = settle_near_target(folder, corner, table, band, table_vi)
    figures, worst, drift, windows, settled_mhz = settled_record(folder, corner, band, vi, state, settled_mhz)
    print(f"netlist: {label}")
    print(f"worst duty: {worst}")
    figures.update(band=band, vi_v=vi, vi_trim_mv=(vi - table_vi) * 1e3, settled_mhz=settled_mhz,
                   drift_ppm=drift, settle_windows=windows, power_up_start=int(restarted),
                   cpu_minutes=bench_common.cpu_minutes())
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--extracted", help="the ring core's netlist from signoff extract, simulated without "
                                            "mismatch in place of its schematic, outside signoff")
    args = parser.parse_args()
    if args.extracted:
        try:
            spice.use_extracted(args.extracted, bench_common.workdir("phases"))
        except spice.SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return bench_common.report(bench, errors=(PhaseError, band_search.BenchError))


if __name__ == "__main__":
    sys.exit(main())
