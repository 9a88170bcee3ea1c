# ============================================================================
# bench_common.py             Shared settings and helpers of the BELQ benches
# ============================================================================
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
import vco_sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
MODEL = ROOT / "model" / "run_model.py"
REFERENCE_HZ = 50e6
VI_PRESET = 0.85
VP_REST = 0.85
LOOP_M = 8
LOOP_PCODE = 16


class BenchError(RuntimeError):
    pass


def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def workdir(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / f"{name}_{corner()}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60.0


def run_model(command, folder, params, extra=(), build=None):
    """One study of model/run_model.py in folder, its model built in build
    (else in folder), and its figures."""
    build = build or folder / "model_build"
    arguments = [sys.executable, str(MODEL), command, "--out", str(folder), "--build", str(build)]
    arguments += [f"--param={k}={v}" for k, v in params.items()]
    arguments += list(extra)
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT)
    (folder / f"model_{command}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model {command} failed: {result.stderr.strip()[-400:]}")
    return spice.parse_figures(result.stdout)


def pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise BenchError(f"plot needs matplotlib: {error}") from None
    return plt


# What a bench's run can raise, which it reports as its error.
BENCH_ERRORS = (BenchError, spice.SimulationError, measure.MeasureError, vco_sweep.SweepError,
                subprocess.TimeoutExpired, OSError)


def report(bench, errors=()):
    """Runs bench and prints its figures as 'name = number' lines, or its
    error; returns the exit code."""
    try:
        figures = bench()
    except BENCH_ERRORS + tuple(errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
