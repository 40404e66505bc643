# ============================================================================
# test_window.py  --  integrator window from a sweep of the outputs
# ============================================================================
import pathlib

import pytest

from thorel import window

CASE = pathlib.Path(__file__).parent / "cases" / "window_sweep.txt"
LEVELS = 21
# log-Rout share of a 50 mV step from 1 Gohm to 1 Mohm
SHARE = 1 / 3


def test_known_window():
    sweep = window.points(CASE.read_text(), LEVELS)
    result = window.margins(sweep, 0.9, 0.88, 0.12)
    # IN's edges are the inner ones
    assert result["window_low_v"] == pytest.approx(0.575 - SHARE * 0.05)
    assert result["window_high_v"] == pytest.approx(1.225 + SHARE * 0.05)
    assert result["margin_low_mv"] == pytest.approx(result["margin_high_mv"])
    assert result["margin_low_mv"] == pytest.approx((0.9 - 0.12 - 0.575 + SHARE * 0.05) * 1e3)
    assert result["cm_error_mv"] == pytest.approx(20.0)


def test_midway_levels():
    sweep = window.points(CASE.read_text(), LEVELS)
    assert len(sweep) == LEVELS - 1
    assert sweep[0][0] == pytest.approx(0.425) and sweep[-1][0] == pytest.approx(1.375)
    assert sweep[0][1] == pytest.approx(1e6) and sweep[10][1] == pytest.approx(1e9)


def test_either_order():
    lines = CASE.read_text().splitlines()
    reordered = "\n".join(lines[:1] + lines[:0:-1])
    assert window.points(reordered, LEVELS) == window.points(CASE.read_text(), LEVELS)


def test_garbled_line():
    text = CASE.read_text().replace(" 0.90 ", " 0.9x ")
    with pytest.raises(window.WindowError):
        window.points(text, LEVELS)


def test_missing_level():
    with pytest.raises(window.WindowError):
        window.points(CASE.read_text(), LEVELS + 1)


def test_printed_once():
    assert window.printed("cm_v = 0.91\nother = 2\n", "cm_v") == pytest.approx(0.91)
    with pytest.raises(window.WindowError):
        window.printed("cm_v = 0.91\ncm_v = 0.92\n", "cm_v")
    with pytest.raises(window.WindowError):
        window.printed("cm_v = nan\n", "cm_v")


def test_closed_window():
    sweep = [(level, 5e7, 5e7) for level, _, _ in window.points(CASE.read_text(), LEVELS)]
    result = window.margins(sweep, 0.9, 0.88, 0.12)
    assert result["margin_low_mv"] == pytest.approx(-120.0)


def test_edge_beyond_sweep():
    sweep = [(level, 1e9, 1e9) for level in (0.5, 0.6, 0.7)]
    with pytest.raises(window.WindowError):
        window.margins(sweep, 0.6, 0.6, 0.05)


def test_unknown_corner():
    with pytest.raises(window.WindowError):
        window.swing_v("no_such_corner")
