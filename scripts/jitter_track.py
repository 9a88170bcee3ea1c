# ============================================================================
# jitter_track.py             Tracking pump noise on vt
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_common import BENCH  # noqa: E402
from jitter_files import (JitterError, interpolate_log, log_temperature, noise_sources, read_raw,  # noqa: E402
                          run_bench, vector)
from jitter_pump import BOLTZMANN, SILENT_BODY  # noqa: E402

TRACK_GROUPS     = ("xbias.", "xtp.")
SILENT_RESISTORS = ("xbias.xr_top", "xbias.xr_bot")


def held_voltage(current, admittance):
    """Noise voltage (V^2/Hz) of a node from the noise current into it while
    held (A^2/Hz) and its admittance (S) at the same frequencies."""
    current = np.asarray(current, dtype=float)
    magnitude = np.abs(np.asarray(admittance))
    if current.shape != magnitude.shape or np.any(current < 0) or np.any(magnitude <= 0):
        raise JitterError("held node noise needs a non-negative current and a non-zero admittance on one grid")
    return current / magnitude ** 2


def vt_spectrum(voltage, kvt_hz_per_v, grid):
    """Free-running phase noise (rad^2/Hz) of a noise voltage on vt through
    the ring's vt gain (Hz/V)."""
    if not kvt_hz_per_v > 0:
        raise JitterError(f"vt gain of {kvt_hz_per_v} Hz/V")
    return (kvt_hz_per_v / np.asarray(grid, dtype=float)) ** 2 * np.asarray(voltage, dtype=float)


def track_noise(folder, corner, vt_hold, grid):
    """Noise voltage on vt (V^2/Hz on grid) from the tracking pump and the
    bias with every input low and vt held at vt_hold."""
    run_bench(BENCH / "tb_noise_track.spice", folder, corner, {"vt_hold": f"{vt_hold:.5f}"}, "track_noise")
    return read_track_noise(folder, grid)


def read_track_noise(folder, grid):
    """The noise voltage on vt and the capacitance on vt from the files of
    the noise bench's run in folder."""
    folder = Path(folder)
    kelvin = log_temperature(folder / "track_noise.log")

    path = folder / "track_ac_vt.raw"
    data = read_raw(path)
    frequency_ac, admittance = np.real(data["frequency"]), vector(data, "y_vt", path)
    path = folder / "track_ac_vref.raw"
    data = read_raw(path)
    transfer, divider = vector(data, "t_vt", path), float(np.real(vector(data, "t_vref", path)[0]))
    if not divider > 0:
        raise JitterError(f"{folder}: vmid divider source resistance {divider:.3e} Ohm")

    frequency, sources = noise_sources(folder / "track_noise_vt.raw")
    silent = {SILENT_BODY.match(device).group(1) for device, _ in sources if SILENT_BODY.match(device)}
    unknown = silent - set(SILENT_RESISTORS)
    if unknown:
        raise JitterError(f"{folder}: resistors with a noiseless body not accounted for: {sorted(unknown)}")
    current = np.zeros_like(grid, dtype=float)
    for (device, _), psd in sources.items():
        if any(device.startswith(name + ".") for name in silent):
            continue
        if not device.startswith(TRACK_GROUPS):
            raise JitterError(f"{folder}: noise generator of unexpected device {device}")
        current += interpolate_log(frequency, grid, psd)

    # the divider's thermal noise, which .noise leaves out
    current += np.interp(grid, frequency_ac, np.abs(transfer)) ** 2 * 4.0 * BOLTZMANN * kelvin / divider
    magnitude = np.interp(grid, frequency_ac, np.abs(admittance))
    capacitance = abs(np.imag(admittance[0])) / (2.0 * math.pi * frequency_ac[0])
    return held_voltage(current, magnitude), {"vt_cap": capacitance, "kelvin": kelvin}
