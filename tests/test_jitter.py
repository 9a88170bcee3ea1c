# ============================================================================
# test_jitter.py              Known answers for the jitter estimate
# ============================================================================
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import jitter_files
import jitter_isf
import jitter_loop
import jitter_pump
import jitter_reference
import jitter_ring
import jitter_track
from jitter_files import JitterError

REFERENCE = 1 / jitter_loop.REFERENCE_HZ
VDD       = 1.8


# ----------------------------------------------------------------------------
# Integration and loop
# ----------------------------------------------------------------------------
def test_white_phase_noise_integrates_to_its_rms():
    grid = jitter_loop.analysis_grid()
    level = 1e-12
    expected = math.sqrt(level * (25e6 - 100e3)) / (2 * math.pi * 800e6)
    assert jitter_loop.integrated_jitter(grid, np.full(grid.size, level), 800e6) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(0.9968e-12, rel=1e-3)


def test_jitter_at_half_the_carrier_is_twice_as_long():
    grid = jitter_loop.analysis_grid()
    noise = 1e-12 * (1e6 / grid) ** 2
    assert jitter_loop.integrated_jitter(grid, noise, 400e6) == pytest.approx(
        2 * jitter_loop.integrated_jitter(grid, noise, 800e6), rel=1e-9)


def test_negative_spectrum_fails():
    grid = jitter_loop.analysis_grid()
    with pytest.raises(JitterError):
        jitter_loop.integrated_jitter(grid, -np.ones(grid.size), 800e6)


def test_first_order_sampled_loop_has_its_known_corner():
    # Proportional path alone, decayed within the cycle: H = a z^-1 / (1 - (1 - a) z^-1).
    a = 0.1
    pole = 1 - a
    corner = math.acos((1 + pole ** 2 - 2 * a ** 2) / (2 * pole)) / (2 * math.pi) * jitter_loop.REFERENCE_HZ
    assert corner == pytest.approx(839.3e3, rel=1e-3)
    assert jitter_loop.bandwidth_3db((0.0, a, 0.0)) == pytest.approx(corner, rel=1e-4)
    assert jitter_loop.bandwidth_3db((0.0, 2 * a, 0.0)) > 1.9 * corner


def test_loop_gains_follow_the_plan():
    fit = {"kvi_mhz_per_v": 300.0, "kvp_mhz_per_v": 200.0, "ii_ua": 5.0, "ip_unit_ua": 2.2, "rp_kohm": 20.0}
    a_i, a_p, decay = jitter_loop.loop_gains(fit, 16, 16, 8e-12, 1e-12)
    assert a_p == pytest.approx(200e6 * 35.2e-6 * 20e3 * REFERENCE / 16, rel=1e-9)
    assert a_p == pytest.approx(0.176, rel=1e-9)
    assert a_i == pytest.approx(300e6 * 5e-6 * REFERENCE ** 2 / (16 * 8e-12), rel=1e-9)
    assert decay == pytest.approx(math.exp(-1.0), rel=1e-9)
    assert jitter_loop.loop_gains(fit, 16, 8, 8e-12, 1e-12)[1] == pytest.approx(2 * a_p)


def test_loop_settles_to_unity_and_shapes_the_ring_high_pass():
    gains = (0.0078, 0.144, 0.39)
    loop = jitter_loop.open_loop([1e3, 24e6], gains)
    assert abs(loop[0] / (1 + loop[0])) == pytest.approx(1.0, abs=1e-4)
    assert abs(1 / (1 + loop[0])) < 1e-3
    assert abs(1 / (1 + loop[1])) == pytest.approx(1.0, abs=0.2)


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------
def kicked_edges(gamma, charge=4e-15, kicks=12, period=1.25e-9, lag=0.0):
    """Reference edges (16 a cycle, as eight nodes rise and fall), kicked-minus-
    reference offsets, kick times and the true sensitivity of each kick, for a
    ring whose sensitivity is gamma(phase) and which trails the reference by
    lag before the first kick. Edges of the kicked ring within 0.3 periods
    after a kick carry a 5 ps disturbance that has not settled."""
    reference = np.arange(80 * 16) * period / 16
    kick = 3.1 * period + np.arange(kicks) * (1 + 1 / kicks) * period
    phases = (kick - lag - np.floor((kick - lag) / period) * period) / period
    truth = gamma(phases)
    steps = -truth * charge * period / (2 * math.pi)
    offsets = np.full(reference.size, lag)
    disturbed = np.zeros(reference.size, dtype=bool)
    for time, step in zip(kick, steps):
        moved = reference + offsets
        disturbed |= (moved > time) & (moved <= time + 0.3 * period)
        offsets[moved > time] += step
    offsets[disturbed] += 5e-12
    return reference, offsets, kick, np.full(kicks, charge), phases, truth


def test_sensitivity_from_a_known_shift_pattern():
    gamma = lambda phase: 3e12 * np.sin(2 * math.pi * phase) - 1e12
    reference, offsets, kicks, charges, phases, truth = kicked_edges(gamma)
    found_phase, found = jitter_isf.isf_from_kicks(reference, offsets, kicks, charges, reference[::16])
    assert found_phase == pytest.approx(phases, abs=1e-9)
    assert found == pytest.approx(truth, rel=1e-6)


def test_windows_and_phases_follow_a_lagging_kicked_ring():
    period = 1.25e-9
    gamma = lambda phase: 3e12 * np.sin(2 * math.pi * phase) - 1e12
    reference, offsets, kicks, charges, phases, truth = kicked_edges(gamma, lag=0.2 * period)
    found_phase, found = jitter_isf.isf_from_kicks(reference, offsets, kicks, charges, reference[::16] + 0.2 * period)
    assert found_phase == pytest.approx(phases, abs=1e-9)
    assert found == pytest.approx(truth, rel=1e-6)


def test_early_edges_are_a_positive_sensitivity():
    reference, offsets, kicks, charges, _, _ = kicked_edges(lambda phase: np.full(phase.shape, 2e12))
    _, found = jitter_isf.isf_from_kicks(reference, offsets, kicks, charges, reference[::16])
    assert np.all(offsets[-5:] < 0)
    assert found == pytest.approx(np.full(kicks.size, 2e12), rel=1e-6)


def test_half_the_charge_gives_the_same_sensitivity():
    gamma = lambda phase: 3e12 * np.cos(2 * math.pi * phase)
    reference, offsets, kicks, charges, _, truth = kicked_edges(gamma, charge=2e-15)
    _, found = jitter_isf.isf_from_kicks(reference, offsets, kicks, charges, reference[::16])
    assert found == pytest.approx(truth, rel=1e-6)


def test_kick_events_give_centre_and_charge():
    time = np.linspace(0, 10e-9, 20001)
    current = np.zeros(time.size)
    for centre, height in ((2e-9, 0.4e-3), (6e-9, 0.2e-3)):
        corners = centre + np.array([-7e-12, -5e-12, 5e-12, 7e-12])
        current += np.interp(time, corners, [0, height, height, 0])
    centres, charges = jitter_isf.kick_events(time, current)
    assert centres == pytest.approx([2e-9, 6e-9], abs=1e-14)
    assert charges == pytest.approx([4.8e-15, 2.4e-15], rel=1e-3)


def test_kicked_ring_offsets_pair_with_the_twin():
    period = 1.25e-9
    time = np.arange(0, 30 * period, period / 200)
    twin = VDD / 2 * (1 + np.sin(2 * math.pi * time / period))
    shift = np.where(time > 10 * period, 3e-12, 0.0)
    kicked = VDD / 2 * (1 + np.sin(2 * math.pi * (time - shift) / period))
    edge_time, offset = jitter_isf.edge_offsets(time, [kicked], [twin], VDD)
    assert offset[edge_time < 9 * period] == pytest.approx(0.0, abs=1e-15)
    assert offset[edge_time > 11 * period] == pytest.approx(3e-12, rel=1e-3)


@pytest.mark.parametrize("full, half", [([1.0, 2.0], [1.1, 2.0]), ([2.0, 1.0], [2.0, 1.1])])
def test_linearity_takes_the_worse_pair_in_either_order(full, half):
    assert jitter_isf.pair_linearity(full, half, [4.0, -5.0]) == pytest.approx(0.02)


# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------
def ring_case(node_isf, psd, generator="id", rail_isf=0.0):
    points = jitter_isf.BIAS_POINTS
    phases = np.arange(points) / points
    isf = {"node_phase": phases, "node_isf": node_isf(phases),
           "rail_phase": np.array([0.0, 0.06]), "rail_isf": np.full(2, rail_isf)}
    frequency = np.array([1e3, 1e6, 1e9, 1e10])
    table = {("xring.xm0", generator): {"node": np.full((points, 4), psd), "rail": np.zeros((points, 4)),
                                        "rest": np.zeros((points, 4))}}
    return isf, frequency, table


def test_constant_sensitivity_and_white_noise():
    isf, frequency, table = ring_case(lambda p: np.full(p.shape, 2e12), 1e-23)
    noise = jitter_ring.ring_phase_noise(isf, frequency, table, np.array([1e6]), 800e6)
    assert noise[0] == pytest.approx(8 * (2e12) ** 2 * 1e-23 / (2 * math.pi * 1e6) ** 2, rel=1e-6)


def test_zero_mean_sensitivity_rejects_flicker_and_keeps_white():
    wave = lambda p: 2e12 * np.sin(2 * math.pi * p)
    isf, frequency, table = ring_case(wave, 1e-23, generator="flicker")
    noise = jitter_ring.ring_phase_noise(isf, frequency, table, np.array([1e6]), 800e6)
    white = 8 * 0.5 * (2e12) ** 2 * 1e-23 / (2 * math.pi * 1e6) ** 2
    assert noise[0] == pytest.approx(white, rel=1e-3)
    isf, frequency, table = ring_case(wave, 1e-23)
    assert jitter_ring.ring_phase_noise(isf, frequency, table, np.array([1e6]), 800e6)[0] == pytest.approx(white, rel=1e-3)


def test_stage_device_sees_node_less_rail():
    isf, frequency, table = ring_case(lambda p: np.full(p.shape, 3e12), 1e-23, rail_isf=1e12)
    table[("xring.xm0", "id")]["rail"] = table[("xring.xm0", "id")]["node"].copy()
    noise = jitter_ring.ring_phase_noise(isf, frequency, table, np.array([1e6]), 800e6)
    assert noise[0] == pytest.approx(8 * (2e12) ** 2 * 1e-23 / (2 * math.pi * 1e6) ** 2, rel=1e-6)


@pytest.mark.parametrize("node, rail, kind", [(1.0, 0.0, "node"), (0.0, 1.0, "rail"), (1.0, 0.9, "stage"),
                                              (0.9, 1.0, "stage"), (1.0, 0.1, "node"), (0.1, 1.0, "rail")])
def test_classify_in_either_order(node, rail, kind):
    outputs = {"node": np.array([[node]]), "rail": np.array([[rail]]), "rest": np.zeros((1, 1))}
    assert jitter_ring.classify(outputs) == kind


def test_other_stage_devices_are_left_to_symmetry():
    outputs = {"node": np.zeros((1, 1)), "rail": np.ones((1, 1)), "rest": np.ones((1, 1))}
    assert jitter_ring.classify(outputs) is None


# ----------------------------------------------------------------------------
# Pumps and edges
# ----------------------------------------------------------------------------
def test_gating_scales_white_by_duty_and_flicker_by_its_square():
    assert jitter_pump.gated(1e-22, 0.0, 0.01, flicker=False) == pytest.approx(1e-24)
    assert jitter_pump.gated(1e-22, 0.0, 0.01, flicker=True) == pytest.approx(1e-26)
    assert jitter_pump.gated(3e-23, 3e-23, 0.01, flicker=True) == pytest.approx(3e-23)
    assert jitter_pump.gated(3e-23, 3e-23, 0.01, flicker=False) == pytest.approx(3e-23)


@pytest.mark.parametrize("up_at, up_b_at", [(5.3e-9, 5.4e-9), (5.4e-9, 5.3e-9)])
def test_path_ends_at_the_later_output_in_either_order(up_at, up_b_at):
    time = np.linspace(4.5e-9, 9.8e-9, 5301)

    def step(at, rising=True):
        wave = np.clip((time - at) / 20e-12 + 0.5, 0, 1) * VDD
        return wave if rising else VDD - wave

    waves = {"ref_in": step(5.0e-9), "fb": step(8.0e-9), "up": step(up_at), "up_b": step(up_b_at, False),
             "dn": step(8.3e-9), "dn_b": step(8.2e-9, False), "xpfd.inner": step(5.35e-9)}
    crossings = jitter_reference.path_crossings(time, waves, VDD)
    up_nodes = {node for path, node, _, _ in crossings if path == "up"}
    assert up_nodes == {"up", "up_b", "xpfd.inner"}
    assert {node for path, node, _, _ in crossings if path == "dn"} == {"dn", "dn_b"}


# ----------------------------------------------------------------------------
# Noise files
# ----------------------------------------------------------------------------
def test_noise_file_gives_each_generator(cases):
    frequency, sources = jitter_files.noise_sources(cases / "jitter_noise.txt")
    assert frequency == pytest.approx([1e3, 1e6, 1e9])
    assert sources[("xa.xm1", "flicker")] == pytest.approx(np.array([3e-12, 2e-12, 1e-12]) ** 2)
    assert sources[("xa.xm1", "id")] == pytest.approx(np.full(3, 16e-24))
    assert sources[("xa.r1", "thermal")] == pytest.approx(np.full(3, 1e-24))


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(JitterError):
        jitter_files.noise_sources(tmp_path / "absent.raw")


def test_noise_file_that_does_not_add_up_fails(cases):
    with pytest.raises(JitterError):
        jitter_files.noise_sources(cases / "jitter_noise_garbled.txt")


def test_truncated_noise_file_fails(cases, tmp_path):
    text = (cases / "jitter_noise.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text[: text.rindex("\t")])
    with pytest.raises(JitterError):
        jitter_files.noise_sources(short)


def test_non_numeric_noise_file_fails(cases, tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text((cases / "jitter_noise.txt").read_text().replace("4.000000000000000e-12", "4.0e-12x", 1))
    with pytest.raises(JitterError):
        jitter_files.noise_sources(bad)


def test_noise_file_without_values_fails(cases, tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_text((cases / "jitter_noise.txt").read_text().split("Values:")[0])
    with pytest.raises(JitterError):
        jitter_files.noise_sources(empty)


def test_noise_file_without_output_spectrum_fails(cases, tmp_path):
    renamed = tmp_path / "renamed.raw"
    shutil.copy(cases / "jitter_noise.txt", renamed)
    renamed.write_text(renamed.read_text().replace("onoise_spectrum", "onoise_other"))
    with pytest.raises(JitterError):
        jitter_files.noise_sources(renamed)


# ----------------------------------------------------------------------------
# Tracking pump on vt
# ----------------------------------------------------------------------------
def write_raw(path, names, rows, complex_data=False):
    """An ASCII rawfile of the given vectors, one row a point."""
    lines = ["Title: jitter test case", "Date: none", "Plotname: test",
             f"Flags: {'complex' if complex_data else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        cells = [f"{complex(v).real:.15e},{complex(v).imag:.15e}" if complex_data else f"{v:.15e}" for v in row]
        lines.append(f" {k}\t" + "\n\t".join(cells))
    Path(path).write_text("\n".join(lines) + "\n")


def track_files(folder, current=4e-30, capacitance=20e-12, device="xtp.xmp_up", divider_gain=0.0):
    """The noise bench's files for a held vt on a capacitance, with white noise
    current from one device and the divider coupling divider_gain A/A."""
    frequency = [1e3, 1e5, 1e7]
    write_raw(folder / "track_ac_vt.raw", ["frequency", "y_vt"],
              [(f, 2j * math.pi * f * capacitance) for f in frequency], complex_data=True)
    write_raw(folder / "track_ac_vref.raw", ["frequency", "t_vt", "t_vref"],
              [(f, divider_gain, 1e6) for f in frequency], complex_data=True)
    density = math.sqrt(current)
    write_raw(folder / "track_noise_vt.raw",
              ["frequency", f"onoise.m.{device}.msky130_fd_pr__pfet_01v8.id", "onoise_spectrum"],
              [(f, density, density) for f in frequency])
    (folder / "track_noise.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")


def test_held_vt_on_a_capacitance_gives_its_known_voltage(tmp_path):
    track_files(tmp_path)
    grid = np.array([1e5, 1e6])
    voltage, constants = jitter_track.read_track_noise(tmp_path, grid)
    expected = 4e-30 / (2 * math.pi * grid * 20e-12) ** 2
    assert voltage == pytest.approx(expected, rel=1e-3)
    assert voltage[0] == pytest.approx(2.533e-22, rel=1e-3)
    assert constants["vt_cap"] == pytest.approx(20e-12, rel=1e-9)


def test_vmid_divider_noise_reaches_vt_through_its_transfer(tmp_path):
    track_files(tmp_path, divider_gain=1e-3)
    grid = np.array([1e5])
    voltage, _ = jitter_track.read_track_noise(tmp_path, grid)
    divider = 4 * jitter_track.BOLTZMANN * 300.15 / 1e6 * 1e-6
    assert voltage[0] == pytest.approx((4e-30 + divider) / (2 * math.pi * 1e5 * 20e-12) ** 2, rel=1e-3)


def test_track_noise_of_a_device_outside_the_bench_fails(tmp_path):
    track_files(tmp_path, device="xcpi.xm1")
    with pytest.raises(JitterError):
        jitter_track.read_track_noise(tmp_path, np.array([1e5]))


def test_track_noise_without_its_files_fails(tmp_path):
    track_files(tmp_path)
    (tmp_path / "track_ac_vt.raw").unlink()
    with pytest.raises(JitterError):
        jitter_track.read_track_noise(tmp_path, np.array([1e5]))


def test_garbled_track_noise_fails(tmp_path):
    track_files(tmp_path)
    path = tmp_path / "track_noise_vt.raw"
    path.write_text(path.read_text().replace("e-15", "e-15x", 1))
    with pytest.raises(JitterError):
        jitter_track.read_track_noise(tmp_path, np.array([1e5]))


def test_vt_noise_through_the_vt_gain_integrates_to_its_known_jitter():
    # White noise voltage S on vt with gain K gives S (K / f)^2 free running,
    # which integrates to sqrt(S K^2 (1/f1 - 1/f2)) / (2 pi fc) with no loop.
    grid = jitter_loop.analysis_grid(20000)
    level, gain, carrier = 1e-18, 2.4e9, 800e6
    spectrum = jitter_track.vt_spectrum(np.full(grid.size, level), gain, grid)
    assert spectrum[0] == pytest.approx(level * (gain / 100e3) ** 2)
    expected = math.sqrt(level * gain ** 2 * (1 / 100e3 - 1 / 25e6)) / (2 * math.pi * carrier)
    assert jitter_loop.integrated_jitter(grid, spectrum, carrier) == pytest.approx(expected, rel=1e-3)
    assert jitter_loop.integrated_jitter(grid, jitter_track.vt_spectrum(np.full(grid.size, level), 2 * gain, grid),
                                         carrier) == pytest.approx(2 * expected, rel=1e-3)


@pytest.mark.parametrize("gain", [0.0, -2.4e9])
def test_vt_gain_that_does_not_raise_the_ring_fails(gain):
    with pytest.raises(JitterError):
        jitter_track.vt_spectrum(np.ones(3), gain, np.array([1e5, 1e6, 1e7]))


def test_vt_noise_is_shaped_like_the_other_control_sources():
    grid = np.array([1e5, 1e6, 2e7])
    gains = (0.0078, 0.144, 0.39)
    track = np.array([1e-10, 1e-12, 1e-14])
    fit = {"kvi_mhz_per_v": 300.0, "kvp_mhz_per_v": 200.0}
    zero = {node: {group: np.zeros(3) for group in ("bias", "pump", "rp")} for node in ("vi", "vp")}
    pump = (zero, {"vi": np.ones(3), "vp": np.ones(3)}, {})
    spectra = jitter_loop.output_spectra(grid, 16, gains, np.zeros(3), pump, np.zeros(3), fit, track)
    loop = jitter_loop.open_loop(grid, gains)
    assert spectra["track"] == pytest.approx(track * np.abs(1 / (1 + loop)) ** 2)
    assert spectra["track"][0] < 0.01 * track[0]


def test_negative_held_noise_fails():
    with pytest.raises(JitterError):
        jitter_track.held_voltage(np.array([-1e-30]), np.array([1e-4j]))


def test_rp_against_the_pump_fit():
    fit = {"rp_kohm": 22.96}
    jitter_pump.check_rp(24.12e3, fit)
    jitter_pump.check_rp(21.0e3, fit)
    with pytest.raises(jitter_files.JitterError, match="R_p of the noise deck"):
        jitter_pump.check_rp(188.6, fit)
    with pytest.raises(jitter_files.JitterError):
        jitter_pump.check_rp(2 * 22.96e3, fit)
    with pytest.raises(jitter_files.JitterError):
        jitter_pump.check_rp(22.96e3 / 2, fit)
    with pytest.raises(jitter_files.JitterError):
        jitter_pump.check_rp(20e3, {"rp_kohm": 0.0})
