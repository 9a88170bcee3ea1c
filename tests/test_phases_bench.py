# ============================================================================
# test_phases_bench.py        Phase figures, record checks, operating point
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

import measure
import phases_bench
import spice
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


def outputs(delays=(0.0, 0.25, 0.5, 0.75), duties=(0.5, 0.5, 0.5, 0.5), ring=None, cycles=14,
            period=PERIOD, warp=0.0):
    """wrdata-like columns of the four outputs and the ring nodes; delays in
    periods. A warp (1/s) speeds the ring up by 2 warp t of its frequency."""
    time = np.arange(0, cycles * period, 0.5e-12)
    phase = time + warp * time ** 2
    columns = {"time": time}
    for name, delay, duty in zip(phases_bench.OUTPUTS, delays, duties):
        columns[f"v({name})"] = trapezoid(phase, 100e-12 + delay * period, duty, period)
    for name, delay in zip(phases_bench.RING_NODES, ring or delays):
        columns[f"v({name})"] = trapezoid(phase, 30e-12 + delay * period, 0.5, period)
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


def differential(columns, start=2 * PERIOD):
    return phases_bench.differential_quadrature_ps(columns, start, 8)


def test_ideal_differential_quadrature():
    assert differential(outputs()) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("late_ps", [7.0, -7.0])
def test_late_dqs_pair_gives_signed_differential_error(late_ps):
    late = late_ps * 1e-12 / PERIOD
    result = differential(outputs(delays=(0.0, 0.25 + late, 0.5, 0.75 + late)))
    assert result == pytest.approx(late_ps, abs=0.05)


@pytest.mark.parametrize("late_ps", [3.0, -3.0])
def test_ring_pair_crossings_give_the_ring_differential_error(late_ps):
    # p2 and p6 late at the ring nodes, outputs ideal
    late = late_ps * 1e-12 / PERIOD
    columns = outputs(ring=(0.0, 0.25 + late, 0.5, 0.75 + late))
    assert differential(columns) == pytest.approx(0.0, abs=0.05)
    ring = phases_bench.differential_quadrature_ps(columns, 2 * PERIOD, 8, phases_bench.RING_NODES)
    assert ring == pytest.approx(late_ps, abs=0.05)


@pytest.mark.parametrize("late_ps", [10.0, -10.0])
def test_differential_crossing_lies_between_the_pair(late_ps):
    # CK_c falling 10 ps after CK_t rises moves their crossing by 5 ps
    late = late_ps * 1e-12 / PERIOD
    columns = outputs(delays=(0.0, 0.25, 0.5 + late, 0.75))
    assert differential(columns) == pytest.approx(-late_ps / 2, abs=0.05)
    assert figures(columns)["quad_error_ps"] == pytest.approx(0.0, abs=0.05)


def test_differential_without_its_complement_fails():
    columns = outputs()
    del columns["v(dqs_c)"]
    with pytest.raises(MeasureError):
        differential(columns)


def test_differential_short_record_fails():
    with pytest.raises(MeasureError, match="differential"):
        differential(outputs(cycles=6))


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
# Record checks
# ----------------------------------------------------------------------------
RECORD_MAXSTEP = 1.0 / (200 * 1.02 * 800e6)


def settled(columns, maxstep=RECORD_MAXSTEP):
    return phases_bench.settled_figures(columns, VDD / 2, 2 * PERIOD, maxstep, 14, 0.765)


def test_settled_record_passes():
    result, worst, drift = settled(outputs(duties=(0.5, 0.5, 0.512, 0.5)))
    assert worst == "ck_c"
    assert result["duty_pct"] == pytest.approx(51.2, abs=0.01)
    # CK_c falls 15 ps late, so the CK crossing is 7.5 ps late
    assert result["diff_quad_error_ps"] == pytest.approx(-7.5, abs=0.05)
    assert drift == pytest.approx(0.0, abs=1.0)


def test_coarse_record_fails():
    with pytest.raises(PhaseError, match="steps a cycle"):
        settled(outputs(), maxstep=1.0 / (150 * 800e6))


@pytest.mark.parametrize("warp", [1.2e5, -1.2e5])
def test_drifting_record_fails(warp):
    # 2 warp over the 5 ns between the halves' centres: about 1200 ppm
    with pytest.raises(phases_bench.Drifting, match="not settled"):
        settled(outputs(warp=warp))


@pytest.mark.parametrize("warp, drifts", [(2.5e4, True), (-2.5e4, True), (1.5e4, False), (-1.5e4, False)])
def test_drift_limit(warp, drifts):
    # about 250 and 150 ppm against 200
    if drifts:
        with pytest.raises(phases_bench.Drifting):
            settled(outputs(warp=warp))
    else:
        assert abs(settled(outputs(warp=warp))[2]) == pytest.approx(150, rel=0.1)


@pytest.mark.parametrize("speed", [1.015, 0.985])
def test_record_far_from_target_fails(speed):
    with pytest.raises(PhaseError, match="from 800 MHz"):
        settled(outputs(period=PERIOD / speed), maxstep=RECORD_MAXSTEP / 1.1)


@pytest.mark.parametrize("frequency, passes", [
    (807.9, True), (792.1, True), (808.1, False), (791.9, False), (math.nan, False)])
def test_frequency_window(frequency, passes):
    if passes:
        phases_bench.check_frequency(frequency, 14, 0.765)
    else:
        with pytest.raises(PhaseError, match="band 14 at vi 0.7650 V"):
            phases_bench.check_frequency(frequency, 14, 0.765)


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
def two_bands(slow, fast):
    """Bands 2 and 3, each at vi 0.5, 0.85 and 1.2 V."""
    table = {}
    for band, points in ((2, slow), (3, fast)):
        for vi, frequency in zip((0.5, 0.85, 1.2), points):
            table[(band, vi, REST)] = frequency
    return table


def ladder(slow_error, fast_error, slow_band=11, reach=(0.92, 1.2)):
    """Sixteen bands on a geometric ladder, slow_band slow_error below 800 MHz
    and the band above fast_error above it at the preset, each band reaching
    reach times its preset frequency at vi 0.5 and 1.2 V."""
    step = (1 + fast_error) / (1 - slow_error)
    table = {}
    for band in range(16):
        preset = 800.0 * (1 - slow_error) * step ** (band - slow_band)
        for vi, share in ((0.5, reach[0]), (0.85, 1.0), (1.2, reach[1])):
            table[(band, vi, REST)] = preset * share
    return table


def test_operating_point_on_the_fast_band():
    # band 11 is 9% slow, band 12 3% fast
    table = ladder(0.09, 0.03)
    band, vi = phases_bench.operating_point(table)
    assert band == 12
    low, preset = table[(12, 0.5, REST)], table[(12, 0.85, REST)]
    assert vi == pytest.approx(0.5 + 0.35 * (800 - low) / (preset - low))


def test_operating_point_where_the_search_and_the_nearest_band_differ():
    # band 11 is 6.0% slow and band 12 4.7% fast: a fast error weighted 5/4
    # takes band 12, the search's reach margins band 11
    table = ladder(0.060, 0.047)
    assert vco_sweep.nearest_band(table, 800.0) == 12
    band, vi = phases_bench.operating_point(table)
    assert band == 11
    preset, high = table[(11, 0.85, REST)], table[(11, 1.2, REST)]
    assert vi == pytest.approx(0.85 + 0.35 * (800 - preset) / (high - preset))


@pytest.mark.parametrize("corner, band", [("tt", 14), ("ss", 15), ("ff", 11)])
def test_operating_point_on_corner_tables(corner, band):
    assert phases_bench.operating_point(phases_bench.corner_table(corner))[0] == band


def test_band_short_of_target_fails():
    # band 11, 6% slow, reaches only 5% above its preset
    with pytest.raises(vco_sweep.SweepError, match="not 800"):
        phases_bench.operating_point(ladder(0.060, 0.047, reach=(0.92, 1.05)))


def test_table_without_every_band_fails():
    with pytest.raises(PhaseError, match="band search"):
        phases_bench.operating_point(two_bands((500, 700, 900), (650, 850, 1050)))


FAST_BAND = two_bands((500, 700, 900), (650, 850, 1050))
TABLE_VI = 0.5 + 0.35 * 150 / 200
SLOPE = 200 / 0.35


@pytest.mark.parametrize("estimate", [792.0, 808.0])
def test_trim_follows_scaled_table_slope(estimate):
    vi = phases_bench.trimmed_voltage(FAST_BAND, 3, TABLE_VI, estimate)
    assert vi == pytest.approx(TABLE_VI + (800 - estimate) / (SLOPE * estimate / 800), rel=1e-9)


def test_trim_beyond_vi_range_fails():
    with pytest.raises(PhaseError, match="outside"):
        phases_bench.trimmed_voltage(FAST_BAND, 3, TABLE_VI, 600.0)


def test_trim_off_the_table_fails():
    with pytest.raises(PhaseError, match="no rising segment"):
        phases_bench.trimmed_voltage(FAST_BAND, 3, 1.3, 792.0)


def fake_settle(monkeypatch, frequencies):
    calls = []

    def settle(folder, corner, band, vi, state=None, settle_ns=phases_bench.SETTLE_NS, power_up=False):
        calls.append((Path(folder).name, vi, state, settle_ns))
        return f"state{len(calls)}", frequencies[len(calls) - 1]
    monkeypatch.setattr(phases_bench, "settle", settle)
    return calls


def test_sample_near_target_keeps_table_vi(monkeypatch, tmp_path):
    # 797 MHz settled gives about 798.4 MHz in the record, 0.2% slow
    calls = fake_settle(monkeypatch, [797.0])
    result = phases_bench.settle_near_target(tmp_path, "tt", FAST_BAND, 3, TABLE_VI)
    assert result == ("state1", TABLE_VI, 797.0, False)
    assert calls == [("settle", TABLE_VI, None, phases_bench.SETTLE_NS)]


@pytest.mark.parametrize("settled, faster", [(790.0, True), (806.0, False)])
def test_sample_far_from_target_trims_once(monkeypatch, tmp_path, settled, faster):
    calls = fake_settle(monkeypatch, [settled, 799.0])
    state, vi, frequency, restarted = phases_bench.settle_near_target(tmp_path, "tt", FAST_BAND, 3, TABLE_VI)
    estimate = settled * (1 + phases_bench.STEP_SPEEDUP)
    assert vi == pytest.approx(phases_bench.trimmed_voltage(FAST_BAND, 3, TABLE_VI, estimate))
    assert (vi > TABLE_VI) == faster
    assert (state, frequency, restarted) == ("state2", 799.0, False)
    assert calls[1] == ("trim", vi, "state1", phases_bench.TRIM_SETTLE_NS)
    assert len(calls) == 2


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_corner_tables_hold_an_operating_point(corner):
    band, vi = phases_bench.operating_point(phases_bench.corner_table(corner))
    assert vco_sweep.VI_LOW < vi < vco_sweep.VI_HIGH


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


# ----------------------------------------------------------------------------
# First operating point
# ----------------------------------------------------------------------------
def start_log(cases, tmp_path, old=None, new=None):
    text = (cases / "phases_start_ss.log").read_text()
    if old:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "phases.log"
    path.write_text(text)
    return path


VSN_LINE = "xring.vsn                             0.464816"
UIC_LINE = ".tran {tprint} {tstop} {tsnap} {maxstep} uic\n"


def test_start_voltages_of_a_log(cases, tmp_path):
    voltages = phases_bench.start_voltages(start_log(cases, tmp_path))
    assert voltages["vi"] == pytest.approx(0.80044)
    assert voltages["xring.vsn"] == pytest.approx(0.464816)
    assert voltages["pre_q"] == pytest.approx(3.69503e-06)
    assert not any("#" in node for node in voltages)
    assert len(voltages) > 100


def test_start_within_the_supply_passes(cases, tmp_path):
    phases_bench.check_start(start_log(cases, tmp_path), 1.71)


@pytest.mark.parametrize("value, false", [("-3.24", True), ("3.0", True), ("-0.9", False), ("2.6", False),
                                          ("nan", True)])
def test_start_node_beyond_the_supply(cases, tmp_path, value, false):
    # the margin is 1 V either side of 0 to 1.71 V
    log = start_log(cases, tmp_path, VSN_LINE, f"xring.vsn  {value}")
    if false:
        with pytest.raises(phases_bench.FalseStart, match="xring.vsn"):
            phases_bench.check_start(log, 1.71)
    else:
        phases_bench.check_start(log, 1.71)


def test_false_start_of_ss_cold_sample_19(cases):
    with pytest.raises(phases_bench.FalseStart) as caught:
        phases_bench.check_start(cases / "phases_start_false_ss_cold.log", 1.71)
    # farthest first: the ring resistor's internal nodes, then the supply node
    assert "8 node(s)" in str(caught.value)
    assert "(xring.x4.t2 at -25.7 V, xring.x4.t1 at 22.2 V, xring.vsn at -3.24 V" in str(caught.value)


def test_log_without_a_start_fails(cases, tmp_path):
    log = start_log(cases, tmp_path, "Initial Transient Solution", "Transient Solution")
    with pytest.raises(PhaseError, match="0 initial transient solutions"):
        phases_bench.check_start(log, 1.71)


def test_missing_log_fails(tmp_path):
    with pytest.raises(PhaseError, match="0 initial transient solutions"):
        phases_bench.check_start(tmp_path / "phases.log", 1.71)


def test_garbled_start_line_fails(cases, tmp_path):
    log = start_log(cases, tmp_path, VSN_LINE, "xring.vsn  0.3x")
    with pytest.raises(PhaseError, match="unreadable operating point line"):
        phases_bench.check_start(log, 1.71)


def test_power_up_deck_adds_uic_only(tmp_path):
    deck = phases_bench.power_up_deck(tmp_path).read_text()
    assert UIC_LINE in deck
    assert deck.replace(UIC_LINE, UIC_LINE.replace(" uic", "")) == phases_bench.DECK.read_text()


def fake_spice(monkeypatch, cases, false_values):
    """ngspice stand-in writing the files of a settling run: its log, with
    xring.vsn at the next of false_values in an operating point run (None
    for its own value), its outputs and its rawfile. Returns the decks run."""
    decks = []
    vsn = iter(false_values)

    def run(body, workdir, corner, params, includes, name):
        decks.append((Path(workdir).name, Path(body).read_text(), params))
        text = (cases / "phases_start_ss.log").read_text()
        value = next(vsn)
        power_up = UIC_LINE in Path(body).read_text()
        if power_up:
            text = text.replace("Initial Transient Solution", "")
        elif value is not None:
            text = text.replace(VSN_LINE, f"xring.vsn  {value}")
        (Path(workdir) / "phases.log").write_text(text)
        start, stop = float(params["tsnap"]), float(params["tstop"])
        time = np.arange(start, stop, 0.5e-12)
        lines = ["time v(ck_t)"] + [f"{t:.6e} {v:.6e}" for t, v in zip(time, trapezoid(time, 0.0, 0.5))]
        (Path(workdir) / "phases.txt").write_text("\n".join(lines) + "\n")
        raw = rawfile(Path(workdir) / "phases.raw", float(params["vi"]))
        if power_up and value is not None:
            raw.write_text(raw.read_text().replace("\t3.700000e-01", f"\t{value:.6e}"))
    monkeypatch.setattr(phases_bench.spice, "run", run)
    return decks


def test_false_start_restarts_from_power_up(monkeypatch, cases, tmp_path):
    decks = fake_spice(monkeypatch, cases, [-3.24, None])
    (state, frequency), restarted = phases_bench.first_settle(tmp_path, "tt", 15, 0.8)
    assert restarted
    assert [deck[0] for deck in decks] == ["settle", "power_up"]
    assert UIC_LINE not in decks[0][1] and UIC_LINE in decks[1][1]
    assert float(decks[0][2]["tstop"]) == pytest.approx(phases_bench.SETTLE_NS * 1e-9)
    assert float(decks[1][2]["tstop"]) == pytest.approx(phases_bench.POWER_UP_SETTLE_NS * 1e-9)
    assert frequency == pytest.approx(800.0, rel=1e-6)
    assert state == tmp_path / "power_up" / "carried_ic.spice"
    assert vco_sweep.START_LINE in (tmp_path / "power_up" / "circuit.spice").read_text()


def test_true_start_runs_once(monkeypatch, cases, tmp_path):
    decks = fake_spice(monkeypatch, cases, [None])
    (state, frequency), restarted = phases_bench.first_settle(tmp_path, "tt", 15, 0.8)
    assert not restarted
    assert [deck[0] for deck in decks] == ["settle"]
    assert state == tmp_path / "settle" / "carried_ic.spice"


def test_false_restart_names_the_false_operating_point(monkeypatch, cases, tmp_path):
    # the power-up run ends with xring.vsn at -3.2 V as well
    fake_spice(monkeypatch, cases, [-3.24, -3.2])
    with pytest.raises(PhaseError) as caught:
        phases_bench.first_settle(tmp_path, "tt", 15, 0.8)
    text = str(caught.value)
    assert "false operating point" in text and "xring.vsn at -3.24 V" in text
    assert "restart from power-up failed too" in text and "xring.vsn at -3.2 V" in text


# ----------------------------------------------------------------------------
# Settling windows
# ----------------------------------------------------------------------------
def fake_record_runs(monkeypatch, warps):
    """Records warped by warps in turn, and the settling windows between them."""
    records, windows = [], []
    warps = iter(warps)

    def run(folder, corner, band, vi, maxstep, settle, window, state=None, power_up=False):
        records.append((Path(folder).name, state))
        return outputs(warp=next(warps))

    def settle(folder, corner, band, vi, state=None, settle_ns=phases_bench.SETTLE_NS, power_up=False):
        windows.append((Path(folder).name, state, settle_ns))
        return f"state of {Path(folder).name}", 801.0

    monkeypatch.setattr(phases_bench, "run", run)
    monkeypatch.setattr(phases_bench, "settle", settle)
    monkeypatch.setattr(phases_bench, "carried_state", lambda raw, vi, vdd: f"last state of {Path(raw).parent.name}")
    return records, windows


def settled_record(tmp_path):
    return phases_bench.settled_record(tmp_path, "tt", 14, 0.765, "settled state", 799.0)


def test_settled_record_takes_one_window(monkeypatch, tmp_path):
    records, windows = fake_record_runs(monkeypatch, [1.5e4])
    figures, worst, drift, count, frequency = settled_record(tmp_path)
    assert (count, frequency) == (1, 799.0)
    assert records == [("record", "settled state")]
    assert windows == []


def test_drifting_record_takes_another_window(monkeypatch, tmp_path):
    records, windows = fake_record_runs(monkeypatch, [2.5e4, 1.0e3])
    figures, worst, drift, count, frequency = settled_record(tmp_path)
    assert (count, frequency) == (2, 801.0)
    assert abs(drift) < 20
    assert windows == [("settle_2", "last state of record", phases_bench.SETTLE_NS)]
    assert records == [("record", "settled state"), ("record_2", "state of settle_2")]


def test_record_drifting_after_every_window_fails(monkeypatch, tmp_path):
    records, windows = fake_record_runs(monkeypatch, [-2.5e4] * phases_bench.SETTLE_WINDOWS + [0.0])
    with pytest.raises(PhaseError, match=f"not settled after {phases_bench.SETTLE_WINDOWS} settling windows"):
        settled_record(tmp_path)
    assert len(records) == phases_bench.SETTLE_WINDOWS
    assert len(windows) == phases_bench.SETTLE_WINDOWS - 1


def test_record_far_from_target_takes_no_window(monkeypatch, tmp_path):
    monkeypatch.setattr(phases_bench, "check_frequency", lambda *args: (_ for _ in ()).throw(PhaseError("far")))
    records, windows = fake_record_runs(monkeypatch, [0.0, 0.0])
    with pytest.raises(PhaseError, match="far"):
        settled_record(tmp_path)
    assert windows == []


# ----------------------------------------------------------------------------
# Netlist outside signoff
# ----------------------------------------------------------------------------
EXTRACTED = "* ring_core, extracted by Magic\n.subckt ring_core vdd vss\n.ends\n"


def test_extracted_cells_hold_the_ring_and_the_other_blocks(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    extracted = tmp_path / "ring_core.spice"
    extracted.write_text(EXTRACTED)
    path = spice.extracted_cells(extracted, tmp_path)
    text = path.read_text()
    assert text.startswith(EXTRACTED)
    assert "analog/outbuf.spice" in text
    assert "analog/ring_core.spice" not in text
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert phases_bench.netlist_label().startswith("ring_core, extracted by Magic")


def test_missing_extracted_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["phases_bench.py", "--extracted", str(tmp_path / "none.spice")])
    assert phases_bench.main() == 1
    assert "none.spice" in capsys.readouterr().err


def test_netlist_without_ring_heading_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt outbuf vdd vss inp inn outp outn\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(PhaseError, match="no ring_core heading"):
        phases_bench.netlist_label()


# ----------------------------------------------------------------------------
# Crossing tables
# ----------------------------------------------------------------------------
def test_crossing_table_read_from_its_folder(tmp_path, monkeypatch, cases):
    text = (cases / "ring_table_ss.csv").read_text()
    (tmp_path / "ring_table_ss_cold.csv").write_text(text)
    monkeypatch.setenv("BELQ_RING_TABLES", str(tmp_path))
    assert phases_bench.corner_table("ss_cold") == phases_bench.band_search.read_table(cases / "ring_table_ss.csv")


def test_crossing_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("BELQ_RING_TABLES", str(tmp_path))
    with pytest.raises(Exception, match="no ring table"):
        phases_bench.corner_table("tt")


def test_garbled_crossing_table_fails(tmp_path, monkeypatch):
    (tmp_path / "ring_table_ss_cold.csv").write_text("corner,band,vi\nss_cold,15,fast\n")
    monkeypatch.setenv("BELQ_RING_TABLES", str(tmp_path))
    with pytest.raises(phases_bench.band_search.BenchError):
        phases_bench.corner_table("ss_cold")
