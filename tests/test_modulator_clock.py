# ============================================================================
# test_modulator_clock.py  --  controller origin check of the modulator bench
# ============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import modulator  # noqa: E402
from thorel import bitstream, deck  # noqa: E402

VDD = 1.8


def clock_edge(delay):
    """CMPCLK with a 2 ns ramp that crosses mid-supply delay after count 130 of period 0."""
    start = bitstream.count_time(0, bitstream.CHARGE_COUNT) + delay - deck.EDGE / 2
    times = [0.0, start, start + deck.EDGE, start + 100e-9]
    return times, [0.0, 0.0, VDD, VDD]


def test_edge_where_the_guide_expects_it():
    modulator.check_origin(*clock_edge(modulator.CLOCK_CROSSING), VDD)


@pytest.mark.parametrize("shift", [-1e-9, 1e-9])
def test_edge_a_nanosecond_off_fails(shift):
    with pytest.raises(deck.DeckError):
        modulator.check_origin(*clock_edge(modulator.CLOCK_CROSSING + shift), VDD)


def test_analog_clock_tolerance():
    times, levels = clock_edge(modulator.CLOCK_CROSSING + 1e-9)
    modulator.check_origin(times, levels, VDD, modulator.ANALOG_CLOCK_TOLERANCE)


def test_no_edge_fails():
    with pytest.raises(deck.DeckError):
        modulator.check_origin([0.0, 1e-3], [0.0, 0.0], VDD)


def test_controller_deck_has_no_bench_clocks():
    text = "\n".join(deck.readout_transient("t", "", "", deck.mid_codes(), 2,
                                            "thorel_ctrl.vvp", logic="controller"))
    assert "thorel_ctrl.vvp" in text and "vsnsin" not in text and "d_nand" in text


def test_unknown_logic_fails():
    with pytest.raises(deck.DeckError):
        deck.readout_transient("t", "", "", deck.mid_codes(), 2, logic="nologic")
