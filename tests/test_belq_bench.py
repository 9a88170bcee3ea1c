# ============================================================================
# test_belq_bench.py          Lock voltage, rawfile state and presets
# ============================================================================
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import belq_bench
import bench_common
import loop_fit
import loop_measure
import loop_preset
import loop_run
import measure
from bench_common import BenchError

REST = bench_common.VP_REST
VDD  = 1.8

DECK = """divider and charged capacitor
v1   in   0    dc 1.8
r1   in   mid  1k
r2   mid  0    2k
v2   src  0    pwl(0 0 1u 1)
r3   src  cap  1k
c1   cap  0    1n
.tran 1n 1u 0 1n
.control
set filetype={filetype}
run
write out.raw
.endc
.end
"""


# ----------------------------------------------------------------------------
# Lock voltage
# ----------------------------------------------------------------------------
CURVE = {
    (3, 0.5,  REST): 600.0,
    (3, 1.2,  REST): 900.0,
    (3, 0.85, REST): 800.0,
    (3, 0.85, 0.95): 850.0,
    (4, 0.5,  REST): 840.0,
    (4, 1.2,  REST): 860.0,
}

GAIN_ONLY = {
    (3, 0.75, REST): 770.0,
    (3, 0.85, REST): 800.0,
    (3, 0.95, REST): 830.0,
}


@pytest.mark.parametrize("target, vi", [
    (700.0, 0.675),
    (850.0, 1.025),
    (800.0, 0.85),
    (600.0, 0.5),
    (900.0, 1.2),
])
def test_lock_voltage_on_measured_segment(target, vi):
    assert loop_fit.lock_voltage(CURVE, 3, target) == pytest.approx(vi)


@pytest.mark.parametrize("target, vi", [(845.0, 1.0), (740.0, 0.65)])
def test_lock_voltage_beyond_measured_points(target, vi):
    assert loop_fit.lock_voltage(GAIN_ONLY, 3, target) == pytest.approx(vi)


@pytest.mark.parametrize("target", [1100.0, 500.0], ids=["above", "below"])
def test_lock_voltage_out_of_range_fails(target):
    with pytest.raises(BenchError):
        loop_fit.lock_voltage(CURVE, 3, target)


@pytest.mark.parametrize("table, band", [
    ({(3, 0.5, REST): 800.0, (3, 1.2, REST): 800.0}, 3),
    ({(3, 0.85, REST): 800.0}, 3),
    (CURVE, 7),
], ids=["flat", "single", "missing"])
def test_lock_voltage_garbled_band_fails(table, band):
    with pytest.raises(BenchError):
        loop_fit.lock_voltage(table, band, 700.0)


# ----------------------------------------------------------------------------
# Rawfile state
# ----------------------------------------------------------------------------
def simulate(folder, filetype):
    folder.mkdir(exist_ok=True)
    (folder / "deck.cir").write_text(DECK.format(filetype=filetype))
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, check=True, timeout=30)
    return folder / "out.raw"


@pytest.fixture(scope="module")
def ascii_raw(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("ascii"), "ascii")


def test_raw_state_at_last_point(ascii_raw):
    state = loop_preset.read_raw_state(ascii_raw)
    assert set(state) == {"time", "v(in)", "v(mid)", "v(src)", "v(cap)", "i(v1)", "i(v2)"}
    assert state["time"]   == pytest.approx(1e-6, rel=1e-9)
    assert state["v(in)"]  == pytest.approx(1.8)
    assert state["v(mid)"] == pytest.approx(1.2)
    assert state["v(src)"] == pytest.approx(1.0)
    assert state["v(cap)"] == pytest.approx(math.exp(-1), abs=1e-3)
    assert state["i(v1)"]  == pytest.approx(-0.6e-3)
    assert state["i(v2)"]  == pytest.approx(-(1 - math.exp(-1)) * 1e-3, rel=1e-3)


def test_raw_state_hand_made(cases):
    state = loop_preset.read_raw_state(cases / "bench_raw_small.txt")
    assert state == {"time": 2e-9, "v(out)": 0.9, "i(vin)": -4.5e-4}


def test_raw_state_of_wrdata_file_fails(cases):
    with pytest.raises(BenchError):
        loop_preset.read_raw_state(cases / "bench_raw_wrdata.txt")


def test_raw_state_of_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("")
    with pytest.raises(BenchError):
        loop_preset.read_raw_state(path)


def test_raw_state_without_values_fails(ascii_raw, tmp_path):
    text = ascii_raw.read_text()
    path = tmp_path / "header.raw"
    path.write_text(text[:text.index("Values:")])
    with pytest.raises(BenchError):
        loop_preset.read_raw_state(path)
    path.write_text(text[:text.index("Values:") + len("Values:\n")])
    with pytest.raises(BenchError):
        loop_preset.read_raw_state(path)


def test_raw_state_cut_inside_point_fails(ascii_raw, tmp_path):
    text = ascii_raw.read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.index("\n 500\t")] + "\n 500\t4.9e-07\n\t0.1\n")
    with pytest.raises(BenchError):
        loop_preset.read_raw_state(path)


def test_raw_state_cut_between_points_fails(ascii_raw, tmp_path):
    text = ascii_raw.read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.index("\n 500\t") + 1])
    with pytest.raises(BenchError):
        loop_preset.read_raw_state(path)


def test_raw_state_cut_inside_number_fails(ascii_raw, tmp_path):
    text = ascii_raw.read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.rindex("e-04") + 2])
    with pytest.raises(BenchError):
        loop_preset.read_raw_state(path)


def test_raw_state_binary_rawfile_fails(tmp_path):
    path = simulate(tmp_path / "binary", "binary")
    with pytest.raises(BenchError):
        loop_preset.read_raw_state(path)


# ----------------------------------------------------------------------------
# Preset state
# ----------------------------------------------------------------------------
def state_raw(path, values):
    """An ASCII rawfile of one point with these node voltages."""
    names = ["time"] + [f"v({node})" for node in values]
    lines = ["Title: state", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines += ["Values:", " 0\t1.0e-09"] + [f"\t{value:.6e}" for value in values.values()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_state_written_as_initial_conditions(tmp_path):
    raw = state_raw(tmp_path / "s.raw", {"vi": 0.8, "xpfd.reset_slow": 1.8, "m.x#body": -0.8, "l_band0": 1.8})
    path, state = loop_preset.write_state(tmp_path, raw, "", 0.8, 1.8)
    lines = path.read_text().splitlines()
    assert ".ic v(vi)=0.8" in lines
    assert ".ic v(xpfd.reset_slow)=1.8" in lines
    assert not any("l_band0" in line or "#" in line for line in lines)
    assert state["v(vi)"] == pytest.approx(0.8)


@pytest.mark.parametrize("node, value", [("xpfd.reset_slow", 14.2), ("xpfd.reset_tail", -3.9),
                                         ("xpfd.reset_slow", 2.31)])
def test_state_outside_supply_fails(tmp_path, node, value):
    raw = state_raw(tmp_path / "s.raw", {"vi": 0.8, node: value})
    with pytest.raises(BenchError, match="outside the supply"):
        loop_preset.write_state(tmp_path, raw, "", 0.8, 1.8)


def test_state_at_supply_edges_kept(tmp_path):
    raw = state_raw(tmp_path / "s.raw", {"vi": 0.8, "a": 2.29, "b": -0.49})
    loop_preset.write_state(tmp_path, raw, "", 0.8, 1.8)


def test_state_internal_model_node_not_judged(tmp_path):
    raw = state_raw(tmp_path / "s.raw", {"vi": 0.8, "m.xpfd.xmp33.msky130_fd_pr__pfet_01v8#dbody": 2.4})
    loop_preset.write_state(tmp_path, raw, "", 0.8, 1.8)


def test_state_wrong_vi_fails(tmp_path):
    raw = state_raw(tmp_path / "s.raw", {"vi": 0.9})
    with pytest.raises(BenchError, match="no vi"):
        loop_preset.write_state(tmp_path, raw, "", 0.8, 1.8)


@pytest.mark.parametrize("prefix", ["", "xtop."])
def test_pfd_start_names_the_ramp_nodes(tmp_path, prefix):
    text = loop_preset.pfd_start(tmp_path, prefix).read_text()
    assert f".ic v({prefix}xpfd.reset_slow)={{vdd}} v({prefix}xpfd.reset_tail)={{vdd}}" in text
    assert "p0" not in text


def test_pfd_start_holds_every_ring_node(tmp_path):
    text = loop_preset.pfd_start(tmp_path, "xtop.", ring=True).read_text()
    ring = [line for line in text.splitlines() if "xtop.p" in line]
    assert len(ring) == 1
    for k in range(8):
        assert f"v(xtop.p{k})={{0.52*vdd}}" in ring[0]
    assert "xtop.p8" not in ring[0]


# ----------------------------------------------------------------------------
# Preset levels
# ----------------------------------------------------------------------------
def levels(path):
    sources = {}
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            continue
        name, positive, negative, value = line.split()
        assert (name, negative) == (f"v{positive}", "0")
        sources[positive] = float(value)
    return sources


@pytest.mark.parametrize("band, bits", [(12, (1, 1, 0, 0)), (3, (0, 0, 1, 1))])
def test_preset_levels_band_bits(tmp_path, band, bits):
    path = loop_preset.preset_levels(tmp_path, band, VDD)
    assert path == tmp_path / "preset_levels.spice"
    sources = levels(path)
    assert [sources[f"l_band{i}"] for i in (3, 2, 1, 0)] == [VDD * bit for bit in bits]


def test_preset_levels_codes(tmp_path):
    sources = levels(loop_preset.preset_levels(tmp_path, 0, 1.2))
    outputs = set(loop_preset.LOGIC_OUTPUTS.split()) - {"cal_failed", "l_lock", "l_loss"}
    assert set(sources) == outputs
    assert [sources[f"l_pcode{i}"] for i in (4, 3, 2, 1, 0)] == [1.2, 0, 0, 0, 0]
    assert [sources[f"l_mod{i}"] for i in (3, 2, 1, 0)] == [1.2, 0, 0, 0]
    assert sources["l_preset"] == 0
    assert [sources[name] for name in ("l_track_up", "l_track_dn", "l_track_preset")] == [0, 0, 1.2]
    assert sources["l_bias_en"] == 1.2


def test_preset_levels_load_in_ngspice(tmp_path):
    loop_preset.preset_levels(tmp_path, 12, VDD)
    deck = tmp_path / "deck.cir"
    deck.write_text("preset level check\n.include preset_levels.spice\n.op\n.control\nrun\n"
                    "echo \"band3 = $&v(l_band3)\"\necho \"band0 = $&v(l_band0)\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=30)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("band"))
    assert float(figures["band3"]) == pytest.approx(VDD)
    assert float(figures["band0"]) == pytest.approx(0.0)


def test_preset_levels_missing_folder_fails(tmp_path):
    with pytest.raises(OSError):
        loop_preset.preset_levels(tmp_path / "absent", 12, VDD)


@pytest.mark.parametrize("band", [16, -1])
def test_preset_levels_band_out_of_range_fails(tmp_path, band):
    with pytest.raises((BenchError, ValueError)):
        loop_preset.preset_levels(tmp_path, band, VDD)


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
FIT = {
    "target_mhz":    400.0,
    "rp_kohm":       23.0,
    "cp_pf":         1.12,
    "ci_pf":         9.3,
    "vmid_v":        0.81,
    "kvi_mhz_per_v": 150.0,
    "kvp_mhz_per_v": 60.0,
    "ii_ua":         10.0,
    "ii_up_ua":      11.0,
    "ii_dn_ua":      9.0,
    "ip_unit_ua":    2.5,
    "reset_ps":      80.0,
}


def test_model_parameters_scaled_to_800_mhz():
    params = {name: float(value) for name, value in loop_fit.model_parameters(FIT).items()}
    assert params == pytest.approx({"kvi": 300e6, "kvp": 120e6, "ii": 10e-6, "pump_mismatch": 0.2,
                                    "ip_unit": 2.5e-6, "t_reset": 80e-12, "rp": 23e3, "vmid": 0.81,
                                    "cp": 1.12e-12, "ci": 9.3e-12})


def test_model_parameters_from_fast_band():
    params = loop_fit.model_parameters(dict(FIT, target_mhz=1600.0))
    assert float(params["kvi"]) == pytest.approx(75e6)
    assert float(params["kvp"]) == pytest.approx(30e6)


def test_model_parameters_mismatch_sign():
    params = loop_fit.model_parameters(dict(FIT, ii_up_ua=9.0, ii_dn_ua=11.0))
    assert float(params["pump_mismatch"]) == pytest.approx(-0.2)


def test_model_parameters_missing_fit_fails():
    fit = dict(FIT)
    del fit["reset_ps"]
    with pytest.raises(KeyError):
        loop_fit.model_parameters(fit)


def test_model_parameters_zero_frequency_fails():
    with pytest.raises(ZeroDivisionError):
        loop_fit.model_parameters(dict(FIT, target_mhz=0.0))


# ----------------------------------------------------------------------------
# Preset vi
# ----------------------------------------------------------------------------
def test_next_vi_from_fitted_gain():
    runs = [{"vi": 0.9, "error_ppm": 1000.0}]
    assert loop_preset.next_vi(runs, 5e5) == pytest.approx(0.898)


def test_next_vi_secant():
    runs = [{"vi": 0.9, "error_ppm": 1000.0}, {"vi": 0.898, "error_ppm": 200.0}]
    assert loop_preset.next_vi(runs, 5e5) == pytest.approx(0.8975)
    runs = [{"vi": 0.898, "error_ppm": 200.0}, {"vi": 0.9, "error_ppm": 1000.0}]
    assert loop_preset.next_vi(runs, 5e5) == pytest.approx(0.8975)


def test_next_vi_same_error_uses_gain():
    runs = [{"vi": 0.9, "error_ppm": -500.0}, {"vi": 0.91, "error_ppm": -500.0}]
    assert loop_preset.next_vi(runs, 5e5) == pytest.approx(0.911)


def test_next_vi_falling_error_fails():
    runs = [{"vi": 0.9, "error_ppm": 1000.0}, {"vi": 0.91, "error_ppm": 1500.0}]
    assert loop_preset.next_vi(runs, 5e5) == pytest.approx(0.88)
    runs = [{"vi": 0.9, "error_ppm": 1000.0}, {"vi": 0.91, "error_ppm": 500.0}]
    with pytest.raises(BenchError):
        loop_preset.next_vi(runs, 5e5)


# ----------------------------------------------------------------------------
# Frequency error at the end of the whole transistor run
# ----------------------------------------------------------------------------
def loop_columns(ring_hz, vi, vp, cycles=8, step=5e-12):
    """ck_t at ring_hz with vi, vp and vmid constant, and the reference edges."""
    time = np.arange(0, cycles * 20e-9 + step / 2, step)
    vp_column = np.full(time.size, 0.85 + vp)
    vp_column[0] = 0.85
    columns = {"time": time, "v(ck_t)": VDD / 2 * (1 + np.sin(2 * np.pi * ring_hz * time)),
               "v(xtop.vi)": np.full(time.size, vi), "v(xtop.vp)": vp_column}
    return columns, 1e-9 + 20e-9 * np.arange(cycles)


def test_end_error_of_fast_ring():
    fit = {"kvi_mhz_per_v": 400.0, "kvp_mhz_per_v": 150.0}
    columns, reference = loop_columns(802.4e6, 0.9, 0.0)
    free, ring = loop_measure.end_error_ppm(columns, reference, fit, 0.9, VDD)
    assert ring == pytest.approx(3000.0, abs=30.0)
    assert free == pytest.approx(3000.0, abs=30.0)


def test_end_error_less_control_voltages():
    # 0.3% fast with vi 1 mV up and vp 2 mV up: 400 * 1 + 150 * 2 kHz of it is the loop's
    fit = {"kvi_mhz_per_v": 400.0, "kvp_mhz_per_v": 150.0}
    columns, reference = loop_columns(802.4e6, 0.901, 0.002)
    free, ring = loop_measure.end_error_ppm(columns, reference, fit, 0.9, VDD)
    assert ring == pytest.approx(3000.0, abs=30.0)
    assert free == pytest.approx(3000.0 - 700e3 / 800e6 * 1e6, abs=30.0)
    free_down, _ = loop_measure.end_error_ppm(columns, reference, fit, 0.902, VDD)
    assert free_down - free == pytest.approx(1000.0, abs=1.0)


def test_end_error_short_run_fails():
    fit = {"kvi_mhz_per_v": 400.0, "kvp_mhz_per_v": 150.0}
    columns, reference = loop_columns(800e6, 0.9, 0.0, cycles=4)
    with pytest.raises(BenchError):
        loop_measure.end_error_ppm(columns, reference, fit, 0.9, VDD)


# ----------------------------------------------------------------------------
# Whole transistor run of ten reference cycles
# ----------------------------------------------------------------------------
def whole_run_columns(offsets_ps, supply_ma=1.5, lead=3e-9, step=5e-12):
    """A whole run with one reference edge a cycle from lead on, feedback
    offsets_ps late, a ring of 16 even periods between feedback edges with
    four outputs in quadrature (ck_t rising 0.3 periods ahead of feedback),
    and a constant supply current."""
    cycles = len(offsets_ps)
    time = np.arange(0, lead + cycles * 20e-9 + 2e-9, step)
    reference = lead + 20e-9 * np.arange(cycles)
    feedback = reference + np.asarray(offsets_ps) * 1e-12
    bounds = np.concatenate(([feedback[0] - 20e-9], feedback, [feedback[-1] + 20e-9]))
    phase = np.interp(time, bounds, 16.0 * np.arange(bounds.size), left=-np.inf)
    phase = np.where(np.isinf(phase), 16.0 * (time - bounds[0]) / 20e-9, phase)

    def pulse(edges):
        return np.any([(time >= t) & (time < t + 10e-9) for t in edges], axis=0) * VDD

    def output(quarter):
        return np.where((phase + 0.3 - quarter / 4) % 1.0 < 0.5, VDD, 0.0)

    columns = {"time": time, "v(ref)": pulse(reference), "v(fb)": pulse(feedback),
               "v(ck_t)": output(0), "v(dqs_t)": output(1), "v(ck_c)": output(2), "v(dqs_c)": output(3)}
    # each supply a share of supply_ma, the ring the most
    shares = np.arange(len(loop_measure.SUPPLIES), 0, -1) / sum(range(1, len(loop_measure.SUPPLIES) + 1))
    for share, name in zip(shares, loop_measure.SUPPLIES.values()):
        columns[name] = np.full(time.size, -supply_ma * 1e-3 * share)
    return columns


def test_whole_run_of_ten_cycles():
    offsets = [1000.0, 700.0, 450.0, 250.0, 100.0, 0.0, -60.0, -80.0, -70.0, -50.0]
    columns = whole_run_columns(offsets)
    figures = measure.loop_figures(columns, 16, loop_measure.SIGNALS, VDD, cycles=belq_bench.TRANSISTOR_CYCLES)
    assert belq_bench.TRANSISTOR_CYCLES == 10
    assert figures["lock_residual_ps"] == pytest.approx(1080.0, abs=6.0)
    assert figures["static_phase_error_ps"] == pytest.approx(np.mean(offsets), abs=6.0)
    assert figures["power_mw"] == pytest.approx(1.5 * VDD, rel=1e-6)
    assert figures["power_ring_mw"] == pytest.approx(1.5 * VDD * 6 / 21, rel=1e-6)
    assert figures["power_buffers_mw"] == pytest.approx(1.5 * VDD / 21, rel=1e-6)
    assert figures["count_error"] == 0
    assert figures["order_errors"] == 0
    assert figures["runt_pulses"] == 0
    assert measure.loop_figures(columns, 15, loop_measure.SIGNALS, VDD, cycles=10)["count_error"] == 1


def test_whole_run_window_is_its_last_cycles():
    offsets = [1000.0, 700.0, 450.0, 250.0, 100.0, 0.0, -60.0, -80.0, -70.0, -50.0]
    figures = measure.loop_figures(whole_run_columns(offsets), 16, loop_measure.SIGNALS, VDD, cycles=4)
    assert figures["static_phase_error_ps"] == pytest.approx(np.mean(offsets[-4:]), abs=6.0)
    assert figures["lock_residual_ps"] == pytest.approx(30.0, abs=6.0)


def test_whole_run_swapped_outputs_counted():
    columns = whole_run_columns([100.0] * 10)
    columns["v(dqs_t)"], columns["v(dqs_c)"] = columns["v(dqs_c)"], columns["v(dqs_t)"]
    assert measure.loop_figures(columns, 16, loop_measure.SIGNALS, VDD, cycles=10)["order_errors"] > 0


def test_whole_run_too_short_fails():
    columns = whole_run_columns([100.0] * 9)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(columns, 16, loop_measure.SIGNALS, VDD, cycles=10)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(whole_run_columns([100.0] * 10), 16, loop_measure.SIGNALS, VDD)


@pytest.mark.parametrize("supply", list(loop_measure.SUPPLIES))
def test_whole_run_without_supply_column_fails(supply):
    columns = whole_run_columns([100.0] * 10)
    del columns[loop_measure.SUPPLIES[supply]]
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(columns, 16, loop_measure.SIGNALS, VDD, cycles=10)


def test_tree_power_over_the_last_cycles():
    offsets = [1000.0, 700.0, 450.0, 250.0, 100.0, 0.0, -60.0, -80.0, -70.0, -50.0]
    columns = whole_run_columns(offsets)
    time = columns["time"]
    reference = 3e-9 + 20e-9 * np.arange(10)
    columns["i(vtree)"] = np.where(time >= reference[-4], -2e-3, -9e-3)
    assert belq_bench.tree_power_mw(columns, reference, VDD, 4) == pytest.approx(2.0 * VDD, rel=1e-3)
    del columns["i(vtree)"]
    with pytest.raises(measure.MeasureError):
        belq_bench.tree_power_mw(columns, reference, VDD, 4)


# ----------------------------------------------------------------------------
# Supply of each block group
# ----------------------------------------------------------------------------
def subckt_ports(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    header = next(line.split() for line in lines if line.lower().startswith(f".subckt {name}"))
    return header[2:]


def test_split_top_groups_every_block(tmp_path):
    path = loop_run.split_supplies(tmp_path / "top.spice")
    text = path.read_text()
    assert "generated by scripts/loop_run.py" in text.splitlines()[0]
    counts = {name: 0 for name in loop_run.SUPPLY_GROUPS}
    for line in text.splitlines():
        fields = line.split()
        supplies = {f[4:] for f in fields if f.startswith("vdd_")}
        if fields and not line.startswith((".subckt", "*")) and supplies:
            assert len(supplies) == 1, line
            counts[supplies.pop()] += 1
        assert "vdd" not in fields, line
    assert counts == {"ring": 1, "outbuf": 4, "divider": 2, "reference": 3, "pumps": 5, "buffers": 18}


def test_split_top_ports_match_the_loop_circuit(tmp_path):
    ports = subckt_ports(loop_run.split_supplies(tmp_path / "top.spice").read_text(), "belq_top")
    original = subckt_ports(loop_run.TOP.read_text(), "belq_top")
    assert ports == [f"vdd_{name}" for name in loop_run.SUPPLY_GROUPS] + original[1:]
    circuit = (bench_common.BENCH / "loop_circuit.spice").read_text()
    instance = " ".join(line.lstrip("+") for line in circuit.splitlines()
                        if line.startswith(("xtop", "+"))).split()
    assert instance[-1] == "belq_top"
    nodes = instance[1:-1]
    assert len(nodes) == len(ports)
    assert nodes[:len(loop_run.SUPPLY_GROUPS)] == [f"vdd_{name}" for name in loop_run.SUPPLY_GROUPS]
    sources = {line.split()[0] for line in circuit.splitlines() if line.startswith("vdd_")}
    assert sources == set(nodes[:len(loop_run.SUPPLY_GROUPS)])
    assert set(loop_measure.SUPPLIES.values()) == {f"i({source})" for source in sources}


def test_split_top_unknown_block_fails(tmp_path):
    source = tmp_path / "top.spice"
    source.write_text(loop_run.TOP.read_text().replace(".ends belq_top", "xspare vdd vss ck_t ck_c spare spare_b outbuf\n.ends belq_top"))
    with pytest.raises(BenchError, match="xspare"):
        loop_run.split_supplies(tmp_path / "split.spice", source)


def test_split_top_missing_group_fails(tmp_path):
    source = tmp_path / "top.spice"
    source.write_text("\n".join(line for line in loop_run.TOP.read_text().splitlines()
                                 if not line.startswith(("xpre", "xcnt"))))
    with pytest.raises(BenchError, match="divider"):
        loop_run.split_supplies(tmp_path / "split.spice", source)


def test_split_top_without_vdd_port_fails(tmp_path):
    source = tmp_path / "top.spice"
    source.write_text(loop_run.TOP.read_text().replace(".subckt belq_top vdd vss", ".subckt belq_top vcc vss"))
    with pytest.raises(BenchError):
        loop_run.split_supplies(tmp_path / "split.spice", source)


# ----------------------------------------------------------------------------
# Reference spur of the settling run
# ----------------------------------------------------------------------------
def settling_columns(vi_ripple=1e-3, vp_ripple=0.0, modulus=8, dither_cycle=None, cycles=24):
    """A settled loop: reference and feedback edges 5 ps apart, vi and vp
    with a ripple at f_ref, and the logic's modulus outputs."""
    step = 20e-12
    time = np.arange(0, cycles * 20e-9 + 5e-9, step)
    reference = 2e-9 + 20e-9 * np.arange(cycles)

    def pulse(edges):
        return np.any([(time >= t) & (time < t + 10e-9) for t in edges], axis=0) * VDD

    ripple = np.sin(2 * np.pi * 50e6 * (time - 2e-9))
    columns = {"time": time, "v(ref)": pulse(reference), "v(fb)": pulse(reference + 5e-12),
               "v(vi)": 0.76 + vi_ripple * ripple, "v(vp)": 0.85 + vp_ripple * ripple}
    moduli = np.full(time.size, modulus)
    if dither_cycle is not None:
        moduli[(time > reference[dither_cycle]) & (time < reference[dither_cycle + 1])] = modulus + 1
    for i in range(4):
        columns[f"v(l_mod{i})"] = VDD * (moduli >> i & 1)
    return columns


def test_settled_spur_from_vi_and_vp():
    fit = {"kvi_mhz_per_v": 300.0, "kvp_mhz_per_v": 200.0}
    figures = loop_measure.settled_spur(settling_columns(1e-3, 0.5e-3), fit, VDD)
    assert figures["ref_ripple_vi_uv"] == pytest.approx(1000.0, rel=2e-3)
    assert figures["ref_ripple_vp_uv"] == pytest.approx(500.0, rel=2e-3)
    assert figures["ref_spur_deviation_khz"] == pytest.approx(400.0, rel=2e-3)
    assert figures["ref_spur_dbc"] == pytest.approx(20 * math.log10(400e3 / 100e6), abs=0.02)


def test_settled_spur_needs_the_modulus_held():
    fit = {"kvi_mhz_per_v": 300.0, "kvp_mhz_per_v": 200.0}
    with pytest.raises(BenchError, match="modulus"):
        loop_measure.settled_spur(settling_columns(dither_cycle=20), fit, VDD)
    with pytest.raises(BenchError, match="modulus"):
        loop_measure.settled_spur(settling_columns(modulus=7), fit, VDD)
    # a dither step before the last 16 cycles is not judged
    assert loop_measure.settled_spur(settling_columns(dither_cycle=3), fit, VDD)["ref_spur_dbc"] < 0


def test_ramp_peak_of_the_pfd():
    columns = {"v(xpfd.reset_slow)": np.array([1.8, 1.2, 1.8]), "v(xpfd.reset_tail)": np.array([1.79, 0.9, 1.8])}
    assert loop_measure.ramp_peak_v(columns) == pytest.approx(1.8)
    columns["v(xpfd.reset_slow)"][1] = 14.2
    columns["v(xpfd.reset_tail)"][2] = -3.9
    assert loop_measure.ramp_peak_v(columns) == pytest.approx(14.2)
    columns["v(xpfd.reset_slow)"][1] = 1.2
    assert loop_measure.ramp_peak_v(columns) == pytest.approx(3.9)
    del columns["v(xpfd.reset_tail)"]
    with pytest.raises(measure.MeasureError):
        loop_measure.ramp_peak_v(columns)


def test_settled_spur_short_run_fails():
    fit = {"kvi_mhz_per_v": 300.0, "kvp_mhz_per_v": 200.0}
    with pytest.raises(measure.MeasureError):
        loop_measure.settled_spur(settling_columns(cycles=12), fit, VDD)


# ----------------------------------------------------------------------------
# LMS sign
# ----------------------------------------------------------------------------
def code_record(start, steps, last=131, first=3):
    """Code after each reference edge: 16 before the write, start from edge
    first, then each (edge, code) in steps."""
    codes = [16] * first + [start] * (last + 1 - first)
    for edge, code in steps:
        codes[edge:] = [code] * (last + 1 - edge)
    return codes


@pytest.mark.parametrize("start, steps", [
    (20, [(98, 19), (130, 18)]),
    (12, [(98, 13), (130, 14)]),
], ids=["above", "below"])
def test_update_errors_toward_null(start, steps):
    assert loop_measure.update_errors(code_record(start, steps), 16) == 0


@pytest.mark.parametrize("start, steps, errors", [
    (20, [(98, 21), (130, 22)], 2),
    (12, [(98, 11), (130, 12)], 1),
    (20, [(130, 19)], 1),
    (12, [], 2),
    (20, [(98, 18), (130, 17)], 1),
    (20, [(50, 19), (98, 18), (130, 17)], 1),
], ids=["away above", "away then back below", "first missing", "both missing", "two codes", "early change"])
def test_update_errors_counted(start, steps, errors):
    assert loop_measure.update_errors(code_record(start, steps), 16) == errors


def test_update_errors_short_record():
    codes = code_record(20, [(98, 19)], last=110)
    assert loop_measure.update_errors(codes, 16) == 1


def test_codes_from_logic_outputs():
    time = np.array([0.0, 1e-9, 1.01e-9, 2e-9])
    code_a, code_b = 0b10110, 0b01001
    columns = {"time": time}
    for i in range(5):
        levels = [VDD * (code_a >> i & 1)] * 2 + [VDD * (code_b >> i & 1)] * 2
        columns[f"v(l_pcode{i})"] = np.array(levels)
    assert loop_measure.codes_at(columns, [0.5e-9, 1.5e-9], VDD) == [code_a, code_b]
    with pytest.raises(BenchError):
        loop_measure.codes_at(columns, [3e-9], VDD)


def test_register_write_sources(tmp_path):
    path = loop_preset.logic_include(tmp_path, tmp_path / "logic.so", VDD, write=(3, 20, 55e-9))
    text = path.read_text()
    levels = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("vreg_") and "pwl" not in line:
            levels[fields[1]] = float(fields[3])
    assert [levels[f"reg_a{i}"] for i in (3, 2, 1, 0)] == [0, 0, VDD, VDD]
    assert [levels[f"reg_d{i}"] for i in range(7, -1, -1)] == [0, 0, 0, VDD, 0, VDD, 0, 0]
    assert "pwl(0 1.8000 5.500000e-08 1.8000 5.510000e-08 0)" in text
    inputs = next(line for line in text.splitlines() if line.startswith("abridge_in")).split("]")[0]
    assert inputs.split("[")[1].split() == ["vi_high", "vi_low", "ref", "fb", "bb", "rst_n", "reg_we", "reg_a3", "reg_a2",
                                            "reg_a1", "reg_a0"] + [f"reg_d{i}" for i in range(7, -1, -1)]


@pytest.mark.parametrize("write", [None, (7, 1, 1e-9)])
def test_logic_vectors_match_wrapper(tmp_path, write):
    wrapper = (loop_preset.ROOT / "rtl" / "belq_cosim.sv").read_text()
    widths = {name: int(high) + 1 for high, name in re.findall(r"logic \[(\d+):0\]\s+(din|dout)\b", wrapper)}
    text = loop_preset.logic_include(tmp_path, tmp_path / "logic.so", VDD, write=write).read_text()
    vectors = {line.split()[0]: re.findall(r"\[([^]]*)\]", line) for line in text.splitlines()
               if line.startswith("abridge_")}
    inputs, outputs = vectors["abridge_in"][0].split(), vectors["abridge_out"][1].split()
    assert len(inputs) == widths["din"] == 19
    assert inputs[:2] == ["vi_high", "vi_low"]
    assert len(outputs) == widths["dout"] == 21
    assert outputs[:3] == ["l_track_up", "l_track_dn", "l_track_preset"]


def test_no_register_write(tmp_path):
    text = loop_preset.logic_include(tmp_path, tmp_path / "logic.so", VDD).read_text()
    assert "reg_we" not in text
    assert f"[{loop_preset.LOGIC_INPUTS}]" in text


@pytest.mark.parametrize("write", [(16, 20, 1e-9), (-1, 20, 1e-9), (3, 256, 1e-9), (3, 20, 0.0)])
def test_register_write_out_of_range_fails(tmp_path, write):
    with pytest.raises(BenchError):
        loop_preset.logic_include(tmp_path, tmp_path / "logic.so", VDD, write=write)


@pytest.mark.parametrize("m, models", [(8, ["one", "zero", "zero", "zero"]), (7, ["zero", "one", "one", "one"])])
def test_modulus_latch(tmp_path, m, models):
    lines = [l.split() for l in loop_preset.modulus_latch(tmp_path, m).read_text().splitlines() if l.startswith("a")]
    assert [fields[0] for fields in lines] == ["alatch3", "alatch2", "alatch1", "alatch0"]
    assert [fields[-1] for fields in lines] == [f"modulus_{name}" for name in models]


@pytest.mark.parametrize("m", [2, 10])
def test_modulus_latch_out_of_range_fails(tmp_path, m):
    with pytest.raises(BenchError):
        loop_preset.modulus_latch(tmp_path, m)


# ----------------------------------------------------------------------------
# A ring 0.3% fast of its preset against the model
# ----------------------------------------------------------------------------
TT_FIT = {
    "target_mhz":    800.0,
    "rp_kohm":       20.0,
    "cp_pf":         1.01,
    "ci_pf":         8.34,
    "vmid_v":        0.85,
    "kvi_mhz_per_v": 534.0,
    "kvp_mhz_per_v": 162.0,
    "ii_ua":         2.48,
    "ii_up_ua":      2.47,
    "ii_dn_ua":      2.49,
    "ip_unit_ua":    2.18,
    "reset_ps":      132.0,
}


@pytest.fixture(scope="module")
def fast_ring(tmp_path_factory):
    """Offsets of a loop whose ring runs 0.3% fast of its preset, the error
    read from its edges, and the model started without and with that error."""
    folder = tmp_path_factory.mktemp("fast_ring")
    time = np.arange(0, 60e-9, 5e-12)
    ring = np.where((time * 802.4e6) % 1.0 < 0.5, VDD, 0.0)
    error_ppm = measure.frequency_error_ppm(measure.edge_times(time, ring, VDD / 2), 800e6)
    loop = loop_run.model_step(folder, TT_FIT, 0.95, 1000.0, 200, error_ppm=3000.0)
    nominal = loop_run.model_step(folder, TT_FIT, 0.95, loop[0], 200)
    matched = loop_run.model_step(folder, TT_FIT, 0.95, loop[0], 200, error_ppm=error_ppm)
    return error_ppm, np.array(loop[:16]), np.array(nominal[:16]), np.array(matched[:16])


def test_fast_ring_error_read(fast_ring):
    error_ppm, *_ = fast_ring
    assert error_ppm == pytest.approx(3000.0, abs=20.0)


def test_fast_ring_fails_agreement(fast_ring):
    _, loop, nominal, _ = fast_ring
    assert measure.step_error_pct(nominal, loop) > 20.0
    assert not 0.8 <= measure.tau37_ratio(nominal, loop)[2] <= 1.2


def test_fast_ring_agrees_with_model_started_alike(fast_ring):
    _, loop, _, matched = fast_ring
    assert measure.step_error_pct(matched, loop) < 1.0
    assert measure.tau37_ratio(matched, loop)[2] == pytest.approx(1.0, abs=0.02)


def test_start_error_before_first_reference():
    columns, reference = loop_columns(802.4e6, 0.9, 0.0)
    assert loop_measure.start_error_ppm(columns, VDD, reference[0] + 12e-9) == pytest.approx(3000.0, abs=10.0)
    with pytest.raises(measure.MeasureError):
        loop_measure.start_error_ppm(columns, VDD, 5e-9)


def test_next_slope():
    runs = [{"vi": 0.9, "error_ppm": 1000.0}, {"vi": 0.898, "error_ppm": 200.0}]
    assert loop_preset.next_slope(runs, 5e5) == pytest.approx(4e5)
    assert loop_preset.next_slope(runs[:1], 5e5) == pytest.approx(5e5)


def test_next_slope_skips_close_runs():
    # the preset runs of the extracted ring at tt
    runs = [{"vi": 0.692856, "error_ppm": -2971.47}, {"vi": 0.699511, "error_ppm": 93.63},
            {"vi": 0.699307, "error_ppm": -41.91}]
    assert loop_preset.next_slope(runs, 4.465e5) == pytest.approx(4.541e5, rel=1e-3)
    close = [{"vi": 0.699511, "error_ppm": 93.63}, {"vi": 0.699307, "error_ppm": -41.91}]
    assert loop_preset.next_slope(close, 4.465e5) == pytest.approx(4.465e5)
    assert loop_preset.next_slope(close[::-1], 4.465e5) == pytest.approx(4.465e5)


# ----------------------------------------------------------------------------
# Finished whole transistor run
# ----------------------------------------------------------------------------
def finished(folder, tstop="3.013480e-06", vi="0.829695"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.spice").write_text(f"title\n.param tref=1.3e-08\n.param tstop={tstop}\n.end\n")
    (folder / "loop_ic.spice").write_text(f"* preset\n.ic v(xtop.vp)=0.85\n.ic v(xtop.vi)={vi}\n")
    (folder / "loop.txt").write_text("time v(ref)\n0 0\n1e-9 1.8\n")
    return folder


def test_finished_run_read(tmp_path):
    columns, tstop, vi = belq_bench.finished_run(finished(tmp_path / "t"))
    assert tstop == pytest.approx(3.01348e-6)
    assert vi == pytest.approx(0.829695)
    assert list(measure.column(columns, "time")) == [0.0, 1e-9]


def test_finished_run_takes_vi_not_vp(tmp_path):
    _, _, vi = belq_bench.finished_run(finished(tmp_path / "t", vi="0.7"))
    assert vi == pytest.approx(0.7)


def test_finished_run_missing_file_fails(tmp_path):
    folder = finished(tmp_path / "t")
    (folder / "loop_ic.spice").unlink()
    with pytest.raises(BenchError):
        belq_bench.finished_run(folder)


def test_finished_run_without_stop_fails(tmp_path):
    folder = finished(tmp_path / "t")
    (folder / "loop.spice").write_text("title\n.param tref=1e-8\n.end\n")
    with pytest.raises(BenchError):
        belq_bench.finished_run(folder)


# ----------------------------------------------------------------------------
# First step of a band's run
# ----------------------------------------------------------------------------
def test_band_guess_from_nearest_band():
    # the extracted ring at ff: 15 and 12 to 14 measured, 11 next
    known = {15: 1265.0, 14: 1097.55, 13: 948.0, 12: 848.4}
    guess = loop_fit.band_guess(known, 11)
    assert guess == pytest.approx(1.15 * 848.4 * (1 / 2.0) / (1 / 1.75))
    assert guess > 750.0
    assert loop_fit.band_guess({15: 1265.0}, 11) == pytest.approx(1.15 * 1265.0 / 2.0)
    assert loop_fit.band_guess({12: 848.4, 10: 700.0}, 11) == pytest.approx(1.15 * 700.0 * (1 / 2.0) / (1 / 2.25))
    assert loop_fit.band_guess({10: 700.0, 12: 848.4}, 11) == pytest.approx(1.15 * 700.0 * (1 / 2.0) / (1 / 2.25))


# ----------------------------------------------------------------------------
# Detector edges
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("deck", ["tb_pfd.spice", "tb_ref_buffer.spice"])
def test_short_deck_keeps_the_circuit(tmp_path, deck):
    path = loop_fit.short_deck(deck, tmp_path, "24n", ["meas tran x find v(ref) at=23n", 'echo "x = $&x"'])
    text, original = path.read_text(), (bench_common.BENCH / deck).read_text()
    circuit = original[:original.index("\n.tran ")]
    assert text.startswith(circuit)
    tail = text[len(circuit):].splitlines()
    assert [line for line in tail if line.startswith(".tran")] == [".tran 1p 24n 0 10p"]
    assert tail[-4:] == ["meas tran x find v(ref) at=23n", 'echo "x = $&x"', ".endc", ".end"]
    assert "let half = supply/2" in tail


def test_short_deck_needs_one_transient(tmp_path, monkeypatch):
    (tmp_path / "twice.spice").write_text("title\nv1 a 0 1\n.tran 1p 2n\n.tran 1p 3n\n.end\n")
    monkeypatch.setattr(loop_fit, "BENCH", tmp_path)
    with pytest.raises(BenchError, match="single .tran"):
        loop_fit.short_deck("twice.spice", tmp_path / "out", "1n", [])


# ----------------------------------------------------------------------------
# Band of the logic's search
# ----------------------------------------------------------------------------
CASES = Path(__file__).resolve().parent / "cases"


def corner_table(corner):
    import band_search
    return band_search.read_table(CASES / f"ring_table_{corner}.csv")


def fake_ring(monkeypatch, table):
    """vco_sweep.run_points answered from a ring table; returns the points run."""
    runs = []

    def run_points(points, workdir, corner, name, first_guess=None, known=None):
        runs.append(list(points))
        return [(point, table[point], 50.0, 1.0) for point in points]
    monkeypatch.setattr(loop_fit.vco_sweep, "run_points", run_points)
    return runs


@pytest.mark.parametrize("corner, m, band, ends", [("tt", 8, 14, [14]), ("ss", 8, 15, [15]), ("ff", 8, 11, [11]),
                                                   ("ss", 4, 10, [10, 11])])
def test_search_band_on_corner_tables(monkeypatch, tmp_path, corner, m, band, ends):
    import band_search
    table = corner_table(corner)
    runs = fake_ring(monkeypatch, table)
    found, bands, measured = loop_fit.search_band(tmp_path, m)
    assert (found, bands) == (band, ends)
    assert bands == band_search.search_bands(table, m)
    assert all(len(points) == 1 for points in runs)
    assert runs[0] == [(8, 0.85, REST)]
    assert len(measured) == len(runs) <= 6


def geometric_table(slow_band, slow_error, step):
    """Bands on a geometric ladder, slow_band slow_error below 800 MHz at the
    preset, each band reaching 8% down and 20% up over its vi range."""
    table = {}
    for band in range(16):
        preset = 800.0 * (1 - slow_error) * step ** (band - slow_band)
        for vi, share in ((0.5, 0.92), (0.85, 1.0), (1.2, 1.2)):
            table[(band, vi, REST)] = preset * share
    return table


def test_search_band_where_the_nearest_band_differs(monkeypatch, tmp_path):
    # band 11 is 7.8% slow and band 12 6.6% fast: the weighted frequency
    # error takes band 11, the search's reach margins take band 12
    import vco_sweep
    table = geometric_table(11, 0.078125, 1.06640625 / 0.921875)
    assert vco_sweep.nearest_band(table, 800.0) == 11
    fake_ring(monkeypatch, table)
    assert loop_fit.search_band(tmp_path, 8)[:2] == (12, [12])


def test_search_band_takes_the_lowest_of_two(monkeypatch, tmp_path):
    # the tt table at a vmid of 0.87 V: band 13 counts 59.17 and band 14
    # 71.95, and readings of 59 and 71 take band 14 where 60 keeps band 13
    # (counts from a replay with model/band_search.py)
    import band_search
    table = corner_table("tt")
    counts = band_search.preset_counts(table, 8, 0.87, 0.87)
    assert band_search.end_bands(counts) == [13, 14]
    shifted = {(band, 0.85, REST): count * 800.0 / band_search.WINDOW_CYCLES for band, count in counts.items()}
    fake_ring(monkeypatch, shifted)
    assert loop_fit.search_band(tmp_path, 8)[:2] == (13, [13, 14])


def test_search_band_failed_point_fails(monkeypatch, tmp_path):
    import vco_sweep

    def run_points(points, workdir, corner, name, first_guess=None, known=None):
        raise vco_sweep.SweepError(f"{name}: bad frequency")
    monkeypatch.setattr(loop_fit.vco_sweep, "run_points", run_points)
    with pytest.raises(vco_sweep.SweepError):
        loop_fit.search_band(tmp_path, 8)


# ----------------------------------------------------------------------------
# Solver options of the loop decks
# ----------------------------------------------------------------------------
def options(deck):
    lines = (bench_common.BENCH / deck).read_text().splitlines()
    found = [line.split()[1:] for line in lines if line.lower().startswith(".options")]
    assert len(found) == 1, f"{deck}: {len(found)} .options lines"
    return set(found[0])


@pytest.mark.parametrize("deck", ["tb_loop.spice", "tb_loop_preset.spice"])
def test_whole_deck_keeps_trtol_with_the_logic(deck):
    assert {"method=trap", "xtrtol=7", "klu"} <= options(deck)


@pytest.mark.parametrize("deck", ["tb_settle.spice", "tb_settle_preset.spice"])
def test_settling_form_keeps_the_default_tolerance(deck):
    assert options(deck) == {"method=trap", "noopiter"}


@pytest.mark.parametrize("deck", ["tb_loop.spice", "tb_loop_preset.spice", "tb_settle.spice",
                                  "tb_settle_preset.spice"])
def test_loop_decks_skip_the_first_newton_step(deck):
    assert "noopiter" in options(deck)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
SCRIPT = Path(belq_bench.__file__)


def test_command_runs_its_main():
    result = subprocess.run([sys.executable, str(SCRIPT), "nobench"], capture_output=True, text=True)
    assert result.returncode == 2
    assert "invalid choice" in result.stderr


def test_command_lists_its_benches():
    result = subprocess.run([sys.executable, str(SCRIPT), "--help"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "loop-full" in result.stdout


# ----------------------------------------------------------------------------
# Burst of tracking pulses
# ----------------------------------------------------------------------------
def pwl_points(source):
    values = [float(v) for v in source[source.index("(") + 1:source.rindex(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def test_burst_pulses_are_one_cycle_wide_and_spaced():
    sources = loop_run.burst_sources(1e-9, VDD, 150, 4)
    points = pwl_points(sources["l_track_up"])
    rises = [t for (t, v), (_, before) in zip(points[1:], points) if v == VDD and before == 0.0]
    assert len(rises) == 4
    cycle = 1 / bench_common.REFERENCE_HZ
    assert rises[0] == pytest.approx(1e-9 + 150 * cycle + loop_run.BURST_DELAY + loop_run.BURST_EDGE, abs=1e-15)
    assert np.diff(rises) == pytest.approx([16 * cycle] * 3, abs=1e-15)
    falls = [t for (t, v), (_, before) in zip(points[1:], points) if v == 0.0 and before == VDD]
    assert np.array(falls) - np.array(rises) == pytest.approx([cycle - loop_run.BURST_EDGE] * 4, abs=1e-15)
    assert [t for t, _ in points] == sorted(t for t, _ in points)


def test_burst_releases_the_preset_one_cycle_before_the_first_pulse():
    sources = loop_run.burst_sources(0.0, VDD, 150, 4)
    points = pwl_points(sources["l_track_preset"])
    assert points[0][1] == VDD and points[-1][1] == 0.0
    first = pwl_points(sources["l_track_up"])[1][0]
    assert first - points[-1][0] == pytest.approx(1 / bench_common.REFERENCE_HZ - loop_run.BURST_EDGE, abs=1e-15)


@pytest.mark.parametrize("start, count", [(150, 0), (0, 4)])
def test_burst_without_pulses_or_start_fails(start, count):
    with pytest.raises(BenchError):
        loop_run.burst_sources(0.0, VDD, start, count)


def test_driven_outputs_leave_the_logic_on_nodes_of_their_own(tmp_path):
    drive = {"l_track_up": "pwl(0 0 1n 1.8)"}
    text = loop_preset.logic_include(tmp_path, tmp_path / "logic.so", VDD, start={"l_track_up": 0, "l_band0": 1},
                                     drive=drive).read_text()
    assert "vdrive_l_track_up  l_track_up  0  pwl(0 0 1n 1.8)" in text
    assert "bhold_l_track_up" not in text and "bhold_l_band0" in text
    outputs = re.search(r"abridge_out \[[^]]*\] \[([^]]*)\]", text).group(1).split()
    assert "l_track_up_cosim" in outputs and "l_track_up" not in outputs


def test_driving_an_unknown_output_fails(tmp_path):
    with pytest.raises(BenchError):
        loop_preset.logic_include(tmp_path, tmp_path / "logic.so", VDD, drive={"l_nothing": "0"})


def test_until_keeps_the_points_up_to_its_time():
    columns = {"time": np.array([0.0, 1e-9, 2e-9, 3e-9]), "v(vi)": np.array([0.1, 0.2, 0.3, 0.4])}
    kept = belq_bench.until(columns, 2e-9)
    assert list(kept["v(vi)"]) == [0.1, 0.2, 0.3]
    with pytest.raises(BenchError):
        belq_bench.until(columns, -1e-9)
