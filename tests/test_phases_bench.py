# ============================================================================
# test_phases_bench.py        Phase figures and operating point search
# ============================================================================
import numpy as np
import pytest

import measure
import phases_bench
import vco_sweep
from measure import MeasureError
from phases_bench import PhaseError

VDD    = 1.8
PERIOD = 1250e-12
REST   = phases_bench.VP_REST


def trapezoid(time, delay, duty, period=PERIOD, ramp=60e-12):
    """Rail-to-rail trapezoid crossing vdd/2 rising at delay + k period and
    falling duty periods later."""
    phase = np.mod(time - delay + ramp / 2, period) - ramp / 2
    corners = [-ramp / 2, ramp / 2, duty * period - ramp / 2, duty * period + ramp / 2,
               period - ramp / 2, period + ramp / 2]
    return np.interp(phase, corners, [0, VDD, VDD, 0, 0, VDD])


def outputs(delays=(0.0, 0.25, 0.5, 0.75), duties=(0.5, 0.5, 0.5, 0.5), ring=None, cycles=14):
    """wrdata-like columns of the four outputs and the ring nodes; delays in periods."""
    time = np.arange(0, cycles * PERIOD, 0.5e-12)
    columns = {"time": time}
    for name, delay, duty in zip(phases_bench.OUTPUTS, delays, duties):
        columns[f"v({name})"] = trapezoid(time, 100e-12 + delay * PERIOD, duty)
    for name, delay in zip(phases_bench.RING_NODES, ring or delays):
        columns[f"v({name})"] = trapezoid(time, 30e-12 + delay * PERIOD, 0.5)
    return columns


def figures(columns, start=2 * PERIOD, cycles=8):
    return phases_bench.phase_figures(columns, VDD / 2, start, cycles)[0]


# ----------------------------------------------------------------------------
# Known waveforms
# ----------------------------------------------------------------------------
def test_ideal_quadrature():
    result = figures(outputs())
    assert result["quad_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["freq_mhz"] == pytest.approx(800.0, rel=1e-6)
    for index in range(4):
        assert result[f"spacing_{index}_ps"] == pytest.approx(312.5, abs=0.05)
    assert result["duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert result["ck_cross_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("late_ps", [7.0, -7.0])
def test_late_dqs_gives_signed_error(late_ps):
    dqs = 0.25 + late_ps * 1e-12 / PERIOD
    result = figures(outputs(delays=(0.0, dqs, 0.5, 0.75)))
    assert result["quad_error_ps"] == pytest.approx(late_ps, abs=0.05)
    assert result["spacing_0_ps"] == pytest.approx(312.5 + late_ps, abs=0.05)
    assert result["spacing_1_ps"] == pytest.approx(312.5 - late_ps, abs=0.05)
    assert result["spacing_2_ps"] == pytest.approx(312.5, abs=0.05)


def test_error_counts_against_quarter_of_measured_period():
    # at 625 MHz the same 312.5 ps spacing is 87.5 ps short of a quarter
    period = 1600e-12
    time = np.arange(0, 14 * period, 0.5e-12)
    columns = {"time": time}
    for name, spacing in zip(phases_bench.OUTPUTS, (0.0, 312.5e-12, 800e-12, 1112.5e-12)):
        columns[f"v({name})"] = trapezoid(time, 100e-12 + spacing, 0.5, period)
    for name, spacing in zip(phases_bench.RING_NODES, (0.0, 0.25, 0.5, 0.75)):
        columns[f"v({name})"] = trapezoid(time, spacing * period, 0.5, period)
    result = phases_bench.phase_figures(columns, VDD / 2, 2 * period, 8)[0]
    assert result["quad_error_ps"] == pytest.approx(-87.5, abs=0.05)
    assert result["freq_mhz"] == pytest.approx(625.0, rel=1e-6)


def test_falling_edges_do_not_move_quadrature():
    # DQS_t with a 40% duty: a fall taken for a rise would show 188 ps
    result = figures(outputs(duties=(0.5, 0.4, 0.5, 0.5)))
    assert result["quad_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["duty_dqs_t_pct"] == pytest.approx(40.0, abs=0.01)


def test_duty_of_each_output():
    result = figures(outputs(duties=(0.487, 0.5, 0.512, 0.5)))
    assert result["duty_ck_t_pct"] == pytest.approx(48.7, abs=0.01)
    assert result["duty_ck_c_pct"] == pytest.approx(51.2, abs=0.01)
    assert result["duty_pct"] == pytest.approx(48.7, abs=0.01)


def test_crossing_offset_follows_ck_c_fall():
    # CK_c high for 51% of the period falls 12.5 ps after CK_t rises
    result = figures(outputs(duties=(0.5, 0.5, 0.51, 0.5)))
    assert result["ck_cross_ps"] == pytest.approx(12.5, abs=0.05)
    early = figures(outputs(duties=(0.5, 0.5, 0.49, 0.5)))
    assert early["ck_cross_ps"] == pytest.approx(-12.5, abs=0.05)


def test_ring_share_measured_at_ring_nodes():
    ring = (0.0, 0.25 + 4e-12 / PERIOD, 0.5, 0.75)
    result = figures(outputs(ring=ring))
    assert result["ring_quad_error_ps"] == pytest.approx(4.0, abs=0.05)
    assert result["quad_error_ps"] == pytest.approx(0.0, abs=0.05)


# ----------------------------------------------------------------------------
# Worst duty
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("duties, expected", [
    ({"ck_t": 48.7, "dqs_t": 51.2}, ("ck_t", 48.7)),
    ({"dqs_t": 51.2, "ck_t": 48.7}, ("ck_t", 48.7)),
    ({"ck_t": 51.4, "ck_c": 48.7}, ("ck_t", 51.4)),
    ({"ck_c": 48.7, "ck_t": 51.4}, ("ck_t", 51.4)),
])
def test_worst_duty_keeps_sign_in_either_order(duties, expected):
    assert phases_bench.worst_duty(duties) == expected


def test_worst_duty_of_nothing_fails():
    with pytest.raises(MeasureError):
        phases_bench.worst_duty({})


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------
def test_missing_output_column_fails():
    columns = outputs()
    del columns["v(dqs_c)"]
    with pytest.raises(MeasureError):
        figures(columns)


def test_flat_output_fails():
    columns = outputs()
    columns["v(ck_c)"] = np.full_like(columns["time"], 0.2)
    with pytest.raises(MeasureError):
        figures(columns)


def test_outputs_out_of_order_fail():
    with pytest.raises(MeasureError, match="order"):
        figures(outputs(delays=(0.0, 0.5, 0.25, 0.75)))


def test_runt_pulse_fails():
    columns = outputs()
    time = columns["time"]
    blip = (time > 5 * PERIOD + 1200e-12) & (time < 5 * PERIOD + 1220e-12)
    columns["v(dqs_t)"] = np.where(blip, VDD, columns["v(dqs_t)"])
    with pytest.raises(MeasureError):
        figures(columns)


def test_short_record_fails():
    with pytest.raises(MeasureError, match="cycles"):
        figures(outputs(cycles=6))


def test_garbled_wrdata_file_fails(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text("time v(ck_t)\n0 0.1\n1e-12 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------
def test_drift_of_a_speeding_ring():
    periods = np.concatenate((np.full(4, 1250e-12), np.full(4, 1249e-12)))
    rises = np.concatenate(([0.0], np.cumsum(periods)))
    assert phases_bench.drift_ppm(rises, 8) == pytest.approx(1e6 * (1250 / 1249 - 1), rel=1e-6)
    assert phases_bench.drift_ppm(rises[::-1] * -1, 8) < 0


def test_drift_needs_its_cycles():
    with pytest.raises(MeasureError):
        phases_bench.drift_ppm(np.arange(5) * 1e-9, 8)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_circuit_is_the_vco_bench_with_tree_inputs(tmp_path):
    first = phases_bench.write_circuit(tmp_path, carry_on=False).read_text()
    later = phases_bench.write_circuit(tmp_path, carry_on=True).read_text()
    assert "sky130_fd_sc_hd__clkbuf_16" in first
    assert "xpre   vdd_pre 0 pre_clk pre_q pre_qb  prescaler" in first
    assert ".control" not in first
    assert not first.startswith("ring_core and output buffers")
    assert vco_sweep.START_LINE in first
    assert vco_sweep.START_LINE not in later


def test_corner_tables_read():
    table = phases_bench.corner_table("tt")
    assert (15, 1.2, REST) in table


def test_unknown_corner_has_no_table():
    with pytest.raises(Exception, match="no ring table"):
        phases_bench.corner_table("nokit")


# ----------------------------------------------------------------------------
# Carried state
# ----------------------------------------------------------------------------
def rawfile(path, vi):
    names = ["time", "v(vi)", "v(p0)", "v(xring.vsn)", "i(vvi)"]
    points = [[0.0, vi, 0.4, 0.38, 1e-9], [1e-9, vi, 1.7, 0.37, 2e-9]]
    lines = ["Title: phases", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in point[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_state_carries_every_node(tmp_path):
    state = phases_bench.carried_state(rawfile(tmp_path / "phases.raw", 1.1175), 1.1165, VDD).read_text()
    assert ".ic v(vi)=1.1175" in state
    assert ".ic v(p0)=1.7" in state
    assert ".ic v(xring.vsn)=0.37" in state
    assert "vvi" not in state


def test_state_with_vi_off_its_source_fails(tmp_path):
    with pytest.raises(PhaseError, match="vi ends"):
        phases_bench.carried_state(rawfile(tmp_path / "phases.raw", 1.02), 1.1165, VDD)


def test_state_without_vi_fails(tmp_path):
    path = rawfile(tmp_path / "phases.raw", 1.0)
    path.write_text(path.read_text().replace("v(vi)", "v(vx)"))
    with pytest.raises(PhaseError):
        phases_bench.carried_state(path, 1.0, VDD)


def test_state_far_outside_the_supply_fails(tmp_path):
    path = rawfile(tmp_path / "phases.raw", 1.0)
    path.write_text(path.read_text().replace("\t3.700000e-01", "\t-1.400000e+00"))
    with pytest.raises(PhaseError, match="xring.vsn"):
        phases_bench.carried_state(path, 1.0, VDD)


def test_state_keeps_a_switch_node_dip(tmp_path):
    path = rawfile(tmp_path / "phases.raw", 1.0)
    path.write_text(path.read_text().replace("\t3.700000e-01", "\t-5.100000e-01"))
    assert ".ic v(xring.vsn)=-0.51" in phases_bench.carried_state(path, 1.0, VDD).read_text()
