# ============================================================================
# jitter_loop.py              Sampled closed loop and integrated jitter
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_common import REFERENCE_HZ  # noqa: E402
from jitter_files import JitterError  # noqa: E402

BAND_LOW_HZ  = 100e3
BAND_HIGH_HZ = 25e6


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


def output_spectra(grid, n, gains, ring, pump, reference, fit, track):
    """Output phase noise (rad^2/Hz) of each source with the loop closed;
    track is the free-running phase noise of the noise on vt."""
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
    spectra["track"] = np.asarray(track, dtype=float) * high_pass
    return spectra
