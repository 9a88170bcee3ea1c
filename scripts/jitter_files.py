# ============================================================================
# jitter_files.py             ngspice files of the jitter estimate
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402


class JitterError(spice.SimulationError):
    pass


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
