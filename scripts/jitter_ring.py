# ============================================================================
# jitter_ring.py              Ring device noise and free-running phase noise
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_common import BENCH  # noqa: E402
from jitter_files import JitterError, generated_body, interpolate_log, noise_sources, run_bench  # noqa: E402
from jitter_isf import BIAS_POINTS, periodic  # noqa: E402
import spice  # noqa: E402

NOISE_SWEEP  = "dec 6 1e3 3e9"
PRESENT      = 0.5
RING_HOLDS   = ["vh0", "vh1", "vh2", "vh3", "vh4", "vh5", "vh6", "vh7", "vhr"]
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
    params = {"band": fit["band"], "vi": f"{fit['vi_lock']:.5f}", "vp": f"{fit['vp_rest']:.5f}",
              "vt": f"{spice.corner_vmid(corner):.4f}"}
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
