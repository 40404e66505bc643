# ============================================================================
# test_bitstream.py  --  known answers for the bitstream measurement
# ============================================================================
import math

import pytest

from thorel import bitstream


# ---- Square-wave known answers ----

@pytest.mark.parametrize("scale, expected", [(0.9, 0.50), (1.0, 0.71), (1.1, 0.91)])
def test_ideal_mean(scale, expected):
    assert bitstream.ideal_mean(scale) == pytest.approx(expected, abs=0.006)


def test_mean_rises_with_tau():
    assert bitstream.ideal_mean(0.95) < bitstream.ideal_mean(1.0) < bitstream.ideal_mean(1.05)


def test_tau_round_trip():
    assert bitstream.tau_from_mean(0.7119) == pytest.approx(17e-6, rel=2e-3)
    assert bitstream.tau_from_mean(0.498) == pytest.approx(15.3e-6, rel=3e-3)


def test_phase_at_nominal():
    # atan(2 pi 9.524 kHz 17 us) = 45.5 degrees
    assert bitstream.phase_from_mean(bitstream.ideal_mean(1.0)) == pytest.approx(45.5, abs=0.1)


def test_references_lie_at_075_and_125_tau():
    omega = 2 * math.pi / 105e-6
    for scale, window in ((0.75, bitstream.REF0_HIGH), (1.25, bitstream.REF1_HIGH)):
        lag = math.degrees(math.atan(omega * 17e-6 * scale))
        centre = (window[0] + window[1] + 1) / 2 - (bitstream.DRIVE_HIGH[1] + 1) / 2
        assert centre / 1050 * 360 - 90 == pytest.approx(lag, abs=0.3)


@pytest.mark.parametrize("mean", [0.0, 1.0, -0.2, 1.5])
def test_mean_out_of_scale_fails(mean):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.tau_from_mean(mean)


# ---- Bits ----

def test_last_32_of_40():
    assert bitstream.mean_last([0] * 8 + [1] * 32) == 1.0
    assert bitstream.mean_last([1] * 8 + [0] * 32) == 0.0
    assert bitstream.mean_last([1] * 8 + [1, 0, 0, 0] * 8) == 0.25
    assert bitstream.ones_count([1] * 8 + [1, 0, 0, 0] * 8) == 8


@pytest.mark.parametrize("bits", [[1] * 39, [1] * 41, [], [0] * 39 + [2], [0] * 39 + [None]])
def test_garbled_bits_fail(bits):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.mean_last(bits)


def test_levels():
    assert bitstream.bits_from_levels([1.79, 0.01, 1.5, 0.2], 1.8) == [1, 0, 1, 0]


@pytest.mark.parametrize("levels", [[1.8, 0.9], [float("nan")], ["1.8"]])
def test_undecided_levels_fail(levels):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.bits_from_levels(levels, 1.8)


# ---- Worst cases, both orders ----

def test_follow_picks_smaller_move_both_orders():
    assert bitstream.follow(0.50, 0.71, 0.91) == pytest.approx((0.20, 0.41))
    assert bitstream.follow(0.50, 0.75, 0.91) == pytest.approx((0.16, 0.41))
    assert bitstream.follow(0.50, 0.65, 0.91) == pytest.approx((0.15, 0.41))


def test_follow_keeps_sign():
    step_min, span = bitstream.follow(0.91, 0.71, 0.50)
    assert step_min < 0 and span < 0


def test_largest_swing_both_orders():
    assert bitstream.largest_swing([0.1, -0.3], [0.2]) == pytest.approx(0.3)
    assert bitstream.largest_swing([0.2], [0.1, -0.3]) == pytest.approx(0.3)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.largest_swing([], [])


# ---- Waveforms of a run ----

def square(periods, level_of, step_counts=0.5, vdd=1.8):
    """A waveform sampled every half count, at vdd where level_of(period, count) is true."""
    times, values = [], []
    total = int(periods * 1050 / step_counts) + 1
    for index in range(total):
        count = index * step_counts
        times.append(count * 100e-9)
        period = min(int(count // 1050), periods - 1)
        values.append(vdd if level_of(period, count - period * 1050) else 0.0)
    return times, values


def test_level_at_interpolates():
    assert bitstream.level_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)


def test_level_at_outside_fails():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.level_at([0.0, 1.0], [0.0, 1.0], 1.5)


@pytest.mark.parametrize("pattern", [(0, 1, 1), (1, 0, 0)])
def test_loop_bits_follow_ref1(pattern):
    # REF is REF1 (low at count 392) in the periods whose bit is 1
    def ref(period, count):
        window = bitstream.REF1_HIGH if pattern[period] else bitstream.REF0_HIGH
        return window[0] <= count <= window[1]
    times, values = square(3, ref)
    assert bitstream.loop_bits(times, values, 1.8, 3) == list(pattern)


def test_late_change_is_counted():
    pattern = (1, 0, 1)

    def held(period, count):
        return pattern[period] if count >= 131 or period == 0 else pattern[period - 1]
    times, values = square(3, held)
    assert bitstream.late_changes(times, values, 1.8, 2) == 0

    def glitched(period, count):
        return (1 - held(period, count)) if period == 1 and 141 <= count < 150 else held(period, count)
    times, values = square(3, glitched)
    assert bitstream.late_changes(times, values, 1.8, 2) == 1


def test_inverted_periods():
    def snsin(period, count):
        return count % 70 < 35

    def sns(period, count):
        flip = period in (1, 2) and count >= 140
        return snsin(period, count) != flip
    times, clean = square(4, snsin)
    _, flipped = square(4, sns)
    assert bitstream.inverted_periods(times, flipped, clean, 1.8, 4) == 2
    assert bitstream.inverted_periods(times, clean, clean, 1.8, 4) == 0


def test_charge_balance_known_answer():
    steps = [3e-3, -1e-3, 3e-3, -1e-3]
    mean, charge0, charge1 = bitstream.charge_balance(steps, [0, 1, 0, 1])
    assert mean == pytest.approx(0.75)
    assert (charge0, charge1) == pytest.approx((3e-3, -1e-3))


def test_charge_balance_swapped_bits_fail():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.charge_balance([3e-3, -1e-3], [1, 0])


@pytest.mark.parametrize("steps, bits", [([1e-3, 2e-3], [0, 0]), ([1e-3], [0, 1]), ([], [])])
def test_charge_balance_bad_input_fails(steps, bits):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.charge_balance(steps, bits)


def test_integrator_steps():
    times = [index * 1e-7 for index in range(3 * 1050)]
    ramp = [time * 1e3 for time in times]
    steps = bitstream.integrator_steps(times, ramp, 2)
    assert steps == pytest.approx([1050e-7 * 1e3] * 2)


# ---- Window figures ----

def test_window_average_of_a_ramp():
    times = [0.0, 1.0, 2.0, 3.0]
    ramp = [0.0, 1.0, 2.0, 3.0]
    assert bitstream.window_average(times, ramp, 0.5, 2.5) == pytest.approx(1.5)


def test_window_average_weights_by_time():
    # 1 for a third of the window, 4 for two thirds: 3, not the point mean 2.5
    times = [0.0, 1.0, 1.0 + 1e-9, 3.0]
    level = [1.0, 1.0, 4.0, 4.0]
    assert bitstream.window_average(times, level, 0.0, 3.0) == pytest.approx(3.0, abs=1e-6)


def test_window_average_empty_fails():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.window_average([0.0, 1.0], [0.0, 1.0], 0.6, 0.6)


def test_window_extremes_in_both_orders():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert bitstream.window_extremes(times, [0.0, 5.0, -2.0, 1.0, 9.0], 0.5, 3.5) == (-2.0, 5.0)
    assert bitstream.window_extremes(times, [0.0, -2.0, 5.0, 1.0, 9.0], 0.5, 3.5) == (-2.0, 5.0)


# ---- Clock edges ----

def ramp_edges(counts, delay=bitstream.EDGE_CROSSING_S):
    """A clock with a 2 ns ramp at each count, high and low in turn, crossing mid-supply delay after it."""
    times, levels, level = [0.0], [0.0], 0.0
    for count in counts:
        start = count * bitstream.COUNT_S + delay - 1e-9
        times += [start, start + 2e-9]
        levels += [level, 1.8 - level]
        level = 1.8 - level
    times.append(times[-1] + 1e-6)
    levels.append(level)
    return times, levels


def test_crossings_known_answer():
    times, levels = ramp_edges([100, 300])
    assert bitstream.crossings(times, levels, 0.9) == pytest.approx(
        [100e-7 + bitstream.EDGE_CROSSING_S, 300e-7 + bitstream.EDGE_CROSSING_S], abs=1e-15)


def test_edges_on_their_counts():
    times, levels = ramp_edges([0, 35, 70, 1050 + 35])
    assert bitstream.off_grid_edges(times, levels, 1.8, range(0, 1050, 35), 2) == 0


@pytest.mark.parametrize("late", [2, 0.5])
def test_late_edge_counted(late):
    times, levels = ramp_edges([0, 35 + late, 70])
    assert bitstream.off_grid_edges(times, levels, 1.8, range(0, 1050, 35), 1) == 1


def test_edge_early_by_a_nanosecond_counted():
    times, levels = ramp_edges([371], delay=bitstream.EDGE_CROSSING_S - 1e-9)
    assert bitstream.off_grid_edges(times, levels, 1.8, (371, 414), 1) == 1


def test_edges_after_the_run_ignored():
    times, levels = ramp_edges([0, 1050 + 17])
    assert bitstream.off_grid_edges(times, levels, 1.8, (0,), 1) == 0


def test_no_edge_counts_fails():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.off_grid_edges([0.0, 1.0], [0.0, 1.8], 1.8, (), 1)


def test_first_crossing_direction_and_start():
    times, levels = ramp_edges([100, 300, 500])
    rising_after = bitstream.first_crossing(times, levels, 0.9, 200e-7, True)
    falling_after = bitstream.first_crossing(times, levels, 0.9, 200e-7, False)
    assert rising_after == pytest.approx(500e-7 + bitstream.EDGE_CROSSING_S, abs=1e-15)
    assert falling_after == pytest.approx(300e-7 + bitstream.EDGE_CROSSING_S, abs=1e-15)


def test_first_crossing_none_and_unequal():
    times, levels = ramp_edges([100])
    assert bitstream.first_crossing(times, levels, 0.9, 200e-7, True) is None
    with pytest.raises(bitstream.BitstreamError):
        bitstream.first_crossing([0.0, 1.0], [0.0], 0.9, 0.0, True)
