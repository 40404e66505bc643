# ============================================================================
# residual.py  --  DC and harmonic content of the baseline residual
# ============================================================================
"""Components of a waveform over one drive period, on the simulator's own steps."""

import math

HARMONIC_SENSE = 15


class ResidualError(ValueError):
    """A waveform that does not cover the analysis window."""


def components(times, values, start, period, least=200):
    """DC, f_drive amplitude and f_sense amplitude of values over [start, start + period].

    The integrals are trapezoidal on the given steps, so an uneven time grid is
    read as it is. The window must be covered to within one step at each end.
    """
    if len(times) != len(values):
        raise ResidualError(f"{len(times)} times against {len(values)} values")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ResidualError("the time steps are not increasing")
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= start + period]
    if len(inside) < least:
        raise ResidualError(f"only {len(inside)} samples in the analysis window")
    step = max(later[0] - earlier[0] for earlier, later in zip(inside, inside[1:]))
    if inside[0][0] - start > step or start + period - inside[-1][0] > step:
        raise ResidualError("the waveform does not cover the analysis window")
    span = inside[-1][0] - inside[0][0]

    def mean(weight):
        total = 0.0
        for (time0, value0), (time1, value1) in zip(inside, inside[1:]):
            total += (value0 * weight(time0) + value1 * weight(time1)) / 2 * (time1 - time0)
        return total / span

    def amplitude(harmonic):
        omega = 2 * math.pi * harmonic / period
        return 2 * math.hypot(mean(lambda time: math.cos(omega * time)), mean(lambda time: math.sin(omega * time)))

    return mean(lambda time: 1.0), amplitude(1), amplitude(HARMONIC_SENSE)
