# ============================================================================
# test_model_cosim.py         Register port of the logic through d_cosim
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
MAKEFILE = ROOT / "model" / "belq_model.mk"
FIGURE   = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)", re.MULTILINE)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    build = tmp_path_factory.mktemp("cosim")
    result = subprocess.run(["make", "-f", str(MAKEFILE), f"MODEL_BUILD={build}", "COSIM_FLAGS=-GCONTROL_RESET=0", "cosim"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = build / "cosim"
    shutil.copy(ROOT / "tests" / "cases" / "model_cosim_plumbing.spice", folder)
    result = subprocess.run(["ngspice", "-b", "model_cosim_plumbing.spice"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# The proportional code reads 0 while preset holds both pumps off.
@pytest.mark.parametrize("time, modulus, band, pcode, preset, bias", [
    ("30n",  8, 8,  0,  1.8, 0.0),
    ("95n",  8, 8,  0,  1.8, 0.0),
    ("110n", 6, 8,  0,  1.8, 0.0),
    ("130n", 6, 11, 0,  1.8, 0.0),
    ("150n", 6, 11, 0,  1.8, 0.0),
    ("230n", 6, 11, 21, 0.0, 1.8),
])
def test_outputs_follow_writes(figures, time, modulus, band, pcode, preset, bias):
    assert figures[f"mod_{time}"] == pytest.approx(modulus)
    assert figures[f"band_{time}"] == pytest.approx(band)
    assert figures[f"pcode_{time}"] == pytest.approx(pcode)
    assert figures[f"preset_{time}"] == pytest.approx(preset)
    assert figures[f"bias_{time}"] == pytest.approx(bias)
    assert figures[f"failed_{time}"] == pytest.approx(0.0)
    assert figures[f"lock_{time}"] == pytest.approx(0.0)
    assert figures[f"loss_{time}"] == pytest.approx(0.0)

    # the sequence is off throughout, so vt stays preset and never pulses
    assert figures[f"up_{time}"] == pytest.approx(0.0)
    assert figures[f"down_{time}"] == pytest.approx(0.0)
    assert figures[f"vtpre_{time}"] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["mod_delay", "band_delay", "preset_delay"])
def test_bridge_delay(figures, name):
    assert 15e-12 <= figures[name] <= 40e-12
