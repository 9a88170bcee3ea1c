# ============================================================================
# test_belq_bench.py          Lock voltage, rawfile state and presets
# ============================================================================
import math
import subprocess

import pytest

import belq_bench
from belq_bench import BenchError

REST = belq_bench.VP_REST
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
    assert belq_bench.lock_voltage(CURVE, 3, target) == pytest.approx(vi)


@pytest.mark.parametrize("target, vi", [(845.0, 1.0), (740.0, 0.65)])
def test_lock_voltage_beyond_measured_points(target, vi):
    assert belq_bench.lock_voltage(GAIN_ONLY, 3, target) == pytest.approx(vi)


@pytest.mark.parametrize("target", [1100.0, 500.0], ids=["above", "below"])
def test_lock_voltage_out_of_range_fails(target):
    with pytest.raises(BenchError):
        belq_bench.lock_voltage(CURVE, 3, target)


@pytest.mark.parametrize("table, band", [
    ({(3, 0.5, REST): 800.0, (3, 1.2, REST): 800.0}, 3),
    ({(3, 0.85, REST): 800.0}, 3),
    (CURVE, 7),
], ids=["flat", "single", "missing"])
def test_lock_voltage_garbled_band_fails(table, band):
    with pytest.raises(BenchError):
        belq_bench.lock_voltage(table, band, 700.0)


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
    state = belq_bench.read_raw_state(ascii_raw)
    assert set(state) == {"time", "v(in)", "v(mid)", "v(src)", "v(cap)", "i(v1)", "i(v2)"}
    assert state["time"]   == pytest.approx(1e-6, rel=1e-9)
    assert state["v(in)"]  == pytest.approx(1.8)
    assert state["v(mid)"] == pytest.approx(1.2)
    assert state["v(src)"] == pytest.approx(1.0)
    assert state["v(cap)"] == pytest.approx(math.exp(-1), abs=1e-3)
    assert state["i(v1)"]  == pytest.approx(-0.6e-3)
    assert state["i(v2)"]  == pytest.approx(-(1 - math.exp(-1)) * 1e-3, rel=1e-3)


def test_raw_state_hand_made(cases):
    state = belq_bench.read_raw_state(cases / "bench_raw_small.txt")
    assert state == {"time": 2e-9, "v(out)": 0.9, "i(vin)": -4.5e-4}


def test_raw_state_of_wrdata_file_fails(cases):
    with pytest.raises(BenchError):
        belq_bench.read_raw_state(cases / "bench_raw_wrdata.txt")


def test_raw_state_of_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("")
    with pytest.raises(BenchError):
        belq_bench.read_raw_state(path)


def test_raw_state_without_values_fails(ascii_raw, tmp_path):
    text = ascii_raw.read_text()
    path = tmp_path / "header.raw"
    path.write_text(text[:text.index("Values:")])
    with pytest.raises(BenchError):
        belq_bench.read_raw_state(path)
    path.write_text(text[:text.index("Values:") + len("Values:\n")])
    with pytest.raises(BenchError):
        belq_bench.read_raw_state(path)


def test_raw_state_cut_inside_point_fails(ascii_raw, tmp_path):
    text = ascii_raw.read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.index("\n 500\t")] + "\n 500\t4.9e-07\n\t0.1\n")
    with pytest.raises(BenchError):
        belq_bench.read_raw_state(path)


def test_raw_state_cut_between_points_fails(ascii_raw, tmp_path):
    text = ascii_raw.read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.index("\n 500\t") + 1])
    with pytest.raises(BenchError):
        belq_bench.read_raw_state(path)


def test_raw_state_cut_inside_number_fails(ascii_raw, tmp_path):
    text = ascii_raw.read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.rindex("e-04") + 2])
    with pytest.raises(BenchError):
        belq_bench.read_raw_state(path)


def test_raw_state_binary_rawfile_fails(tmp_path):
    path = simulate(tmp_path / "binary", "binary")
    with pytest.raises(BenchError):
        belq_bench.read_raw_state(path)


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
    path = belq_bench.preset_levels(tmp_path, band, VDD)
    assert path == tmp_path / "preset_levels.spice"
    sources = levels(path)
    assert [sources[f"l_band{i}"] for i in (3, 2, 1, 0)] == [VDD * bit for bit in bits]


def test_preset_levels_codes(tmp_path):
    sources = levels(belq_bench.preset_levels(tmp_path, 0, 1.2))
    outputs = set(belq_bench.LOGIC_OUTPUTS.split()) - {"cal_failed"}
    assert set(sources) == outputs
    assert [sources[f"l_pcode{i}"] for i in (4, 3, 2, 1, 0)] == [1.2, 0, 0, 0, 0]
    assert [sources[f"l_mod{i}"] for i in (3, 2, 1, 0)] == [1.2, 0, 0, 0]
    assert sources["l_preset"] == 0
    assert sources["l_bias_en"] == 1.2


def test_preset_levels_load_in_ngspice(tmp_path):
    belq_bench.preset_levels(tmp_path, 12, VDD)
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
        belq_bench.preset_levels(tmp_path / "absent", 12, VDD)


@pytest.mark.parametrize("band", [16, -1])
def test_preset_levels_band_out_of_range_fails(tmp_path, band):
    with pytest.raises((BenchError, ValueError)):
        belq_bench.preset_levels(tmp_path, band, VDD)


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
FIT = {
    "target_mhz":    400.0,
    "rp_kohm":       23.0,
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
    params = {name: float(value) for name, value in belq_bench.model_parameters(FIT).items()}
    assert params == pytest.approx({"kvi": 300e6, "kvp": 120e6, "ii": 10e-6, "pump_mismatch": 0.2,
                                    "ip_unit": 2.5e-6, "t_reset": 80e-12, "rp": 23e3, "vmid": 0.81})


def test_model_parameters_from_fast_band():
    params = belq_bench.model_parameters(dict(FIT, target_mhz=1600.0))
    assert float(params["kvi"]) == pytest.approx(75e6)
    assert float(params["kvp"]) == pytest.approx(30e6)


def test_model_parameters_mismatch_sign():
    params = belq_bench.model_parameters(dict(FIT, ii_up_ua=9.0, ii_dn_ua=11.0))
    assert float(params["pump_mismatch"]) == pytest.approx(-0.2)


def test_model_parameters_missing_fit_fails():
    fit = dict(FIT)
    del fit["reset_ps"]
    with pytest.raises(KeyError):
        belq_bench.model_parameters(fit)


def test_model_parameters_zero_frequency_fails():
    with pytest.raises(ZeroDivisionError):
        belq_bench.model_parameters(dict(FIT, target_mhz=0.0))
