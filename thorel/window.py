# ============================================================================
# window.py  --  integrator output window from a sweep of the outputs
# ============================================================================
"""Edges of the span where Rout holds, and the outputs' margin to them."""

import math
import pathlib
import re

ROUT_MIN = 100e6

# Largest excursion of either integrator output from the outputs' mean common
# mode that the modulator may make at each corner, about a fifth above the
# runs of commit e249714 (tt 0.096, ss_cold 0.109, ff_hot 0.224 V); the
# modulator bench holds its transistors to it (row integrator_swing)
SWING_V = {"tt": 0.12, "ss_cold": 0.13, "ff_hot": 0.26}


class WindowError(ValueError):
    """A sweep that cannot be read or that does not reach a window edge."""


def swing_v(corner):
    if corner not in SWING_V:
        raise WindowError(f"no swing allowance for corner '{corner}'")
    return SWING_V[corner]


def printed(text, name):
    """The one value that a run printed as 'name = value'."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise WindowError(f"the run printed {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise WindowError(f"unreadable {name} = {found[0]}") from None
    if not math.isfinite(value):
        raise WindowError(f"{name} is not finite")
    return value


def read_sweep(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise WindowError(f"no sweep file: {error}") from None


def points(text, count):
    """(level, Rout of IP, Rout of IN) midway between the neighbouring levels of a sweep of count levels.

    The sweep holds a header line, then the level and the current of each
    forcing source; a conductance is the difference of a current between
    neighbouring levels, which a central difference would spread over two
    steps where Rout falls by decades.
    """
    rows = []
    for line in text.splitlines()[1:]:
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WindowError(f"unreadable sweep line '{line}'") from None
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise WindowError(f"sweep line without a level and two finite currents: '{line}'")
        rows.append(values)
    if len(rows) != count:
        raise WindowError(f"{len(rows)} of {count} sweep levels written")
    rows.sort()
    if len({row[0] for row in rows}) != count:
        raise WindowError("the sweep repeats a level")
    found = []
    for below, above in zip(rows, rows[1:]):
        span = above[0] - below[0]
        conductances = [-(above[side] - below[side]) / span for side in (1, 2)]
        found.append(((below[0] + above[0]) / 2, *(math.inf if value <= 0 else 1 / value for value in conductances)))
    return found


def crossing(inside, outside):
    """Level where Rout crosses ROUT_MIN, on log Rout between two (level, Rout) points."""
    (level_in, rout_in), (level_out, rout_out) = inside, outside
    share = math.log(rout_in / ROUT_MIN) / math.log(rout_in / rout_out)
    return level_in + share * (level_out - level_in)


def edges(levels, routs, centre):
    """Lowest and highest level of the span around centre where Rout holds."""
    start = min(range(len(levels)), key=lambda index: abs(levels[index] - centre))
    if routs[start] < ROUT_MIN:
        return centre, centre
    found = []
    for step in (-1, 1):
        index = start
        while 0 <= index + step < len(levels) and routs[index + step] >= ROUT_MIN:
            index += step
        if not 0 <= index + step < len(levels):
            raise WindowError("Rout stays above 100 Mohm to the end of the sweep; widen it")
        found.append(crossing((levels[index], routs[index]), (levels[index + step], routs[index + step])))
    return tuple(found)


def margins(sweep, cm, vcm, swing):
    """Window of both outputs, and the outputs' margins to it at the part's common mode, in V and mV."""
    levels = [point[0] for point in sweep]
    lows, highs = zip(*(edges(levels, [point[side] for point in sweep], cm) for side in (1, 2)))
    low, high = max(lows), min(highs)
    return {"vcm_v": vcm, "cm_v": cm, "cm_error_mv": (cm - vcm) * 1e3,
            "window_low_v": low, "window_high_v": high,
            "margin_low_mv": (cm - swing - low) * 1e3, "margin_high_mv": (high - cm - swing) * 1e3}
