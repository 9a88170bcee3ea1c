# ============================================================================
# loop_run.py                 Settling, whole transistor and model runs of the loop
# ============================================================================
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from bench_common import (BENCH, BenchError, LOOP_M, LOOP_PCODE, REFERENCE_HZ, ROOT, corner,
                          run_model)  # noqa: E402
from loop_fit import model_parameters  # noqa: E402
from loop_preset import (CONTROL_LOOP, PRESET_MODEL_NS, build_logic, logic_include, modulus_latch,
                         preset_bits, preset_state, probe_vi)  # noqa: E402

STEP_PS = 1000.0
SETTLE_MAXSTEP = "1n"


def transistor_run(folder, fit, vdd, cycles, step_ps=STEP_PS, maxstep="25p", deck="tb_loop.spice", library=None):
    """The whole transistor loop from its preset, feedback step_ps late, with
    the logic built into folder unless library is given. Returns the run's
    columns, its CPU minutes, its end, the preset, the vi it starts from, and
    the probe's frequency error and CPU minutes."""
    folder.mkdir(parents=True, exist_ok=True)
    library = library or build_logic(folder, fit["band"])
    circuit = [BENCH / "loop_circuit.spice", ROOT / "analog" / "belq_top.spice"]
    preset = preset_state(folder / "preset", circuit, fit["band"], "xtop.", fit, vdd)
    logic = logic_include(folder, library, vdd, start=preset_bits(fit["band"]))
    vi, probe_ppm, probe_minutes = probe_vi(folder / "probe", circuit, logic, preset, fit, vdd)

    # the preset's state with vi moved by the probe's error
    initial = folder / "loop_ic.spice"
    lines = preset.initial.read_text().splitlines()
    lines = [f".ic v(xtop.vi)={vi:.6g}" if line.startswith(".ic v(xtop.vi)=") else line for line in lines]
    initial.write_text("\n".join(lines) + "\n")

    includes = circuit + [logic, initial]
    tref = preset.t_feedback - step_ps * 1e-12 - fit["ref_delay_ps"] * 1e-12 - 150e-12
    tstop = tref + cycles / REFERENCE_HZ
    params = {"maxstep": maxstep, "tref": f"{tref:.6e}", "tstop": f"{tstop:.6e}"}
    run = spice.run(BENCH / deck, folder, corner(), params, includes, name="loop", timeout=6 * 3600)
    return measure.read_wrdata(folder / "loop.txt"), run.cpu_minutes, tstop, preset, vi, probe_ppm, probe_minutes


def settle_params(fit):
    f_lock = 2 * LOOP_M * REFERENCE_HZ
    return {"f_lock": f"{f_lock:.6e}",
            "kvi": f"{fit['kvi_mhz_per_v'] * 1e6:.6e}", "kvp": f"{fit['kvp_mhz_per_v'] * 1e6:.6e}",
            "vi_lock": f"{fit['vi_lock']:.5f}", "vp_rest": f"{fit['vp_rest']:.5f}", "n": 2 * LOOP_M,
            "phase0": 0}


def settling_run(folder, fit, vdd, tstop=None, cycles=None, step_ps=STEP_PS, pcode=LOOP_PCODE,
                 control=CONTROL_LOOP, write=None, library=None):
    """Detector, pumps and bias on transistors around the fitted oscillator
    model, feedback step_ps late. The run ends at tstop (s) or after cycles
    reference cycles. write (address, data, edge) is a register write taken
    at reference edge edge of the run, the first being 0. library is the
    logic built with control, else it is built into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    library = library or build_logic(folder, fit["band"], control)
    params = settle_params(fit)
    circuit = [BENCH / "settle_circuit.spice", modulus_latch(folder)]
    preset = preset_state(folder / "preset", circuit, fit["band"], "", fit, vdd, params,
                          deck="tb_settle_preset.spice", ring=("v(fb)", 2 * LOOP_M), pcode=pcode,
                          first=PRESET_MODEL_NS, transistor_ring=False)
    tref = preset.t_feedback - step_ps * 1e-12 - fit["ref_delay_ps"] * 1e-12 - 150e-12
    if write is not None:
        write = (write[0], write[1], tref + (write[2] + 0.5) / REFERENCE_HZ)
    includes = circuit + [logic_include(folder, library, vdd, write, preset_bits(fit["band"], pcode)), preset.initial]
    if tstop is None:
        tstop = tref + cycles / REFERENCE_HZ
    params.update(tref=f"{tref:.6e}", tstop=f"{tstop:.6e}", maxstep=SETTLE_MAXSTEP, phase0=f"{-preset.phase:.6f}")
    run = spice.run(BENCH / "tb_settle.spice", folder, corner(), params, includes, name="settle", timeout=6 * 3600)
    return measure.read_wrdata(folder / "settle.txt"), run.cpu_minutes, preset


def model_step(folder, fit, vi, first_offset_ps, cycles, error_ppm=0.0):
    """Model offsets (ps) from the same first offset, with the ring's
    frequency at vi off N f_ref by error_ppm, as on transistors."""
    fvco = 2 * LOOP_M * REFERENCE_HZ * (1 + error_ppm * 1e-6)
    params = dict(model_parameters(fit), vi0=f"{vi:.5f}", phase_step_ps=f"{first_offset_ps:.3f}",
                  cycles=cycles, fvco=f"{fvco:.9e}")
    run_model("step", folder, params)
    return read_model_offsets(folder / "step.csv")


def read_model_offsets(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "offset_ps" not in rows[0]:
        raise BenchError(f"{path}: no offset_ps column")
    return [float(row["offset_ps"]) for row in rows]
