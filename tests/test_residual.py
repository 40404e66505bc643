# ============================================================================
# test_residual.py  --  known answers for the residual components
# ============================================================================
import math
import random

import pytest

from thorel import residual

PERIOD = 105e-6
START = 2 * PERIOD


def wave(dc, drive, sense, phase=0.3, steps=3000, uneven=False):
    generator = random.Random(7)
    times, time = [], START - 1e-7
    while time <= START + PERIOD + 1e-7:
        times.append(time)
        time += PERIOD / steps * (generator.uniform(0.3, 1.7) if uneven else 1)
    omega = 2 * math.pi / PERIOD
    values = [dc + drive * math.cos(omega * t + phase) + sense * math.sin(15 * omega * t) for t in times]
    return times, values


@pytest.mark.parametrize("uneven", [False, True])
def test_known_components(uneven):
    found = residual.components(*wave(0.12e-3, 0.05e-3, 0.3e-3, uneven=uneven), START, PERIOD)
    assert found == pytest.approx((0.12e-3, 0.05e-3, 0.3e-3), rel=2e-3, abs=2e-8)


def test_sign_of_dc_kept():
    dc, _, _ = residual.components(*wave(-0.2e-3, 0, 0), START, PERIOD)
    assert dc == pytest.approx(-0.2e-3, rel=1e-3)


def test_harmonics_not_swapped():
    _, drive, sense = residual.components(*wave(0, 0.1e-3, 0), START, PERIOD)
    assert drive == pytest.approx(0.1e-3, rel=2e-3) and sense < 1e-6


def test_window_not_covered_fails():
    times, values = wave(0, 0, 0)
    with pytest.raises(residual.ResidualError):
        residual.components(times[: len(times) // 2], values[: len(values) // 2], START, PERIOD)


@pytest.mark.parametrize("times, values", [([0, 1e-6], [0.0]), ([2e-6, 1e-6, 3e-6], [0, 0, 0])])
def test_garbled_waveform_fails(times, values):
    with pytest.raises(residual.ResidualError):
        residual.components(times, values, 0, 3e-6, least=2)
