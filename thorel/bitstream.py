# ============================================================================
# bitstream.py  --  bitstream mean, phase and time constant
# ============================================================================
"""Reading the modulator's bitstream and converting its mean to phase and tau."""

import math

# ---- Clock plan, counts of the 10 MHz master clock ----
COUNT_S       = 100e-9
PERIOD_COUNTS = 1050
DRIVE_HIGH    = (0, 524)
REF0_HIGH     = (371, 895)
REF1_HIGH     = (414, 938)
TAU_NOMINAL   = 17e-6

BITS_TOTAL = 40
BITS_KEPT  = 32


class BitstreamError(ValueError):
    """A bitstream or waveform that cannot be read as one."""


# ---- Bits ----

def bits_from_levels(levels, vdd):
    """Logic levels sampled on BS, read against VDD. A level between 30% and 70% of VDD is undecided."""
    if vdd <= 0:
        raise BitstreamError(f"supply of {vdd} V")
    bits = []
    for index, level in enumerate(levels):
        if not isinstance(level, (int, float)) or math.isnan(level):
            raise BitstreamError(f"sample {index} is not a number: {level!r}")
        if level > 0.7 * vdd:
            bits.append(1)
        elif level < 0.3 * vdd:
            bits.append(0)
        else:
            raise BitstreamError(f"sample {index} is undecided: {level:.3f} V with VDD {vdd} V")
    return bits


def _checked(bits, total):
    bits = list(bits)
    if len(bits) != total:
        raise BitstreamError(f"{len(bits)} bits, expected {total}")
    if any(bit not in (0, 1) for bit in bits):
        raise BitstreamError("a bit is neither 0 nor 1")
    return bits


def ones_count(bits, total=BITS_TOTAL, kept=BITS_KEPT):
    """Ones among the last `kept` of `total` bits."""
    return sum(_checked(bits, total)[total - kept:])


def mean_last(bits, total=BITS_TOTAL, kept=BITS_KEPT):
    """Mean of the last `kept` of `total` bits; the first ones hold the start-up."""
    return ones_count(bits, total, kept) / kept


# ---- Waveforms of a run ----
# Counts at which each period's figures are read. The decision is settled by
# count 139.5, the logic selects REF at 140, and only REF0 is high between
# counts 371 and 413, so the REF pin there says which reference the loop took.
DECISION_COUNT = 139.5
HELD_FROM      = 141
HELD_TO        = 1050 + 129.5
LOOP_BIT_COUNT = 392
SENSE_COUNT    = 150
CHARGE_COUNT   = 130


def level_at(times, values, at):
    """Linear interpolation of a waveform at one time."""
    if len(times) != len(values) or len(times) < 2:
        raise BitstreamError("waveform with fewer than two points or unequal lengths")
    if not times[0] <= at <= times[-1]:
        raise BitstreamError(f"time {at:.9g} s lies outside the run, {times[0]:.9g} to {times[-1]:.9g} s")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


def window_average(times, values, start, stop):
    """Time average of a waveform from start to stop, trapezoidal between its points."""
    if not stop > start:
        raise BitstreamError(f"empty window {start:.9g} to {stop:.9g} s")
    inside = [(time, value) for time, value in zip(times, values) if start < time < stop]
    points = [(start, level_at(times, values, start)), *inside, (stop, level_at(times, values, stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def window_extremes(times, values, start, stop):
    """Lowest and highest level of a waveform from start to stop."""
    levels = [level_at(times, values, start), level_at(times, values, stop)]
    levels += [value for time, value in zip(times, values) if start < time < stop]
    return min(levels), max(levels)


def count_time(period, count):
    return (period * PERIOD_COUNTS + count) * COUNT_S


def decisions(times, bs, vdd, periods):
    """The comparator's decision of each period, BS just before CMPCLK falls."""
    return bits_from_levels([level_at(times, bs, count_time(p, DECISION_COUNT)) for p in range(periods)], vdd)


def loop_bits(times, ref, vdd, periods):
    """The bit that the loop used in each period: 1 where REF followed REF1."""
    return [1 - bit for bit in bits_from_levels([level_at(times, ref, count_time(p, LOOP_BIT_COUNT))
                                                 for p in range(periods)], vdd)]


def late_changes(times, bs, vdd, periods, first=0):
    """Periods in which BS leaves the decision between CMPCLK's fall and its next rise."""
    changed = 0
    for period, bit in enumerate(decisions(times, bs, vdd, periods)):
        if period < first:
            continue
        start, stop = count_time(period, HELD_FROM), min(count_time(period, HELD_TO), times[-1])
        inside = [level for time, level in zip(times, bs) if start <= time <= stop]
        held = [level > 0.5 * vdd for level in inside]
        if not inside or any(level != bool(bit) for level in held):
            changed += 1
    return changed


def inverted_periods(times, sns, snsin, vdd, periods):
    """Periods whose sense clock runs inverted after the selection at count 140."""
    return sum((level_at(times, sns, count_time(p, SENSE_COUNT)) > 0.5 * vdd)
               != (level_at(times, snsin, count_time(p, SENSE_COUNT)) > 0.5 * vdd) for p in range(periods))


def integrator_steps(times, difference, periods):
    """Change of IP - IN from count 130 of each period to count 130 of the next."""
    levels = [level_at(times, difference, count_time(p, CHARGE_COUNT)) for p in range(periods + 1)]
    return [after - before for before, after in zip(levels, levels[1:])]


def charge_balance(steps, bits):
    """Bitstream mean that the integrator steps balance, Q0 / (Q0 - Q1).

    Q0 is the mean step of the periods that used REF0 and Q1 that of REF1.
    """
    if len(steps) != len(bits) or not steps:
        raise BitstreamError(f"{len(steps)} integrator steps for {len(bits)} bits")
    zeros = [step for step, bit in zip(steps, bits) if bit == 0]
    ones = [step for step, bit in zip(steps, bits) if bit == 1]
    if not zeros or not ones:
        raise BitstreamError("one reference was never used, so its charge is unknown")
    charge0, charge1 = sum(zeros) / len(zeros), sum(ones) / len(ones)
    if not charge0 > 0 > charge1:
        raise BitstreamError(f"REF0 steps {charge0 * 1e3:+.3f} mV and REF1 steps {charge1 * 1e3:+.3f} mV "
                             "do not pull the integrator in opposite ways")
    return charge0 / (charge0 - charge1), charge0, charge1


# ---- Clock edges of a run ----
# An edge that starts at its count crosses mid-supply this much later (half
# of the 2 ns ramp and the 1 kohm load)
EDGE_CROSSING_S = 1.05e-9
EDGE_TOLERANCE_S = 0.3e-9


def crossings(times, levels, level):
    """Times at which a waveform passes level, either way, linearly interpolated."""
    if len(times) != len(levels):
        raise BitstreamError("waveform with unequal lengths")
    found = []
    for index in range(1, len(times)):
        before, after = levels[index - 1] - level, levels[index] - level
        if before * after < 0 or (before < 0 and after == 0) or (before > 0 and after == 0):
            found.append(times[index - 1] + before / (before - after) * (times[index] - times[index - 1]))
    return found


def first_crossing(times, levels, level, start, rising):
    """First time after start at which a waveform passes level in the given direction, or None."""
    if len(times) != len(levels):
        raise BitstreamError("waveform with unequal lengths")
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = levels[index - 1], levels[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
    return None


def off_grid_edges(times, levels, vdd, counts, periods, tolerance=EDGE_TOLERANCE_S):
    """Mid-supply crossings in the first periods that lie off every count of counts in the period."""
    if not counts:
        raise BitstreamError("no edge counts given")
    missed = 0
    for time in crossings(times, levels, 0.5 * vdd):
        if not 0 <= time < count_time(periods, 0):
            continue
        place = (time - EDGE_CROSSING_S) / COUNT_S % PERIOD_COUNTS
        distance = min(min(abs(place - count), PERIOD_COUNTS - abs(place - count)) for count in counts)
        if distance * COUNT_S > tolerance:
            missed += 1
    return missed


# ---- Following a tau step ----

def follow(mean_low, mean_nominal, mean_high):
    """Smaller of the two moves and the whole span, for tau at 0.9, 1.0 and 1.1 of nominal."""
    step_min = min(mean_nominal - mean_low, mean_high - mean_nominal)
    return step_min, mean_high - mean_low


def largest_swing(ip_excursions, in_excursions):
    """Largest excursion of IP or IN from a common mode over the run."""
    values = [abs(value) for value in (*ip_excursions, *in_excursions)]
    if not values:
        raise BitstreamError("no output samples")
    return max(values)


# ---- Ideal square-wave transducer ----

def _window(count, high):
    return high[0] <= count % PERIOD_COUNTS <= high[1]


def ideal_charges(tau, steps_per_count=4):
    """Charge per period with REF0 and with REF1, for a first-order transducer under square drive.

    The heating follows DRV through exp(-t/tau), in its periodic steady state. REF multiplies
    by +1 while high and -1 while low, as the commutator does.
    """
    if tau <= 0:
        raise BitstreamError(f"tau of {tau} s")
    steps = PERIOD_COUNTS * steps_per_count
    step_s = COUNT_S / steps_per_count
    decay = math.exp(-step_s / tau)

    # steady state at the start of a period
    on_s = (DRIVE_HIGH[1] + 1) * COUNT_S
    off_s = PERIOD_COUNTS * COUNT_S - on_s
    start = (1 - math.exp(-on_s / tau)) * math.exp(-off_s / tau) / (1 - math.exp(-(on_s + off_s) / tau))

    heat, charges = start, [0.0, 0.0]
    for step in range(steps):
        count = step // steps_per_count
        drive = 1.0 if _window(count, DRIVE_HIGH) else 0.0
        heat = decay * heat + (1 - decay) * drive
        for index, window in enumerate((REF0_HIGH, REF1_HIGH)):
            charges[index] += heat * (1 if _window(count, window) else -1) * step_s
    return charges


def ideal_mean(tau_scale):
    """Bitstream mean of an ideal loop at tau_scale times the nominal tau."""
    charge0, charge1 = ideal_charges(TAU_NOMINAL * tau_scale)
    return charge0 / (charge0 - charge1)


def tau_from_mean(mean, low=0.6, high=1.4):
    """Tau in seconds that gives this bitstream mean in the ideal loop (bisection)."""
    if not 0 < mean < 1:
        raise BitstreamError(f"mean {mean} is outside the open range 0 to 1")
    if not ideal_mean(low) < mean < ideal_mean(high):
        raise BitstreamError(f"mean {mean} is outside the full scale")
    for _ in range(40):
        middle = (low + high) / 2
        if ideal_mean(middle) < mean:
            low = middle
        else:
            high = middle
    return TAU_NOMINAL * (low + high) / 2


def phase_from_mean(mean):
    """Lag in degrees of the heating fundamental behind the drive, from the bitstream mean."""
    omega = 2 * math.pi / (PERIOD_COUNTS * COUNT_S)
    return math.degrees(math.atan(omega * tau_from_mean(mean)))
