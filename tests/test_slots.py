# ============================================================================
# test_slots.py  --  memory slots of the ngspice runs
# ============================================================================
import threading
import time

import pytest

from thorel import deck


def test_slot_count_from_memory():
    assert deck.slot_count(23.4) == 24
    assert deck.slot_count(8.0) == 8
    assert deck.slot_count(0.5) == 1


def test_slot_count_refuses_no_memory():
    with pytest.raises(deck.DeckError):
        deck.slot_count(0)


def test_memory_from_meminfo(tmp_path):
    info = tmp_path / "meminfo"
    info.write_text("MemTotal:       24000000 kB\nMemFree:         1000000 kB\n")
    assert deck.memory_gb(info) == pytest.approx(24.0)


def test_memory_garbled_or_missing(tmp_path):
    info = tmp_path / "meminfo"
    info.write_text("MemFree: 1000000 kB\n")
    with pytest.raises(deck.DeckError):
        deck.memory_gb(info)
    with pytest.raises(deck.DeckError):
        deck.memory_gb(tmp_path / "absent")


def test_second_run_waits_for_the_one_slot(tmp_path):
    order = []

    def second():
        with deck.memory_slot(count=1, folder=tmp_path, poll=0.01):
            order.append("second")

    with deck.memory_slot(count=1, folder=tmp_path, poll=0.01) as index:
        assert index == 0
        waiting = threading.Thread(target=second)
        waiting.start()
        time.sleep(0.2)
        order.append("first done")
    waiting.join(timeout=5)
    assert order == ["first done", "second"]


def test_two_slots_run_together(tmp_path):
    with deck.memory_slot(count=2, folder=tmp_path) as first:
        with deck.memory_slot(count=2, folder=tmp_path) as second:
            assert {first, second} == {0, 1}
