# ============================================================================
# test_track_pump_bench.py    Tracking pump step, leakage and gain figures
# ============================================================================
import math

import pytest

import track_pump_bench as bench
from track_pump_bench import PumpError


def bursts(up_mv, down_mv, both_mv=0.0):
    """Burst moves of one position (mV) after PULSES up and PULSES down pulses."""
    return {"up": bench.PULSES * up_mv, "dn": bench.PULSES * down_mv, "both": both_mv}


def step_run(per_position):
    figures = {}
    for k, moves in enumerate(per_position):
        figures.update({f"p{k}_{name}_mv": value for name, value in moves.items()})
    return figures


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def test_known_steps():
    run = step_run([bursts(0.25, 0.20, both_mv=0.01)] * bench.POSITIONS)
    up, down, both = bench.burst_steps(run)
    assert up == pytest.approx([0.25] * bench.POSITIONS, rel=1e-9)
    assert down == pytest.approx([0.20] * bench.POSITIONS, rel=1e-9)
    assert both == pytest.approx([0.01] * bench.POSITIONS, rel=1e-6)


def test_steps_swapped_sign_fails():
    with pytest.raises(PumpError, match="up pulses"):
        bench.burst_steps(step_run([bursts(-0.25, -0.25)] * bench.POSITIONS))
    with pytest.raises(PumpError, match="down pulses"):
        bench.burst_steps(step_run([bursts(0.25, -0.20)] * bench.POSITIONS))


@pytest.mark.parametrize("order", [1, -1])
def test_step_extremes_in_both_orders(order):
    ups = [0.20, 0.30, 0.25, 0.22, 0.24][::order]
    downs = [0.21, 0.18, 0.26, 0.23, 0.24][::order]
    run = step_run([bursts(u, d) for u, d in zip(ups, downs)])
    figures = bench.step_figures(*bench.burst_steps(run))
    assert figures["step_up_min_mv"] == pytest.approx(0.20)
    assert figures["step_up_max_mv"] == pytest.approx(0.30)
    assert figures["step_dn_min_mv"] == pytest.approx(0.18)
    assert figures["step_dn_max_mv"] == pytest.approx(0.26)
    assert figures["step_max_mv"] == pytest.approx(0.30)
    assert figures["step_spread_pct"] == pytest.approx((0.30 / 0.18 - 1) * 100)
    assert figures["step_mismatch_pct"] == pytest.approx(0.12 / 0.24 * 100)


@pytest.mark.parametrize("order", [1, -1])
def test_both_asserted_keeps_its_sign(order):
    nets = [0.002, -0.03, 0.01, 0.0, 0.02][::order]
    run = step_run([bursts(0.25, 0.25, both_mv=n) for n in nets])
    assert bench.step_figures(*bench.burst_steps(run))["both_step_mv"] == pytest.approx(-0.03, rel=1e-6)


def test_missing_or_garbled_window_fails():
    run = step_run([bursts(0.25, 0.25)] * bench.POSITIONS)
    del run["p3_dn_mv"]
    with pytest.raises(PumpError, match="p3_dn_mv"):
        bench.burst_steps(run)
    run = step_run([bursts(0.25, 0.25)] * bench.POSITIONS)
    run["p1_up_mv"] = math.nan
    with pytest.raises(PumpError, match="p1_up_mv"):
        bench.burst_steps(run)


# ----------------------------------------------------------------------------
# Preset and power
# ----------------------------------------------------------------------------
def preset_run(low=0.80, high=0.86, end_a=0.2, end_b=-0.1):
    return {"preset_a_settle_ns": 500.0, "preset_b_settle_ns": 420.0, "preset_a_end_mv": end_a,
            "preset_b_end_mv": end_b, "vmid_v": 0.85, "vmid_low_v": low, "vmid_high_v": high}


def test_preset_excursion_in_both_directions():
    assert bench.preset_figures(preset_run(0.80, 0.86), 1.8)["vmid_excursion_mv"] == pytest.approx(50.0)
    assert bench.preset_figures(preset_run(0.84, 0.92), 1.8)["vmid_excursion_mv"] == pytest.approx(70.0)
    assert bench.preset_figures(preset_run(), 1.8)["preset_settle_ns"] == pytest.approx(500.0)


def test_preset_short_of_vmid_fails():
    with pytest.raises(PumpError, match="preset pump b"):
        bench.preset_figures(preset_run(end_b=-1.5), 1.8)


def test_power_sign():
    assert bench.power_mw({"supply_a": -2.5e-6}, 1.8) == pytest.approx(4.5e-3)
    with pytest.raises(PumpError):
        bench.power_mw({"supply_a": 2.5e-6}, 1.8)


# ----------------------------------------------------------------------------
# Leakage and conversion to ring frequency
# ----------------------------------------------------------------------------
def leak_run(currents, capacitance=16e-12):
    figures = {}
    for node, current in zip(bench.HELD_NODES, currents):
        figures[f"{node}_leak_a"] = current
        figures[f"{node}_cap_f"] = capacitance
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_largest_leak_in_both_orders_and_signs(order):
    currents = [1e-12, -4e-12, 2e-12, 0.5e-12, 3e-12, -1e-12, 2.5e-12][::order]
    drifts = bench.leak_drifts(leak_run(currents))
    assert drifts[bench.HELD_NODES[1 if order == 1 else 5]] == pytest.approx(-0.25)
    assert max(abs(d) for d in drifts.values()) == pytest.approx(0.25)


def test_leak_conversion():
    # 25 pA into 15 pF at 0.6 per volt is about 0.1% a millisecond
    drifts = bench.leak_drifts(leak_run([25e-12] * len(bench.HELD_NODES), 15e-12))
    assert bench.leak_pct_ms(drifts, 0.6) == pytest.approx(0.1, rel=1e-9)


def test_step_conversion():
    assert bench.step_pct(1 / 3, 0.6) == pytest.approx(0.02, rel=1e-9)
    assert bench.step_pct(0.25, 0.6) < bench.step_pct(0.25, 1.2)


def test_leak_missing_or_bad_capacitance_fails():
    run = leak_run([1e-12] * len(bench.HELD_NODES))
    del run["vtb_leak_a"]
    with pytest.raises(PumpError, match="vtb_leak_a"):
        bench.leak_drifts(run)
    run = leak_run([1e-12] * len(bench.HELD_NODES), capacitance=-1e-12)
    with pytest.raises(PumpError, match="capacitance"):
        bench.leak_drifts(run)


def test_analysis_temperature_read_from_log():
    log = "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = 27.0 and\n"
    assert bench.analysis_temperatures(log) == [105.0, 27.0]
    assert bench.analysis_temperatures("no analysis") == []


# ----------------------------------------------------------------------------
# Bench positions and deck
# ----------------------------------------------------------------------------
def test_positions_span_the_range():
    positions = bench.vt_positions(1.8)
    assert positions == pytest.approx([0.35, 0.59998, 0.84996, 1.09998, 1.35], abs=1e-5)
    held = bench.held_positions(1.71)
    assert held["vta"] == pytest.approx(1.26) and held["vtb"] == pytest.approx(0.35)


def test_deck_without_initial_condition_fails(tmp_path, monkeypatch):
    deck = tmp_path / "tb.spice"
    deck.write_text("title\nxp vdd 0 a b c d e f track_pump\n.end\n")
    monkeypatch.setattr(bench, "DECK", deck)
    with pytest.raises(PumpError, match=".ic"):
        bench.circuit("step")


def test_step_run_replaces_the_rings_by_their_capacitance():
    step, operating = bench.circuit("step"), bench.circuit("operating")
    assert "ring_load" in step and not bench.RING_LINE.search(step)
    assert len(bench.RING_CAPACITOR_LINE.findall(step)) == len(bench.HELD_NODES)
    assert len(bench.RING_LINE.findall(operating)) == len(bench.HELD_NODES) + len(bench.RING_NODES)
    assert not bench.RING_CAPACITOR_LINE.search(operating)


def test_ring_capacitance_missing_or_out_of_range_fails():
    good = {f"{node}_cap_f": 0.2e-12 for node in bench.RING_NODES}
    assert bench.ring_capacitances(good) == pytest.approx([0.2e-12] * len(bench.RING_NODES))
    with pytest.raises(PumpError, match="vq2"):
        bench.ring_capacitances({k: v for k, v in good.items() if k != "vq2_cap_f"})
    with pytest.raises(PumpError, match="vq0"):
        bench.ring_capacitances({**good, "vq0_cap_f": -1e-15})


def test_leak_deck_holds_every_position():
    body = bench.leak_body()
    assert ".ic " not in body
    for node in bench.HELD_NODES + bench.RING_NODES:
        assert f"rh_{node} vh_{node} {node} {bench.HOLD_OHM}" in body
    assert f"option temp={bench.LEAK_TEMP_C}" in body


# ----------------------------------------------------------------------------
# Ring gain
# ----------------------------------------------------------------------------
def test_known_gain():
    # 10% faster over 0.05 V about the mean is 2 per volt
    runs = {0.8: {15: 950.0, 8: 380.0, 0: 200.0}, 0.85: {15: 1050.0, 8: 420.0, 0: 221.0}}
    gains = bench.relative_gains(runs)
    assert gains[15] == pytest.approx(2.0, rel=1e-9)
    assert gains[8] == pytest.approx(2.0, rel=1e-9)
    assert gains[0] == pytest.approx(21 / 0.05 / 210.5, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_gain_in_both_orders(order):
    bands = (15, 8, 0)[::order]
    runs = {0.8: dict(zip(bands, (100.0, 100.0, 100.0))), 0.85: dict(zip(bands, (110.0, 130.0, 120.0)))}
    gains = bench.relative_gains(runs, bands)
    assert max(gains, key=gains.get) == bands[1]


def test_gain_sign_and_order_of_vt():
    runs = {0.85: {15: 1050.0, 8: 420.0, 0: 221.0}, 0.8: {15: 950.0, 8: 380.0, 0: 200.0}}
    assert bench.relative_gains(runs)[15] == pytest.approx(2.0, rel=1e-9)
    slower = {0.8: {15: 1050.0, 8: 420.0, 0: 221.0}, 0.85: {15: 950.0, 8: 380.0, 0: 200.0}}
    with pytest.raises(PumpError, match="does not speed up"):
        bench.relative_gains(slower)


def test_gain_missing_band_or_run_fails():
    with pytest.raises(PumpError, match="band 0"):
        bench.relative_gains({0.8: {15: 950.0, 8: 380.0}, 0.85: {15: 1050.0, 8: 420.0, 0: 221.0}})
    with pytest.raises(PumpError, match="two vt"):
        bench.relative_gains({0.8: {15: 950.0, 8: 380.0, 0: 200.0}})
    with pytest.raises(PumpError, match="band 8"):
        bench.relative_gains({0.8: {15: 950.0, 8: math.nan, 0: 200.0}, 0.85: {15: 1050.0, 8: 420.0, 0: 221.0}})


def test_preset_crossing_measured_only_inside_the_band():
    lines = bench.step_control().splitlines()
    for name in bench.PRESETS:
        guard = lines.index(f"if abs(end_{name}_mv) < 1")
        crossing = next(k for k, line in enumerate(lines) if line.strip().startswith(f"meas tran t_{name} when"))
        assert lines.index(f'echo "preset_{name}_end_mv = $&end_{name}_mv"') < guard < crossing
        assert lines[crossing + 2] == "end"
