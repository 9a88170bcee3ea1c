# ============================================================================
# test_model_measure.py       Known answers for the loop model measurements
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_measure as measure  # noqa: E402
from model_measure import MeasureError  # noqa: E402

FREF    = 50e6
PERIOD  = 1 / FREF
STEP    = 1000.0
PATTERN = (1, -1, -1, 1, 1, -1, 1, -1, 1, 1, 1, 1, -1, -1, -1, -1)


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------
def first_order_offsets(gain, cycles=400):
    """Offsets of a loop that removes a fixed share of the error each cycle."""
    n = np.arange(cycles)
    return STEP * (1.0 - gain) ** n


def first_order_bandwidth(gain):
    cosine = (1 + (1 - gain) ** 2 - 2 * gain * gain) / (2 * (1 - gain))
    return math.acos(cosine) / (2 * math.pi) * FREF


def second_order_offsets(b, a1, a2, cycles=600):
    """Offsets whose step response is that of b z^-1 / (1 + a1 z^-1 + a2 z^-2)."""
    response = np.zeros(cycles)
    step = np.ones(cycles)
    for n in range(1, cycles):
        response[n] = b * step[n - 1] - a1 * response[n - 1] - (a2 * response[n - 2] if n > 1 else 0.0)
    response /= response[-1]
    return STEP * (1.0 - response)


def record(rows):
    columns = {name: np.array([row[name] for row in rows]) for name in measure.COLUMNS}
    return columns


def dithered_record(windows, sign_of, modulus=8):
    """Rows as the model writes them with the pair dither running: row r holds
    window cycle r mod 32, the modulus set in cycle r - 1 and the sign of the
    edge that starts cycle r, here sign_of(row, pair)."""
    rows = []
    for row in range(32 * windows):
        cycle = row % 32
        set_in = (row - 1) % 32
        x = PATTERN[set_in // 2]
        step = x if set_in % 2 == 0 else -x
        pair = ((cycle - 3) % 32) // 2
        sign = sign_of(row, pair) if cycle % 2 == 1 else 1
        rows.append({"cycle": row, "time_ns": row * 20.0, "offset_ps": 0.0, "vi": 0.85, "vp": 0.85,
                     "pcode": 16, "window_cycle": cycle, "window_sum": 0.0, "window_end": int(cycle == 0),
                     "mod": modulus + step, "bb": int(sign > 0), "dither": 1, "cal_failed": 0})
    return record(rows)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def test_read_good_record(cases):
    columns = measure.read_cycles(cases / "model_cycles_good.csv")
    assert columns["offset_ps"].tolist() == [100.5, 75.5, 50.5, 25.5]
    assert columns["mod"].dtype.kind == "i"


@pytest.mark.parametrize("name", ["model_cycles_text_field.csv", "model_cycles_short_row.csv",
                                  "model_cycles_header_only.csv", "model_cycles_old_header.csv",
                                  "model_cycles_gap.csv", "model_cycles_empty.csv",
                                  "model_cycles_missing.csv"])
def test_read_bad_record(cases, name):
    with pytest.raises(MeasureError):
        measure.read_cycles(cases / name)


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gain", [0.05, 0.1, 0.3])
def test_first_order_bandwidth(gain):
    impulse = measure.step_transfer(first_order_offsets(gain), STEP)
    bandwidth, peaking = measure.bandwidth_3db(impulse, FREF)
    assert bandwidth == pytest.approx(first_order_bandwidth(gain), rel=1e-6)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_second_order_peaking():
    b, a1, a2 = 0.12, -1.6, 0.72
    impulse = measure.step_transfer(second_order_offsets(b, a1, a2), STEP)
    bandwidth, peaking = measure.bandwidth_3db(impulse, FREF)

    # the same answer straight from the transfer polynomial
    frequency = np.linspace(1e3, FREF / 2, 200001)
    z = np.exp(-2j * np.pi * frequency / FREF)
    magnitude = np.abs(b * z / (1 + a1 * z + a2 * z * z))
    magnitude /= b / (1 + a1 + a2)
    expected_peaking = 20 * np.log10(magnitude.max())
    expected_bandwidth = frequency[np.flatnonzero(magnitude < 1 / math.sqrt(2))[0]]
    assert peaking == pytest.approx(expected_peaking, abs=0.02)
    assert peaking > 1.0
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-3)


def test_bandwidth_tells_gains_apart():
    slow, _ = measure.bandwidth_3db(measure.step_transfer(first_order_offsets(0.05), STEP), FREF)
    fast, _ = measure.bandwidth_3db(measure.step_transfer(first_order_offsets(0.1), STEP), FREF)
    assert fast / slow == pytest.approx(first_order_bandwidth(0.1) / first_order_bandwidth(0.05), rel=1e-6)
    assert 1.9 < fast / slow < 2.2


def test_step_of_wrong_sign_fails():
    impulse = measure.step_transfer(first_order_offsets(0.1), -STEP)
    with pytest.raises(MeasureError):
        measure.bandwidth_3db(impulse, FREF)


@pytest.mark.parametrize("offsets", [
    np.linspace(STEP, 500.0, 400),
    np.concatenate((first_order_offsets(0.1)[:200], [math.nan], first_order_offsets(0.1)[201:])),
    first_order_offsets(0.1)[:5],
])
def test_step_response_rejected(offsets):
    with pytest.raises(MeasureError):
        measure.step_transfer(offsets, STEP)


def test_step_of_zero_rejected():
    with pytest.raises(MeasureError):
        measure.step_transfer(first_order_offsets(0.1), 0.0)


# ----------------------------------------------------------------------------
# Sine gain
# ----------------------------------------------------------------------------
def sine_record(gain, phase, frequency, amplitude=50e-12, cycles=900):
    n = np.arange(cycles)
    reference = amplitude * np.sin(2 * np.pi * frequency * n / FREF)
    feedback = gain * amplitude * np.sin(2 * np.pi * frequency * n / FREF + phase)
    feedback += 20e-12 * np.sin(2 * np.pi * 7.5e6 * n / FREF)
    time_ns = (n / FREF + reference) * 1e9
    offset_ps = (feedback - reference) * 1e12
    return offset_ps, time_ns


@pytest.mark.parametrize("gain, phase", [(0.6, -0.7), (1.2, 0.3), (0.3, -2.0)])
def test_sine_gain(gain, phase):
    offset, time_ns = sine_record(gain, phase, 2e6)
    assert measure.sine_gain(offset, time_ns, FREF, 2e6, skip=100) == pytest.approx(gain, rel=1e-6)


def test_sine_gain_needs_modulation():
    offset, time_ns = sine_record(0.6, 0.0, 2e6, amplitude=0.0)
    with pytest.raises(MeasureError):
        measure.sine_gain(offset, time_ns, FREF, 2e6, skip=100)


def test_sine_gain_needs_two_periods():
    offset, time_ns = sine_record(0.6, 0.0, 2e6, cycles=140)
    with pytest.raises(MeasureError):
        measure.sine_gain(offset, time_ns, FREF, 2e6, skip=100)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def test_settling_known_decay():
    offsets = 1000.0 * 0.9 ** np.arange(200) + 5.0
    result = measure.settling(offsets, PERIOD)
    assert result["mean_ps"] == pytest.approx(5.0, abs=1e-4)
    assert result["settle_cycles"] == 44
    assert result["settle_us"] == pytest.approx(44 * PERIOD * 1e6)


def test_settling_from_below():
    offsets = -1000.0 * 0.9 ** np.arange(200) - 5.0
    result = measure.settling(offsets, PERIOD)
    assert result["mean_ps"] == pytest.approx(-5.0, abs=1e-4)
    assert result["settle_cycles"] == 44


@pytest.mark.parametrize("offsets", [np.linspace(0.0, 400.0, 200), np.full(10, 1.0),
                                     np.concatenate(([math.nan], np.zeros(99)))])
def test_settling_rejected(offsets):
    with pytest.raises(MeasureError):
        measure.settling(offsets, PERIOD)


# ----------------------------------------------------------------------------
# Calibration sums
# ----------------------------------------------------------------------------
def test_pair_correlation_alignment():
    lagged = dithered_record(5, lambda row, pair: PATTERN[(pair - 3) % 16])
    assert measure.pair_correlation(lagged, 8, {3: 1.0}).tolist() == [16.0] * 3
    assert measure.pair_correlation(lagged, 8, {0: 1.0}).tolist() != [16.0] * 3

    current = dithered_record(5, lambda row, pair: PATTERN[pair])
    assert measure.pair_correlation(current, 8, {0: 1.0}).tolist() == [16.0] * 3
    expected = 16.0 - 0.5 * sum(PATTERN[j] * PATTERN[(j - 3) % 16] for j in range(16))
    assert measure.pair_correlation(current, 8, {0: 1.0, 3: -0.5}).tolist() == [expected] * 3


def test_pair_correlation_sign():
    against = dithered_record(5, lambda row, pair: -PATTERN[pair])
    assert measure.pair_correlation(against, 8, {0: 1.0}).tolist() == [-16.0] * 3


def test_pair_correlation_rejects_wide_modulus():
    wide = dithered_record(4, lambda row, pair: 1)
    wide["mod"][40] = 11
    with pytest.raises(MeasureError):
        measure.pair_correlation(wide, 8, {0: 1.0})


def test_pair_correlation_needs_dither():
    quiet = dithered_record(4, lambda row, pair: 1)
    quiet["dither"][:] = 0
    with pytest.raises(MeasureError):
        measure.pair_correlation(quiet, 8, {0: 1.0})


def test_frequency_correlation():
    steps = np.array([1, -1, -1, 1] * 24)
    rows = [{"cycle": r, "time_ns": 20.0 * r, "offset_ps": 0.0, "vi": 0.85, "vp": 0.85, "pcode": 16,
             "window_cycle": r % 32, "window_sum": 0.0, "window_end": 0, "mod": 8 + steps[r],
             "bb": int(steps[r - 1] > 0) if r else 0, "dither": 1, "cal_failed": 0} for r in range(96)]
    sums = measure.frequency_correlation(record(rows), 8)
    assert sums.tolist() == [32.0, 32.0]


def test_completed_windows():
    windowed = dithered_record(3, lambda row, pair: 1)
    windowed["window_sum"][windowed["window_end"] == 1] = [0.0, 4.5, -2.0]
    assert measure.completed_windows(windowed).tolist() == [4.5, -2.0]
    with pytest.raises(MeasureError):
        measure.completed_windows(windowed, skip=2)


# ----------------------------------------------------------------------------
# Zero crossings
# ----------------------------------------------------------------------------
def test_single_crossing_down():
    assert measure.zero_crossings([3.0, 1.0, 0.0, -2.0, -5.0]) == (1, 2)


def test_single_crossing_up():
    assert measure.zero_crossings([-5.0, -2.0, 0.0, 1.0, 3.0]) == (1, None)


def test_several_crossings():
    assert measure.zero_crossings([3.0, -1.0, 2.0, -4.0]) == (3, 3)


def test_no_crossing():
    assert measure.zero_crossings([4.0, 4.0, 0.0, 2.0]) == (0, None)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan, -1.0]])
def test_crossings_rejected(values):
    with pytest.raises(MeasureError):
        measure.zero_crossings(values)


# ----------------------------------------------------------------------------
# Tracking pulses
# ----------------------------------------------------------------------------
def burst_offsets(peak, start=100, cycles=400, base=12.0):
    """A flat lead at base, then a rise to base + peak and a slow return."""
    n = np.arange(cycles)
    moved = np.where(n < start, 0.0, peak * (1.0 - np.exp(-(n - start) / 20.0)) * np.exp(-np.maximum(n - start - 150, 0) / 30.0))
    return base + moved


@pytest.mark.parametrize("peak", [-42.0, 25.0])
def test_burst_excursion_known_answer_and_sign(peak):
    offsets = burst_offsets(peak)
    expected = peak * (1.0 - math.exp(-150.0 / 20.0))
    assert measure.burst_excursion(offsets, 100) == pytest.approx(expected, rel=1e-3)


def test_burst_excursion_from_the_lead_mean():
    # a lead at 12 ps is not part of the excursion, so 20 ps is read, not 32 ps
    offsets = np.full(200, 12.0)
    offsets[120] = 32.0
    assert measure.burst_excursion(offsets, 100) == pytest.approx(20.0)


@pytest.mark.parametrize("start", [10, 390])
def test_burst_excursion_needs_room_around_the_burst(start):
    with pytest.raises(MeasureError):
        measure.burst_excursion(burst_offsets(20.0), start)


def test_burst_excursion_with_a_missing_edge_fails():
    offsets = burst_offsets(20.0)
    offsets[200] = math.nan
    with pytest.raises(MeasureError):
        measure.burst_excursion(offsets, 100)


@pytest.mark.parametrize("values, largest", [
    ([-31.0, 25.0], -31.0),
    ([25.0, -31.0], -31.0),
    ([31.0, -25.0], 31.0),
    ([-25.0, 31.0], 31.0),
])
def test_largest_magnitude_in_either_order(values, largest):
    assert measure.largest_magnitude(values) == largest


@pytest.mark.parametrize("values", [[], [1.0, math.nan]])
def test_largest_magnitude_of_nothing_fails(values):
    with pytest.raises(MeasureError):
        measure.largest_magnitude(values)
