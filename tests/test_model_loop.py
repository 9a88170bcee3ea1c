# ============================================================================
# test_model_loop.py          Loop model around the logic, short runs
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_measure as measure  # noqa: E402
import run_model  # noqa: E402

KVP = 200e6
KVI = 300e6
II  = 5e-6
CI  = 8e-12
IP  = 2.2e-6 * 16
RP  = 20e3
TAU = 20e3 * 1e-12
F   = 800e6


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return run_model.build(tmp_path_factory.mktemp("model"))


def simulate(binary, folder, *plusargs):
    path = folder / "run.csv"
    result = subprocess.run([str(binary), f"+csv={path}", *plusargs], capture_output=True, text=True)
    return result, path


def test_first_edge_moves_by_the_proportional_kick(binary, tmp_path):
    result, path = simulate(binary, tmp_path, "+t_bias=0", "+cycles=400")
    assert result.returncode == 0, result.stdout + result.stderr
    record = measure.read_cycles(path)

    # The up pulse runs the ring fast on vp = I R (1 - exp(-t / tau)) and on
    # the vi ramp until fb arrives, which ends the pulse itself.
    early = 0.0
    for _ in range(20):
        t = 1e-9 - early
        cycles = KVP * IP * RP * (t - TAU * (1 - np.exp(-t / TAU))) + KVI * II / CI * t * t / 2
        early = cycles / F
    assert early == pytest.approx(4.4e-12, abs=0.1e-12)
    assert record["offset_ps"][0] == pytest.approx(1000.0 - early * 1e12, abs=0.002)
    assert abs(record["offset_ps"][-1]) < 0.1


def test_window_sums_match_record(binary, tmp_path):
    sums = {}
    for code in (12, 20):
        result, path = simulate(binary, tmp_path, "+t_bias=0", "+cycles=416", f"+pcode={code}",
                                "+dither=1", "+phase_step_ps=0")
        assert result.returncode == 0, result.stdout + result.stderr
        record = measure.read_cycles(path)
        rtl = measure.completed_windows(record, skip=3)
        weight = run_model.default_weight() / 32
        derived = measure.pair_correlation(record, 8, {3: 1.0, 0: -weight})[-rtl.size:]
        assert np.allclose(rtl, derived)
        sums[code] = rtl.mean()

    # a slow loop gives a positive sum, which raises the code
    assert sums[12] > 0 > sums[20]


def test_weak_loop_fails_calibration(binary, tmp_path):
    result, path = simulate(binary, tmp_path, "+t_bias=0", "+cycles=900", "+dither=1", "+lms=1",
                            "+phase_step_ps=0", f"+kvp={0.25 * KVP!r}")
    assert result.returncode == 0, result.stdout + result.stderr
    record = measure.read_cycles(path)
    assert record["pcode"].max() == 31
    assert record["cal_failed"][-1] == 1
    assert record["pcode"][-1] == 16


def test_modulus_outside_plan_stops_the_model(binary, tmp_path):
    result, _ = simulate(binary, tmp_path, "+m=9")
    assert result.returncode != 0


def test_driver_scales_gains_with_frequency(tmp_path):
    model = run_model.Model("unused", tmp_path, {"kvp": "250e6"}, 1)
    args = dict(arg[1:].split("=") for arg in model.plusargs({"m": 4, "kvp_scale": 0.6}))
    assert float(args["fvco"]) == pytest.approx(400e6)
    assert float(args["kvi"]) == pytest.approx(150e6)
    assert float(args["kvp"]) == pytest.approx(250e6 * 0.5 * 0.6)


@pytest.mark.parametrize("param", ["m=9", "kvp=fast", "pcode"])
def test_driver_fails_plainly(binary, tmp_path, param):
    build = Path(binary).parent
    code = run_model.main(["step", "--build", str(build), "--out", str(tmp_path), "--param", param])
    assert code == 1
