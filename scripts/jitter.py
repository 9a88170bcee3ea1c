#!/usr/bin/env python3
# ============================================================================
# jitter.py                   Random jitter estimate from device noise
# ============================================================================
"""Random jitter of the closed loop at the corner in SIGNOFF_CORNER, dither off.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate from simulated sensitivities
and device noise, never a measured jitter:

- the ring's impulse sensitivity comes from small charge kicks on p0 and on
  its source rail in one transient (bench/tb_ring_isf.spice), against an
  unkicked twin on the same time grid;
- the ring's device noise comes from .noise with the ring held at points of
  its cycle (bench/tb_noise_ring.spice), the pumps', bias's and R_p's from
  .noise into held vi and vp (bench/tb_noise_pump.spice), and the reference
  buffer's and PFD's from .noise at each edge crossing of their path
  (bench/tb_noise_ref.spice);
- each source is shaped by the sampled closed loop of the model's equations
  and integrated from 100 kHz to 25 MHz.

estimate(fit_n8, fit_n16, corner, folder, pcode_n8, pcode_n16) is the
interface for the model bench. Each fit is a dict as scripts/loop_fit.py
builds it (band, vi_lock, vp_rest, target_mhz, kvi_mhz_per_v,
kvp_mhz_per_v, ii_ua, ip_unit_ua, rp_kohm, reset_ps); pcode is the trimmed
proportional code at that modulus. It returns a dict of figures, among them
rj_n8_ps and rj_n16_ps, the share of each source (rj_n16_ring_ps, ...), the
free-running ring's phase noise at 1 MHz (ring_pn_1mhz_dbc_n16), and
figures of the method named jitter_*, among them the closed-loop -3 dB
bandwidth of the transfer used (jitter_bw_n16_mhz). Any failed simulation,
missing or garbled noise file raises JitterError, a spice.SimulationError.
"""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_common  # noqa: E402
import loop_fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

from bench_common import BENCH, MODEL, REFERENCE_HZ, ROOT  # noqa: E402

BAND_LOW_HZ   = 100e3
BAND_HIGH_HZ  = 25e6
BOLTZMANN     = 1.380649e-23
MODEL_CI      = 8e-12
MODEL_CP      = 1e-12
SOURCES       = ("ring", "bias", "pump", "rp", "reference")
SOURCE_LABELS = {"ring": "ring", "bias": "bias", "pump": "pumps", "rp": "R_p",
                 "reference": "reference buffer and PFD"}

# kick trains of the ISF run
Q_KICK        = 4e-15
NODE_KICKS    = 20
RAIL_KICKS    = 4
CHECK_KICKS   = 4
SPACING       = 1.0
START_CYCLES  = 4
KICK_WIDTH    = 10e-12
KICK_EDGE     = 2e-12
SETTLED_AFTER = 0.6
KICK_GUARD    = 0.05

# ring noise points and the noise sweep of every bench
BIAS_POINTS   = 24
NOISE_SWEEP   = "dec 6 1e3 3e9"
EDGE_SWEEP    = "dec 4 1e4 1e9"
EDGE_CURRENT  = 0.05
PRESENT       = 0.5
SILENT_BODY   = re.compile(r"^(x\w+(?:\.x\w+)*)\.rend[12]$")


class JitterError(spice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# ngspice files
# ----------------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ASCII rawfile by name; complex where the file is complex."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    header, separator, body = text.partition("\nValues:\n")
    if not separator:
        raise JitterError(f"{path}: no Values section")
    fields = {}
    for line in header.splitlines():
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise JitterError(f"{path}: no variable or point count") from None
    lines = header.split("\nVariables:\n", 1)[-1].splitlines()
    names = [line.split()[1] for line in lines[:count] if len(line.split()) >= 2]
    if len(names) != count or len(set(names)) != count:
        raise JitterError(f"{path}: {len(names)} distinct names for {count} variables")

    complex_data = "complex" in fields.get("Flags", "")
    tokens = body.replace(",", " ").split() if complex_data else body.split()
    width = 1 + (2 * count if complex_data else count)
    if len(tokens) != points * width or points < 2:
        raise JitterError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    try:
        values = np.array(tokens, dtype=float).reshape(points, width)[:, 1:]
    except ValueError:
        raise JitterError(f"{path}: non-numeric value") from None
    if not np.all(np.isfinite(values)):
        raise JitterError(f"{path}: non-finite value")
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    data = {name: values[:, k] for k, name in enumerate(names)}
    scale = np.real(data[names[0]])
    if names[0] not in ("frequency", "time") or np.any(np.diff(scale) <= 0):
        raise JitterError(f"{path}: first vector {names[0]} is not an increasing frequency or time")
    return data


def vector(data, name, path):
    """A rawfile vector by its bare name, as ngspice may wrap it in i() or v()."""
    for key in (name, f"i({name})", f"v({name})"):
        if key in data:
            return data[key]
    raise JitterError(f"{path}: no vector {name}")


def noise_sources(path):
    """Frequency and the noise of each generator at the output, in A^2/Hz.

    The output is a 1 V/A current sensor. Keys are (device, generator), where
    generator is 'flicker' or the generator's own name. The sum over every
    generator must give ngspice's own output spectrum, or the file is garbled.
    """
    data = read_raw(path)
    if "onoise_spectrum" not in data:
        raise JitterError(f"{path}: no onoise_spectrum")
    sources = {}
    for name, values in data.items():
        if name.startswith("onoise.m."):
            parts = name[len("onoise.m."):].split(".")
            model = next((k for k, p in enumerate(parts) if p.startswith("msky130_")), None)
            if model is None:
                raise JitterError(f"{path}: unrecognised device vector {name}")
            if model == len(parts) - 1:
                continue
            device, generator = ".".join(parts[:model]), parts[-1]
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            element, _, generator = name[len("onoise_"):].rpartition("_")
            if generator not in ("thermal", "1overf"):
                continue
            device = element[2:] if element.startswith("r.") else element
        elif name.startswith("onoise") and name != "onoise_spectrum":
            raise JitterError(f"{path}: unrecognised noise vector {name}")
        else:
            continue
        key = (device, "flicker" if generator == "1overf" else generator)
        sources[key] = sources.get(key, 0.0) + np.real(values) ** 2
    total = np.real(data["onoise_spectrum"]) ** 2
    summed = sum(sources.values()) if sources else np.zeros_like(total)
    if np.any(np.abs(summed - total) > 0.02 * total + 1e-40):
        raise JitterError(f"{path}: generator sum differs from onoise_spectrum")
    return np.real(data["frequency"]), sources


def log_temperature(log):
    """Circuit temperature in kelvin from an ngspice log."""
    match = re.search(r"Doing analysis at TEMP = ([-+\d.eE]+)", Path(log).read_text())
    if not match:
        raise JitterError(f"{log}: no analysis temperature")
    return float(match.group(1)) + 273.15


def interpolate_log(frequency, grid, values):
    """Log-log interpolation of a positive spectrum onto a grid."""
    values = np.maximum(np.asarray(values, dtype=float), 1e-60)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def run_bench(body, folder, corner, params, name, includes=(), require=()):
    try:
        return spice.run(body, folder, corner, params, includes, name=name, require=require)
    except (spice.SimulationError, subprocess.TimeoutExpired) as error:
        raise JitterError(str(error)) from None


def generated_body(bench, folder, control, name):
    """The bench's circuit with a generated control block."""
    text = Path(bench).read_text()
    cut = text.find(".control")
    if cut < 0:
        raise JitterError(f"{bench}: no control block")
    body = Path(folder) / f"{name}_body.spice"
    body.parent.mkdir(parents=True, exist_ok=True)
    body.write_text(text[:cut] + "\n".join(control) + "\n")
    return body


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------
def kick_events(time, current):
    """Centre time (s) and charge (C) of each current pulse."""
    current = np.asarray(current, dtype=float)
    peak = np.max(np.abs(current))
    if not peak > 0:
        return np.empty(0), np.empty(0)
    active = np.abs(current) > 0.02 * peak
    edges = np.flatnonzero(np.diff(active.astype(int)))
    starts, stops = edges[::2] + 1, edges[1::2] + 1
    if active[0] or starts.size != stops.size:
        raise JitterError("kick pulse cut by the run's ends")
    centres, charges = [], []
    for start, stop in zip(starts, stops):
        span = slice(max(start - 1, 0), stop + 1)
        charge = np.trapezoid(current[span], time[span])
        centres.append(np.trapezoid(current[span] * time[span], time[span]) / charge)
        charges.append(charge)
    return np.array(centres), np.array(charges)


def edge_offsets(time, kicked, reference, vdd):
    """Reference edge times and kicked-minus-reference offsets (s) of every
    rising and falling crossing of every node pair."""
    times, offsets = [], []
    for node, twin in zip(kicked, reference):
        for rising in (True, False):
            moved = measure.edge_times(time, node, vdd / 2, rising)
            still = measure.edge_times(time, twin, vdd / 2, rising)
            if still.size < 4 or abs(moved.size - still.size) > 1:
                raise JitterError(f"{moved.size} kicked edges against {still.size} reference edges")

            # nearest pairs; an edge pushed past either end of the run has none
            nearest = np.clip(np.searchsorted(still, moved), 1, still.size - 1)
            nearest -= np.abs(moved - still[nearest - 1]) < np.abs(moved - still[nearest])
            keep = np.abs(moved - still[nearest]) < 0.25 * np.median(np.diff(still))
            if np.count_nonzero(keep) < still.size - 1:
                raise JitterError("kicked ring moved by more than a quarter period")
            times.append(still[nearest[keep]])
            offsets.append(moved[keep] - still[nearest[keep]])
    times, offsets = np.concatenate(times), np.concatenate(offsets)
    order = np.argsort(times)
    return times[order], offsets[order]


def isf_from_kicks(edge_time, offset, kicks, charges, phase_edges, settled_after=SETTLED_AFTER):
    """Phase (cycles) and sensitivity (rad/C) of each kick.

    The offset settled after a kick is the mean offset of the kicked ring's
    edges from settled_after periods after it to just before the next kick;
    the kick's phase step is its change from the offset before, and phase
    advances when edges come early. The windows are placed on the kicked
    ring's own edges, which trail or lead the twin's by the offset gathered so
    far. Phases are measured from the last rising edge of the kicked node
    before each kick (phase_edges), which the kick has not yet moved."""
    kicks, charges = np.asarray(kicks, dtype=float), np.asarray(charges, dtype=float)
    period = float(np.median(np.diff(phase_edges)))
    moved = np.asarray(edge_time) + np.asarray(offset)
    ends = np.append(kicks[1:] - KICK_GUARD * period, moved[-1] + 1e-15)

    def settled(start, stop):
        window = (moved >= start) & (moved < stop)
        if np.count_nonzero(window) < 2:
            raise JitterError(f"fewer than two edges settle between kicks at {start:.4e} s")
        return float(np.mean(offset[window]))

    before = settled(kicks[0] - period, kicks[0] - KICK_GUARD * period)
    phases, sensitivity = [], []
    for kick, charge, end in zip(kicks, charges, ends):
        after = settled(kick + settled_after * period, end)
        step = after - before
        before = after
        previous = np.searchsorted(phase_edges, kick) - 1
        if previous < 0 or kick - phase_edges[previous] > 1.5 * period:
            raise JitterError(f"kick at {kick:.4e} s has no rising edge in the cycle before it")
        phases.append((kick - phase_edges[previous]) / period % 1.0)
        sensitivity.append(-2.0 * math.pi * step / period / charge)
    return np.array(phases), np.array(sensitivity)


def pair_linearity(full, half, curve):
    """Largest change of sensitivity from a full to a half charge, as a share
    of the curve's largest magnitude."""
    scale = np.max(np.abs(curve))
    if not scale > 0:
        raise JitterError("sensitivity curve is zero everywhere")
    return float(np.max(np.abs(np.asarray(half) - np.asarray(full))) / scale)


def periodic(phases, values, at, period=1.0):
    """Periodic linear interpolation of sampled values."""
    order = np.argsort(np.mod(phases, period))
    return np.interp(np.mod(at, period), np.mod(phases, period)[order], np.asarray(values)[order],
                     period=period)


def ring_isf(folder, corner, fit):
    """Sensitivities of p0 and of the source rail, and the twin's cycle."""
    params = {"band": fit["band"], "vi": f"{fit['vi_lock']:.5f}", "vp": f"{fit['vp_rest']:.5f}",
              "f_est": f"{fit['target_mhz'] * 1e6:.6e}", "q_kick": Q_KICK, "kicks": NODE_KICKS,
              "rail_kicks": RAIL_KICKS, "spacing": SPACING,
              "start_cycles": START_CYCLES, "kick_width": KICK_WIDTH, "kick_edge": KICK_EDGE}
    run_bench(BENCH / "tb_ring_isf.spice", folder, corner, params, "ring_isf", require=("warm_freq_hz",))
    try:
        columns = measure.read_wrdata(Path(folder) / "isf.txt")
        time = measure.column(columns, "time")
        kicked = [measure.column(columns, f"v(k{k})") for k in range(8)]
        twin = [measure.column(columns, f"v(r{k})") for k in range(8)]
        vdd = spice.corner_vdd(corner)
        edge_time, offset = edge_offsets(time, kicked, twin, vdd)
        phase_edges = measure.edge_times(time, kicked[0], vdd / 2, True)
        twin_edges = measure.edge_times(time, twin[0], vdd / 2, True)
        trains = [kick_events(time, measure.column(columns, f"i({name})"))
                  for name in ("vsense_node", "vsense_rail", "vsense_check")]
    except measure.MeasureError as error:
        raise JitterError(f"{folder}: {error}") from None
    counts = (NODE_KICKS, RAIL_KICKS, CHECK_KICKS)
    if tuple(len(t[0]) for t in trains) != counts:
        raise JitterError(f"{folder}: kick counts {[len(t[0]) for t in trains]}, expected {counts}")

    kicks = np.concatenate([t[0] for t in trains])
    charges = np.concatenate([t[1] for t in trains])
    phases, sensitivity = isf_from_kicks(edge_time, offset, kicks, charges, phase_edges)
    node = slice(0, NODE_KICKS)
    rail = slice(NODE_KICKS, NODE_KICKS + RAIL_KICKS)
    check = slice(NODE_KICKS + RAIL_KICKS, None)

    # linearity: each half-charge kick against the full-charge kick at its phase
    if np.max(np.abs((phases[check][1::2] - phases[check][0::2] + 0.5) % 1.0 - 0.5)) > 0.01:
        raise JitterError(f"{folder}: half-charge kicks miss the phases of their full-charge kicks")
    linearity = pair_linearity(sensitivity[check][0::2], sensitivity[check][1::2], sensitivity[node])

    # the twin's last whole cycle, the most settled, for the noise points
    if twin_edges.size < 8:
        raise JitterError(f"{folder}: the twin ring ran {twin_edges.size} cycles")
    start, stop = twin_edges[-2], twin_edges[-1]
    at = start + (stop - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    held = {f"v{k}": np.interp(at, time, twin[k]) for k in range(8)}
    held["vrail"] = np.interp(at, time, measure.column(columns, "v(xr.xring.vsn)"))
    return {"period": stop - start, "node_phase": phases[node], "node_isf": sensitivity[node],
            "rail_phase": np.mod(phases[rail], 0.125), "rail_isf": sensitivity[rail],
            "linearity": linearity, "held": held, "kicks": len(kicks)}


# ----------------------------------------------------------------------------
# Ring device noise
# ----------------------------------------------------------------------------
RING_HOLDS = ["vh0", "vh1", "vh2", "vh3", "vh4", "vh5", "vh6", "vh7", "vhr"]
RING_OUTPUTS = ("node", "rail", "rest")


def ring_outputs(point):
    """Sensors read at a point. The other seven nodes only tell other stages'
    devices from the rail's own, so every third point is enough for them."""
    return RING_OUTPUTS if point % 3 == 0 else RING_OUTPUTS[:2]


def ring_noise(folder, corner, fit, held):
    """Noise of every ring generator at each held point: frequency and
    {(device, generator): {output: array (points, frequencies)}}."""
    names = [f"v{k}" for k in range(8)] + ["vrail"]
    control = [".control", "set num_threads=1", "set filetype=ascii"]
    for point in range(BIAS_POINTS):
        control += [f"alter @{source}[dc] = {held[name][point]:.6f}" for source, name in zip(RING_HOLDS, names)]
        for output in ring_outputs(point):
            control += [f"noise v({output}_sense) vvi {NOISE_SWEEP} 1", "setplot noise1",
                        f"write ring_{point:02d}_{output}.raw", "destroy all"]
    control += [".endc", ".end"]
    body = generated_body(BENCH / "tb_noise_ring.spice", folder, control, "ring_noise")
    params = {"band": fit["band"], "vi": f"{fit['vi_lock']:.5f}", "vp": f"{fit['vp_rest']:.5f}"}
    params.update({name: f"{held[name][0]:.6f}" for name in names})
    run_bench(body, folder, corner, params, "ring_noise")

    frequency, table = None, {}
    for point in range(BIAS_POINTS):
        for output in ring_outputs(point):
            grid, sources = noise_sources(Path(folder) / f"ring_{point:02d}_{output}.raw")
            if frequency is None:
                frequency = grid
            elif grid.shape != frequency.shape or np.any(grid != frequency):
                raise JitterError(f"{folder}: noise sweeps differ between points")
            for key, values in sources.items():
                entry = table.setdefault(key, {o: np.zeros((BIAS_POINTS, grid.size)) for o in RING_OUTPUTS})
                entry[output][point] = values
    return frequency, table


def classify(outputs):
    """Where a ring generator's current goes: 'stage' (p0 and the rail),
    'node' (p0 alone), 'rail' (the rail alone) or None (another stage, which
    p0's own devices stand for, or nothing)."""
    size = {o: float(np.max(v)) for o, v in outputs.items()}
    largest = max(size.values())
    if largest <= 0:
        return None
    present = {o for o, s in size.items() if s >= PRESENT ** 2 * largest}
    if "node" in present:
        return "stage" if "rail" in present else "node"
    if present == {"rail"}:
        return "rail"
    return None


def ring_phase_noise(isf, frequency, table, grid, carrier):
    """Free-running ring phase noise (rad^2/Hz, single-sided) on grid.

    Each generator's current is its noise at the held point, cyclostationary
    over the cycle, times the sensitivity of the node it enters. The part at
    baseband adds coherently over the cycle (this carries the flicker noise);
    the parts near the carrier's harmonics are taken at the carrier's
    frequency. Every stage's own devices count eight times, by the ring's
    symmetry."""
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    node = periodic(isf["node_phase"], isf["node_isf"], phases)
    rail = periodic(isf["rail_phase"], isf["rail_isf"], phases, period=0.125)
    sensitivity = {"stage": node - rail, "node": node, "rail": rail}
    weight = {"stage": 8.0, "node": 8.0, "rail": 1.0}
    total = np.zeros_like(grid)
    for outputs in table.values():
        kind = classify(outputs)
        if kind is None:
            continue
        psd = outputs["rail" if kind == "rail" else "node"]
        amplitude = np.sqrt(np.array([interpolate_log(frequency, grid, row) for row in psd]))
        at_carrier = np.sqrt(np.array([interpolate_log(frequency, [carrier], row)[0] for row in psd]))
        g = sensitivity[kind][:, None]
        baseband = np.mean(g * amplitude, axis=0) ** 2
        harmonics = np.mean(g[:, 0] ** 2 * at_carrier ** 2) - np.mean(g[:, 0] * at_carrier) ** 2
        total += weight[kind] * (baseband + max(harmonics, 0.0))
    return total / (2.0 * math.pi * grid) ** 2


# ----------------------------------------------------------------------------
# Pumps, bias and R_p
# ----------------------------------------------------------------------------
PUMP_GROUPS = (("xbias.", "bias"), ("xcpi.", "pump"), ("xcpp.", "pump"))
SILENT_RESISTORS = ("xcpp.xr_p", "xbias.xr_top", "xbias.xr_bot")


def gated(on, idle, duty, flicker):
    """Baseband noise (A^2/Hz) of a generator at one level for a share duty of
    each reference period and at another for the rest. White noise folds in
    from every harmonic of the gate and scales with the duty; flicker noise
    is slow against the gate, so its amplitude follows the mean level."""
    on, idle = np.asarray(on, dtype=float), np.asarray(idle, dtype=float)
    if flicker:
        return (duty * np.sqrt(on) + (1.0 - duty) * np.sqrt(idle)) ** 2
    return duty * on + (1.0 - duty) * idle


def pump_group(device):
    for prefix, group in PUMP_GROUPS:
        if device.startswith(prefix):
            return group
    raise JitterError(f"noise generator of unexpected device {device}")


def pump_noise(folder, corner, fit, pcode, grid):
    """Noise currents into vi and vp by group (A^2/Hz on grid), the
    admittances of vi and vp, and C_I, C_p and R_p read from them."""
    params = {"vi_hold": f"{fit['vi_lock']:.5f}", "vp_hold": f"{fit['vp_rest']:.5f}", "pcode": int(pcode)}
    run_bench(BENCH / "tb_noise_pump.spice", folder, corner, params, "pump_noise")
    folder = Path(folder)
    kelvin = log_temperature(folder / "pump_noise.log")

    # admittances and the filter values
    admittance = {}
    for node in ("vi", "vp"):
        path = folder / f"pump_ac_{node}.raw"
        data = read_raw(path)
        admittance[node] = (np.real(data["frequency"]), vector(data, f"y_{node}", path))
    path = folder / "pump_ac_vref.raw"
    data = read_raw(path)
    transfer = {node: vector(data, f"t_{node}", path) for node in ("vi", "vp", "vref")}
    ac_frequency = np.real(data["frequency"])
    # C_I at the lowest frequency, C_p at 1 MHz, where R_p no longer hides it
    c_i = abs(np.imag(admittance["vi"][1][0])) / (2.0 * math.pi * admittance["vi"][0][0])
    r_p = 1.0 / np.real(admittance["vp"][1][0])
    c_p = abs(np.interp(1e6, admittance["vp"][0], np.imag(admittance["vp"][1]))) / (2.0 * math.pi * 1e6)
    divider = float(np.real(transfer["vref"][0]))
    if not (c_i > 0 and r_p > 0 and c_p > 0 and divider > 0):
        raise JitterError(f"{folder}: C_I {c_i:.3e}, R_p {r_p:.3e}, C_p {c_p:.3e} "
                          f"or divider {divider:.3e} is not positive")

    # device noise, gated by the pumps' duty in lock
    duty = fit["reset_ps"] * 1e-12 * REFERENCE_HZ
    currents = {node: {group: np.zeros_like(grid) for group in ("bias", "pump", "rp")} for node in ("vi", "vp")}
    for node in ("vi", "vp"):
        frequency, idle = noise_sources(folder / f"pump_idle_{node}.raw")
        frequency_on, on = noise_sources(folder / f"pump_on_{node}.raw")
        if frequency.shape != frequency_on.shape or np.any(frequency != frequency_on):
            raise JitterError(f"{folder}: noise sweeps differ between states")
        keys = set(idle) | set(on)
        silent = {SILENT_BODY.match(device).group(1) for device, _ in keys if SILENT_BODY.match(device)}
        unknown = silent - set(SILENT_RESISTORS)
        if unknown:
            raise JitterError(f"{folder}: resistors with a noiseless body not accounted for: {sorted(unknown)}")
        quiet = np.zeros_like(frequency)
        for device, generator in keys:
            if any(device.startswith(name + ".") for name in silent):
                continue
            idle_psd = interpolate_log(frequency, grid, idle.get((device, generator), quiet))
            on_psd = interpolate_log(frequency, grid, on.get((device, generator), quiet))
            currents[node][pump_group(device)] += gated(on_psd, idle_psd, duty, generator == "flicker")

    # The kit's xhigh_po body is a behavioural resistor, silent in .noise, so
    # R_p and the vmid divider get their thermal noise here.
    currents["vp"]["rp"] += 4.0 * BOLTZMANN * kelvin / r_p
    divider_noise = 4.0 * BOLTZMANN * kelvin / divider
    for node in ("vi", "vp"):
        gain = np.abs(np.interp(grid, ac_frequency, np.abs(transfer[node]))) ** 2
        currents[node]["bias"] += gain * divider_noise
    impedance = {node: 1.0 / np.abs(np.interp(grid, admittance[node][0], np.abs(admittance[node][1])))
                 for node in ("vi", "vp")}
    return currents, impedance, {"ci": c_i, "cp": c_p, "rp": r_p, "divider": divider, "kelvin": kelvin}


# ----------------------------------------------------------------------------
# Reference buffer and PFD
# ----------------------------------------------------------------------------
HELD_TOP = ("ref", "fb", "up", "up_b", "dn", "dn_b", "bb", "ref_in")
HELD_BLOCKS = ("xrefb", "xpfd", "xbbpd")
PATH_BLOCKS = ("xrefb", "xpfd")
PATH_TOP = ("ref", "up", "up_b", "dn", "dn_b")


def held_nodes(names):
    """Nodes of the buffer, PFD and sampler, and their top-level nets."""
    nodes = []
    for name in names:
        match = re.fullmatch(r"v\(([\w.]+)\)", name)
        if not match:
            continue
        node = match.group(1)
        parts = node.split(".")
        if (len(parts) == 1 and node in HELD_TOP) or (len(parts) == 2 and parts[0] in HELD_BLOCKS):
            nodes.append(node)
    return nodes


def path_crossings(time, waves, vdd):
    """(path, node, time, slope) of the first mid-supply crossing of each node
    from a leading reference edge to the later of up and up_b, and from a
    leading feedback edge to the later of dn and dn_b."""
    def first(node, after, rising=None):
        edges = []
        for direction in (True, False):
            if rising in (None, direction):
                try:
                    edges.append(measure.edge_times(time, waves[node], vdd / 2, direction))
                except measure.MeasureError:
                    pass
        edges = np.sort(np.concatenate(edges or [np.empty(0)]))
        edges = edges[edges > after]
        return float(edges[0]) if edges.size else math.inf

    def rises(node):
        try:
            return measure.edge_times(time, waves[node], vdd / 2, True)
        except measure.MeasureError:
            raise JitterError(f"{node} never rises in the record") from None

    # the reference leads in the first recorded pair and the feedback in the last
    crossings = []
    for path, start, other, ends in (("up", rises("ref_in")[0], "fb", ("up", "up_b")),
                                     ("dn", rises("fb")[-1], "ref_in", ("dn", "dn_b"))):
        stop = max(first(end, start) for end in ends)
        if not math.isfinite(stop):
            raise JitterError(f"no edge through to {'/'.join(ends)} in the record")
        if np.any((rises(other) > start) & (rises(other) < stop)):
            raise JitterError(f"{other} rises before the path to {'/'.join(ends)} has switched")
        for node, wave in waves.items():
            parts = node.split(".")
            if not (node in PATH_TOP or (len(parts) == 2 and parts[0] in PATH_BLOCKS)):
                continue
            at = first(node, start)
            if at <= stop + 1e-15:
                k = np.searchsorted(time, at)
                slope = (wave[k] - wave[k - 1]) / (time[k] - time[k - 1])
                crossings.append((path, node, float(at), float(slope)))
    if not crossings:
        raise JitterError("no path node crosses between the input edges and the PFD outputs")
    return crossings


def reference_noise(folder, corner, grid):
    """Input-referred timing noise of the reference buffer and PFD (s^2/Hz),
    summed over the crossings of their up and dn paths.

    At each crossing the block is held where it stands, and the noise current
    into the crossing node is read. Over the half transition before the
    crossing (tau, at the crossing's slope) it moves the edge by its charge
    over the node's charging current, which the held source carries."""
    folder = Path(folder)
    vdd = spice.corner_vdd(corner)
    figures = run_bench(BENCH / "tb_noise_ref.spice", folder, corner, {}, "ref_edges", require=("t_record",))
    data = read_raw(folder / "ref_edges.raw")
    time = np.real(data["time"])
    kept = time >= figures["t_record"]
    if np.count_nonzero(kept) < 2:
        raise JitterError(f"no recorded points after {figures['t_record']:.3e} s in {folder / 'ref_edges.raw'}")
    time = time[kept]
    nodes = held_nodes(data)
    waves = {node: np.real(data[f"v({node})"])[kept] for node in nodes}
    crossings = path_crossings(time, waves, vdd)

    # held deck
    holds = [f"vhold{k}  {node}  0  0" for k, node in enumerate(nodes)]
    index = {node: k for k, node in enumerate(nodes)}
    senses = [f"hsense{k}  sense{k}  0  vhold{index[node]}  1" for k, (_, node, _, _) in enumerate(crossings)]
    include = folder / "ref_holds.spice"
    include.write_text("* held nodes and sensors, generated by scripts/jitter.py\n" + "\n".join(holds + senses) + "\n")
    control = [".control", "set num_threads=1", "set filetype=ascii"]
    for k, (_, node, at, _) in enumerate(crossings):
        control += [f"alter @vhold{index[n]}[dc] = {np.interp(at, time, waves[n]):.6f}" for n in nodes]
        control += ["op", f"let held = i(vhold{index[node]})", f'echo "crossing{k}_current = $&held"', "destroy all",
                    f"noise v(sense{k}) vdd {EDGE_SWEEP} 1", "setplot noise1", f"write ref_{k:02d}.raw",
                    "destroy all"]
    control += [".endc", ".end"]
    body = generated_body(BENCH / "tb_noise_ref.spice", folder, control, "ref_noise")
    figures = run_bench(body, folder, corner, {}, "ref_noise", includes=[include],
                        require=[f"crossing{k}_current" for k in range(len(crossings))])

    # Internal nodes of series stacks cross on a small fraction of the path's
    # current and set no edge, so crossings below EDGE_CURRENT of the path's
    # largest are left out.
    currents = [abs(figures[f"crossing{k}_current"]) for k in range(len(crossings))]
    largest = {path: max(c for c, crossing in zip(currents, crossings) if crossing[0] == path)
               for path in ("up", "dn")}
    timing = np.zeros_like(grid)
    detail = []
    for k, ((path, node, _, slope), current) in enumerate(zip(crossings, currents)):
        if current < EDGE_CURRENT * largest[path]:
            continue
        tau = 0.5 * vdd / abs(slope)
        frequency, sources = noise_sources(folder / f"ref_{k:02d}.raw")
        flicker = sum((v for (d, g), v in sources.items() if g == "flicker"), np.zeros_like(frequency))
        white = sum((v for (d, g), v in sources.items() if g != "flicker"), np.zeros_like(frequency))
        timing += (interpolate_log(frequency, grid, white) * tau / REFERENCE_HZ
                   + interpolate_log(frequency, grid, flicker) * tau ** 2) / current ** 2
        detail.append((path, node, current, tau))
    return timing, detail


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------
def loop_gains(fit, pcode, n, c_i, c_p, r_p=None):
    """Per-cycle gains of the sampled loop: integral a_i, proportional a_p and
    the R_p C_p decay over one reference period r. Charge pumped in one
    reference cycle for a timing error e moves later feedback edges by
    a_i e j (integral) and a_p e (1 - r^j) (proportional) after j cycles."""
    period = 1.0 / REFERENCE_HZ
    r_p = fit["rp_kohm"] * 1e3 if r_p is None else r_p
    kvi = fit["kvi_mhz_per_v"] * 1e6
    kvp = fit["kvp_mhz_per_v"] * 1e6
    i_i = fit["ii_ua"] * 1e-6
    i_p = fit["ip_unit_ua"] * 1e-6 * pcode
    return (kvi * i_i * period ** 2 / (n * c_i), kvp * i_p * r_p * period / n,
            math.exp(-period / (r_p * c_p)))


def open_loop(frequency, gains):
    """L(z) on z = exp(j 2 pi f / f_ref)."""
    a_i, a_p, r = gains
    delay = np.exp(-2j * math.pi * np.asarray(frequency, dtype=float) / REFERENCE_HZ)
    return (a_i * delay / (1 - delay) ** 2
            + a_p * (delay / (1 - delay) - r * delay / (1 - r * delay)))


def bandwidth_3db(gains, points=4000):
    """Lowest frequency where |H| falls to 1/sqrt(2) of its low-frequency value."""
    grid = np.linspace(REFERENCE_HZ / points / 2, REFERENCE_HZ / 2, points)
    loop = open_loop(grid, gains)
    magnitude = np.abs(loop / (1 + loop))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    if not below.size or below[0] == 0:
        raise JitterError("closed loop has no -3 dB point below half the reference")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(50):
        middle = 0.5 * (low + high)
        loop = open_loop([middle], gains)[0]
        if abs(loop / (1 + loop)) >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def integrated_jitter(grid, phase_noise, carrier):
    """RMS jitter (s) of a single-sided phase noise (rad^2/Hz) over the grid."""
    grid, phase_noise = np.asarray(grid, dtype=float), np.asarray(phase_noise, dtype=float)
    if grid.size < 2 or np.any(np.diff(grid) <= 0) or np.any(phase_noise < 0):
        raise JitterError("integration needs an increasing grid and a non-negative spectrum")
    return math.sqrt(np.trapezoid(phase_noise, grid)) / (2 * math.pi * carrier)


def analysis_grid(points=600):
    return np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), points)


def output_spectra(grid, n, gains, ring, pump, reference, fit):
    """Output phase noise (rad^2/Hz) of each source with the loop closed."""
    carrier = n * REFERENCE_HZ
    loop = open_loop(grid, gains)
    high_pass = np.abs(1 / (1 + loop)) ** 2
    low_pass = np.abs(loop / (1 + loop)) ** 2
    currents, impedance, _ = pump
    kv = {"vi": fit["kvi_mhz_per_v"] * 1e6, "vp": fit["kvp_mhz_per_v"] * 1e6}

    spectra = {"ring": ring * high_pass, "reference": (2 * math.pi * carrier) ** 2 * reference * low_pass}
    for group in ("bias", "pump", "rp"):
        free = sum((kv[node] / grid) ** 2 * currents[node][group] * impedance[node] ** 2 for node in ("vi", "vp"))
        spectra[group] = free * high_pass
    return spectra


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def modulus(fit, n, pcode, corner, folder):
    """Sensitivities and noise at one modulus."""
    folder = Path(folder) / f"n{n}"
    grid = analysis_grid()
    isf = ring_isf(folder / "isf", corner, fit)
    frequency, table = ring_noise(folder / "ring_noise", corner, fit, isf["held"])
    ring = ring_phase_noise(isf, frequency, table, grid, 1.0 / isf["period"])
    at_1mhz = ring_phase_noise(isf, frequency, table, np.array([1e6]), 1.0 / isf["period"])[0]
    pump = pump_noise(folder / "pump_noise", corner, fit, pcode, grid)
    return {"grid": grid, "isf": isf, "ring": ring, "ring_1mhz": at_1mhz, "pump": pump}


def estimate(fit_n8, fit_n16, corner, folder, pcode_n8, pcode_n16, plot=None):
    """Jitter figures at both moduli; see the module's description."""
    folder = Path(folder)
    started = cpu_seconds()
    fits = {8: (fit_n8, pcode_n8), 16: (fit_n16, pcode_n16)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {n: pool.submit(modulus, fit, n, pcode, corner, folder) for n, (fit, pcode) in fits.items()}
        results = {n: future.result() for n, future in futures.items()}
    grid = results[16]["grid"]
    reference, crossings = reference_noise(folder / "reference", corner, grid)

    figures, spectra = {}, {}
    for n, (fit, pcode) in fits.items():
        result = results[n]
        constants = result["pump"][2]
        gains = loop_gains(fit, pcode, n, constants["ci"], constants["cp"])
        spectra[n] = output_spectra(grid, n, gains, result["ring"], result["pump"], reference, fit)
        carrier = n * REFERENCE_HZ
        shares = {source: integrated_jitter(grid, spectra[n][source], carrier) for source in SOURCES}
        figures[f"rj_n{n}_ps"] = math.sqrt(sum(v ** 2 for v in shares.values())) * 1e12
        for source in SOURCES:
            figures[f"rj_n{n}_{source}_ps"] = shares[source] * 1e12
        figures[f"ring_pn_1mhz_dbc_n{n}"] = 10 * math.log10(result["ring_1mhz"] / 2)
        figures[f"jitter_bw_n{n}_mhz"] = bandwidth_3db(gains) / 1e6
        nominal = loop_gains(fit, pcode, n, MODEL_CI, MODEL_CP)
        figures[f"jitter_bw_n{n}_model_caps_mhz"] = bandwidth_3db(nominal) / 1e6
        figures[f"jitter_isf_linearity_pct_n{n}"] = 100 * result["isf"]["linearity"]
        figures[f"jitter_isf_kicks_n{n}"] = result["isf"]["kicks"]
        figures[f"jitter_ci_pf_n{n}"] = constants["ci"] * 1e12
        figures[f"jitter_cp_pf_n{n}"] = constants["cp"] * 1e12
        figures[f"jitter_rp_kohm_n{n}"] = constants["rp"] * 1e-3
        figures[f"jitter_pcode_n{n}"] = pcode
    figures["jitter_reference_crossings"] = len(crossings)
    figures["jitter_cpu_minutes"] = (cpu_seconds() - started) / 60
    if plot:
        plot_sources(Path(plot), grid, spectra, results, corner)
    return figures


def cpu_seconds():
    """CPU time of this process and of the simulations it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def plot_sources(path, grid, spectra, results, corner):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise JitterError(f"plot needs matplotlib: {error}") from None
    figure, axes = plt.subplots(1, 2, figsize=(8.4, 3.6), sharey=True)
    for axis, n in zip(axes, (8, 16)):
        total = sum(spectra[n].values())
        axis.semilogx(grid, 10 * np.log10(results[n]["ring"] / 2), "--", color="0.5", linewidth=0.8,
                      label="ring, free running")
        for source in SOURCES:
            axis.semilogx(grid, 10 * np.log10(np.maximum(spectra[n][source], 1e-30) / 2), linewidth=0.9,
                          label=SOURCE_LABELS[source])
        axis.semilogx(grid, 10 * np.log10(total / 2), color="k", linewidth=1.4, label="total")
        axis.set_title(f"N = {n}, {n * 50} MHz", fontsize=8)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="both", linewidth=0.2)
        axis.set_ylim(-150, -60)
    axes[0].set_ylabel("L(f), loop closed (dBc/Hz)")
    axes[1].legend(fontsize=6, loc="upper right")
    figure.suptitle(f"BELQ output phase noise by source, {corner}: an estimate from simulated "
                    "sensitivities and device noise", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def default_fits(folder, corner):
    """Block fits at each N as scripts/model_bench.py makes them: the pumps at
    the preset give vmid, the ring's operating point the band, vi and gains,
    and the pumps again at that vi."""
    os.environ["SIGNOFF_CORNER"] = corner
    detector = loop_fit.fit_detector(folder / "fit" / "detector")
    vmid = loop_fit.fit_loop_pumps(folder / "fit" / "pumps_preset", bench_common.VI_PRESET)["vmid_v"]
    fits = {}
    for n in (8, 16):
        fit = loop_fit.fit_operating_point(folder / "fit" / f"ring_n{n}", n * REFERENCE_HZ / 1e6, vp_rest=vmid)
        fit.update(loop_fit.fit_loop_pumps(folder / "fit" / f"pumps_n{n}", fit["vi_lock"]))
        fit.update(detector)
        fits[n] = fit
    return fits


def model_bandwidth(fit, folder, build):
    """The model's trimmed codes and bandwidths for the fit, as the model bench runs it."""
    folder = Path(folder)
    arguments = [sys.executable, str(MODEL), "bandwidth", "--fitted", "--out", str(folder), "--build", str(build)]
    arguments += [f"--param={k}={v}" for k, v in loop_fit.model_parameters(fit).items()]
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_bandwidth.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise JitterError(f"model bandwidth failed: {result.stderr.strip()[-400:]}")
    return spice.parse_figures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fit-n8", help="JSON fit at N = 8, as scripts/loop_fit.py writes it")
    parser.add_argument("--fit-n16", help="JSON fit at N = 16")
    parser.add_argument("--pcode-n8", type=int, help="trimmed code at N = 8 (default: the model's)")
    parser.add_argument("--pcode-n16", type=int, help="trimmed code at N = 16 (default: the model's)")
    parser.add_argument("--folder", help="work folder (default $SIGNOFF_DIR or /tmp/belq/jitter/CORNER)")
    parser.add_argument("--plot", metavar="PNG", help="write the phase noise by source to this file")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or f"/tmp/belq/jitter/{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    def bench():
        if args.fit_n8 and args.fit_n16:
            fits = {8: json.loads(Path(args.fit_n8).read_text()), 16: json.loads(Path(args.fit_n16).read_text())}
        else:
            fits = default_fits(folder, corner)
        figures = {}
        pcodes = {8: args.pcode_n8, 16: args.pcode_n16}
        for n in (8, 16):
            model = model_bandwidth(fits[n], folder / f"model_n{n}", folder / "model_build")
            figures[f"model_bw_n{n}_mhz"] = model[f"bw_n{n}_mhz"]
            if pcodes[n] is None:
                pcodes[n] = int(model[f"trim_m{n // 2}_p1_i1_pcode"])
        figures.update(estimate(fits[8], fits[16], corner, folder, pcodes[8], pcodes[16], args.plot))
        return figures

    return bench_common.report(bench, (KeyError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
