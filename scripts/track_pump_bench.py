#!/usr/bin/env python3
# ============================================================================
# track_pump_bench.py         Tracking pump step, leakage and power
# ============================================================================
"""Step, leakage and power of track_pump at the corner in SIGNOFF_CORNER.

The step is taken from bursts of pulses at five vt positions across the
pump's range, and the leakage from operating points at 105 C with every input
low. Both are converted to ring frequency with the ring's largest relative vt
gain, measured in the same run.
"""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_common  # noqa: E402
import spice  # noqa: E402
import vco_sweep  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
DECK  = ROOT / "bench" / "tb_track_pump.spice"

VMID_RATIO  = 0.4722
VT_LOW      = 0.35
VT_HEADROOM = 0.45
POSITIONS   = 5
PULSES      = 8

# quiet windows of the bench's schedule (ns), vt averaged over each
WINDOWS = {"before": (60, 95), "after_up": (440, 490), "after_dn": (840, 890), "after_both": (940, 990)}
# burst moves as the later window less the earlier one
BURST_MOVES = {"up": ("after_up", "before"), "dn": ("after_up", "after_dn"), "both": ("after_both", "after_dn")}
BURST_NS = (0, 1000)
PRESETS = {"a": (1000.1, 2000), "b": (2000.1, 3000)}
STOP_NS = 3100
SETTLE_BAND_V = 1e-3
# A pulse carries about 4 fC, below the default charge tolerance of 10 fC,
# which left the down step 4% off at one position.
STEP_OPTIONS = ".options abstol=1e-15 chgtol=1e-18"

LEAK_TEMP_C = 105
# The default gmin of 1e-12 S across each junction adds about 1 pA a volt,
# which is as large as the leakage measured here.
LEAK_GMIN = 1e-15
HOLD_OHM = 100
CAP_HZ = 1e6
HELD_NODES = [f"vt{k}" for k in range(POSITIONS)] + ["vta", "vtb"]
RING_NODES = [f"vq{k}" for k in range(POSITIONS)]
RING_LINE = re.compile(r"(?m)^x\w+\s.*\sring_load\s*$")
RING_CAPACITOR_LINE = re.compile(r"(?m)^cr\w+\s.*\{cring\d\}\s*$")


# The ring's relative vt gain peaks about 0.05 V below vmid at tt, ss and ff,
# and is largest with vi at the window's low edge, where the vi device
# carries least (schematic ring, bands 0 and 8: 3.1, 3.0 and 3.3 per volt).
GAIN_BANDS = (15, 8, 0)
GAIN_VT_OFFSETS = (-0.075, -0.025)
GAIN_VI_OFFSET = -0.18


class PumpError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# preset
# ----------------------------------------------------------------------------
def vt_positions(vdd):
    """The pump's range ends, vmid, and the points halfway between."""
    low, high, middle = VT_LOW, vdd - VT_HEADROOM, VMID_RATIO * vdd
    return [low, (low + middle) / 2, middle, (middle + high) / 2, high]


def preset_params(vdd):
    """Start of each pump's vt in the bench."""
    positions = vt_positions(vdd)
    params = {f"vt{k}": f"{v:.6f}" for k, v in enumerate(positions)}
    params.update(vt_low=f"{positions[0]:.6f}", vt_high=f"{positions[-1]:.6f}")
    return params


def held_positions(vdd):
    positions = vt_positions(vdd)
    return dict(zip(HELD_NODES, positions + [positions[-1], positions[0]]))


# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------
def circuit(run):
    """The bench's circuit for the "step" run, with the rings replaced by
    their capacitance, or for the "operating" run, with the rings."""
    text = DECK.read_text()
    end = re.search(r"(?m)^\.end\s*$", text)
    if end is None or text.count(".control") or len(re.findall(r"(?m)^\.ic ", text)) != 1:
        raise PumpError(f"{DECK}: expected one .ic line, no control block and an .end line")
    rings, capacitors = RING_LINE.findall(text), RING_CAPACITOR_LINE.findall(text)
    if len(rings) != len(HELD_NODES) + len(RING_NODES) or len(capacitors) != len(HELD_NODES):
        raise PumpError(f"{DECK}: {len(rings)} ring loads and {len(capacitors)} ring capacitors")
    drop = {"step": RING_LINE, "operating": RING_CAPACITOR_LINE}[run]
    return drop.sub("", text[:end.start()])


def step_control():
    lines = [STEP_OPTIONS, ".control", "set num_threads=1", f"tran 0.1n {STOP_NS}n 0 1n"]
    # echo prints six digits, so the moves are taken in mV before they are printed
    for k in range(POSITIONS):
        for name, (start, stop) in WINDOWS.items():
            lines.append(f"meas tran p{k}_{name} avg v(vt{k}) from={start}n to={stop}n")
        for name, (late, early) in BURST_MOVES.items():
            lines += [f"let p{k}_{name} = (p{k}_{late} - p{k}_{early})*1e3",
                      f'echo "p{k}_{name}_mv = $&p{k}_{name}"']
    lines += [f"meas tran vmid_ref avg v(vmid) from={WINDOWS['before'][0]}n to={WINDOWS['before'][1]}n",
              'echo "vmid_v = $&vmid_ref"',
              f"let upper = vmid_ref + {SETTLE_BAND_V}",
              f"let lower = vmid_ref - {SETTLE_BAND_V}"]
    # A preset that ends outside the band has no last crossing, and a failed
    # measure would void the run for the model bench, which takes only the
    # steps. Its settling is then printed as the whole window, and its end
    # figure fails the pump bench in preset_figures.
    for name, (start, stop) in PRESETS.items():
        node, level, edge = (f"vt{name}", "upper", "fall") if name == "a" else (f"vt{name}", "lower", "rise")
        lines += [f"meas tran end_{name} find v({node}) at={stop - 1}n",
                  f"let end_{name}_mv = (end_{name} - vmid_ref)*1e3",
                  f'echo "preset_{name}_end_mv = $&end_{name}_mv"',
                  f"let settle_{name} = {stop - start:.1f}",
                  f"if abs(end_{name}_mv) < {SETTLE_BAND_V * 1e3:g}",
                  f"  meas tran t_{name} when v({node})=$&{level} {edge}=last",
                  f"  let settle_{name} = (t_{name} - {start}e-9)*1e9",
                  "end",
                  f'echo "preset_{name}_settle_ns = $&settle_{name}"']
    lines += [f"meas tran vmid_low min v(vmid) from={PRESETS['a'][0]}n to={STOP_NS}n",
              f"meas tran vmid_high max v(vmid) from={PRESETS['a'][0]}n to={STOP_NS}n",
              'echo "vmid_low_v = $&vmid_low"', 'echo "vmid_high_v = $&vmid_high"',
              f"meas tran supply avg i(vsup2) from={BURST_NS[0]}n to={BURST_NS[1]}n",
              'echo "supply_a = $&supply"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def leak_body():
    """The bench with every vt held through HOLD_OHM, inputs at their t = 0
    levels (all low), an operating point at LEAK_TEMP_C and one AC point."""
    text = re.sub(r"(?m)^\.ic .*$", "", circuit("operating"))
    holds = [f"vh_{node} vh_{node} 0 {{{node}_hold}} ac 1\nrh_{node} vh_{node} {node} {HOLD_OHM}"
             for node in HELD_NODES + RING_NODES]
    lines = [".control", "set num_threads=1", f"option gmin={LEAK_GMIN}", f"option temp={LEAK_TEMP_C}", "op"]
    lines += [f'echo "{node}_leak_a = $&i(vh_{node})"' for node in HELD_NODES]
    lines += [f"ac lin 1 {CAP_HZ} {CAP_HZ}"]
    for node in HELD_NODES + RING_NODES:
        lines += [f"let cap_{node} = imag(i(vh_{node}))/(-2*pi*{CAP_HZ})",
                  f'echo "{node}_cap_f = $&cap_{node}"']
    lines += [".endc", ".end", ""]
    return text + "\n".join(holds) + "\n" + "\n".join(lines)


def run_steps(folder, corner, ring_caps):
    """The step run, with each ring replaced by its vt capacitance (F) at
    each position."""
    vdd = spice.corner_vdd(corner)
    body = Path(folder) / "track_steps_body.spice"
    body.write_text(circuit("step") + step_control())
    params = preset_params(vdd)
    params.update({f"cring{k}": f"{c:.6e}" for k, c in enumerate(ring_caps)})
    require = [f"p{k}_{name}_mv" for k in range(POSITIONS) for name in BURST_MOVES]
    require += ["vmid_v", "vmid_low_v", "vmid_high_v", "supply_a"]
    require += [f"preset_{name}_{kind}" for name in PRESETS for kind in ("settle_ns", "end_mv")]
    return spice.run(body, folder, corner, params, name="track_steps", require=require)


def gain_points(corner):
    """Ring points (band, vi, vp) of the gain runs, and the two vt values."""
    vmid = spice.corner_vmid(corner)
    vi = round(vmid + GAIN_VI_OFFSET, 4)
    return [(band, vi, round(vmid, 4)) for band in GAIN_BANDS], [round(vmid + o, 4) for o in GAIN_VT_OFFSETS]


def run_gain(folder, corner):
    """{vt: {band: MHz}} of the ring on the cell netlist, through the vco
    bench's deck, at the two vt values."""
    points, vts = gain_points(corner)
    runs = {}
    for index, vt in enumerate(vts):
        try:
            records = vco_sweep.run_points(points, Path(folder) / "ring", corner, f"ring_vt{index}", vt=vt)
        except vco_sweep.SweepError as error:
            raise PumpError(f"ring run at vt {vt} V: {error}") from None
        runs[vt] = {point[0]: mhz for point, mhz, _, _ in records}
    return runs


def analysis_temperatures(log_text):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log_text)]


def run_leak(folder, corner):
    vdd = spice.corner_vdd(corner)
    body = Path(folder) / "track_leak_body.spice"
    body.write_text(leak_body())
    params = preset_params(vdd)
    params.update({f"{node}_hold": f"{v:.6f}" for node, v in held_positions(vdd).items()})
    params.update({f"{node}_hold": f"{v:.6f}" for node, v in zip(RING_NODES, vt_positions(vdd))})
    require = [f"{node}_{kind}" for node in HELD_NODES for kind in ("leak_a", "cap_f")]
    require += [f"{node}_cap_f" for node in RING_NODES]
    figures = spice.run(body, folder, corner, params, name="track_leak", require=require)
    temperatures = analysis_temperatures((Path(folder) / "track_leak.log").read_text())
    if not temperatures or any(abs(t - LEAK_TEMP_C) > 1e-6 for t in temperatures):
        raise PumpError(f"leakage run analysed at {temperatures} C, not {LEAK_TEMP_C} C")
    return figures


# ----------------------------------------------------------------------------
# measure
# ----------------------------------------------------------------------------
def finite(figures, name):
    if name not in figures:
        raise PumpError(f"no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise PumpError(f"{name} is {value}")
    return value


def burst_steps(figures, positions=POSITIONS, pulses=PULSES):
    """Step a pulse (mV) of the up and the down burst at each position, each
    positive in its own direction, and the net move (mV) of the cycle with
    both asserted. An up burst that lowers vt or a down burst that raises it
    fails."""
    up, down, both = [], [], []
    for k in range(positions):
        rise, fall, net = (finite(figures, f"p{k}_{name}_mv") for name in BURST_MOVES)
        if rise <= 0:
            raise PumpError(f"up pulses moved vt{k} by {rise / pulses:.4f} mV a pulse")
        if fall <= 0:
            raise PumpError(f"down pulses moved vt{k} by {-fall / pulses:.4f} mV a pulse")
        up.append(rise / pulses)
        down.append(fall / pulses)
        both.append(net)
    return up, down, both


def step_figures(up, down, both):
    steps = up + down
    mismatch = max(abs(u - d) / ((u + d) / 2) for u, d in zip(up, down)) * 100
    return {"step_up_min_mv": min(up), "step_up_max_mv": max(up),
            "step_dn_min_mv": min(down), "step_dn_max_mv": max(down),
            "step_up_mv": sum(up) / len(up), "step_dn_mv": sum(down) / len(down),
            "step_max_mv": max(steps), "step_spread_pct": (max(steps) / min(steps) - 1) * 100,
            "step_mismatch_pct": mismatch, "both_step_mv": max(both, key=abs)}


def preset_figures(figures, vdd):
    """Settling of both preset pumps to within SETTLE_BAND_V of vmid and the
    excursion of vmid while they are preset."""
    settle = []
    for name in PRESETS:
        end = finite(figures, f"preset_{name}_end_mv")
        if abs(end) > SETTLE_BAND_V * 1e3:
            raise PumpError(f"preset pump {name} ends {end:.3f} mV from vmid")
        settle.append(finite(figures, f"preset_{name}_settle_ns"))
    vmid = finite(figures, "vmid_v")
    excursion = max(vmid - finite(figures, "vmid_low_v"), finite(figures, "vmid_high_v") - vmid)
    return {"preset_settle_ns": max(settle), "vmid_excursion_mv": excursion * 1e3, "vmid_v": vmid}


def power_mw(figures, vdd):
    current = finite(figures, "supply_a")
    if current >= 0:
        raise PumpError(f"the pump's supply delivers {-current:.3e} A")
    return -current * vdd * 1e3


def leak_drifts(figures, nodes=HELD_NODES):
    """vt drift (V/s) at each held position: the current into vt over the
    capacitance on vt."""
    drifts = {}
    for node in nodes:
        current, capacitance = finite(figures, f"{node}_leak_a"), finite(figures, f"{node}_cap_f")
        if capacitance <= 0:
            raise PumpError(f"capacitance on {node} is {capacitance:.3e} F")
        drifts[node] = current / capacitance
    return drifts


def ring_capacitances(figures, nodes=RING_NODES):
    """The ring core's vt capacitance (F) at each position."""
    caps = [finite(figures, f"{node}_cap_f") for node in nodes]
    for node, cap in zip(nodes, caps):
        if not 0 < cap < 10e-12:
            raise PumpError(f"ring vt capacitance at {node} is {cap:.3e} F")
    return caps


def relative_gains(runs, bands=GAIN_BANDS):
    """Relative vt gain (1/f) df/dvt of each band (per volt) between the two
    vt values of runs, about their mean frequency. A band that does not
    speed up with vt fails."""
    if len(runs) != 2:
        raise PumpError(f"gain needs two vt values, not {len(runs)}")
    low, high = sorted(runs)
    gains = {}
    for band in bands:
        if band not in runs[low] or band not in runs[high]:
            raise PumpError(f"no frequency for band {band} at both vt values")
        f_low, f_high = runs[low][band], runs[high][band]
        if not (math.isfinite(f_low) and math.isfinite(f_high) and f_low > 0):
            raise PumpError(f"band {band}: frequencies {f_low} and {f_high} MHz")
        gain = (f_high - f_low) / ((high - low) * (f_low + f_high) / 2)
        if gain <= 0:
            raise PumpError(f"band {band} does not speed up from vt {low} to {high} V")
        gains[band] = gain
    return gains


def step_pct(step_mv, gain_per_v):
    """Largest ring frequency move a pulse (%)."""
    return step_mv * 1e-3 * gain_per_v * 100


def leak_pct_ms(drifts, gain_per_v):
    """Largest ring frequency drift by leakage (% a millisecond)."""
    return max(abs(d) for d in drifts.values()) * 1e-3 * gain_per_v * 100


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def bench():
    corner = bench_common.corner()
    folder = bench_common.workdir("track_pump")
    vdd = spice.corner_vdd(corner)

    operating = run_leak(folder, corner)
    drifts = leak_drifts(operating)
    ring_caps = ring_capacitances(operating)

    steps = run_steps(folder, corner, ring_caps)
    figures = step_figures(*burst_steps(steps))
    figures.update(preset_figures(steps, vdd))
    figures.update(power_mw=power_mw(steps, vdd), leak_mv_ms=max(abs(d) for d in drifts.values()),
                   ring_vt_cap_pf=max(ring_caps) * 1e12)

    gains = relative_gains(run_gain(folder, corner))
    gain = max(gains.values())
    figures.update({f"gain_band{band}_per_v": g for band, g in gains.items()})
    figures.update(gain_per_v=gain, step_pct=step_pct(figures["step_max_mv"], gain),
                   leak_pct_ms=leak_pct_ms(drifts, gain), cpu_minutes=bench_common.cpu_minutes())
    return figures


def main():
    return bench_common.report(bench, errors=(PumpError,))


if __name__ == "__main__":
    sys.exit(main())
