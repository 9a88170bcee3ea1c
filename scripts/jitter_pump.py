# ============================================================================
# jitter_pump.py              Pump, bias and R_p noise into vi and vp
# ============================================================================
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench_common import BENCH, REFERENCE_HZ  # noqa: E402
from jitter_files import (JitterError, interpolate_log, log_temperature, noise_sources, read_raw,  # noqa: E402
                          run_bench, vector)

BOLTZMANN        = 1.380649e-23
SILENT_BODY      = re.compile(r"^(x\w+(?:\.x\w+)*)\.rend[12]$")
PUMP_GROUPS      = (("xbias.", "bias"), ("xcpi.", "pump"), ("xcpp.", "pump"))
SILENT_RESISTORS = ("xcpp.xr_p", "xbias.xr_top", "xbias.xr_bot")
RP_TOLERANCE     = 0.2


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


def check_rp(r_p, fit, tolerance=RP_TOLERANCE):
    """R_p read from the noise deck's admittance (Ohm) against the pump
    fit's. A false operating point shows here first, as a filter resistor
    that the pump bench never measured."""
    expected = fit["rp_kohm"] * 1e3
    if not (expected > 0 and abs(r_p / expected - 1.0) <= tolerance):
        raise JitterError(f"R_p of the noise deck is {r_p:.4g} Ohm against {expected:.4g} Ohm in the pump fit")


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
    check_rp(r_p, fit)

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
