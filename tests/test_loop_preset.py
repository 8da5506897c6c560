# ------------------------------------------------------------------------------
# test_loop_preset.py    open-loop preset of the loop bench and its lock decks
# ------------------------------------------------------------------------------

import threading

import pytest

from benches import loop
from benches.measure import MeasureError
from model import blocks


class FakeCorner:
    name = "tt"


def fake_benches(monkeypatch, frequencies):
    """free_running gives the listed frequencies in turn; lock_point gives its vi and prefix."""
    opened, locked = [], []
    guard = threading.Lock()

    def free_running(corner, name, band, vi):
        with guard:
            opened.append((name, band, round(vi, 6)))
            return {"f": frequencies[len(opened) - 1]}

    def lock_point(corner, vi, scale=1.0, prefix="path", centre=None, workers=2):
        with guard:
            locked.append((round(vi, 6), prefix))
        return {"lock": vi * 1e-9, "prefix": prefix}

    monkeypatch.setattr(loop, "free_running", free_running)
    monkeypatch.setattr(blocks, "lock_point", lock_point)
    return opened, locked


def test_a_guess_that_holds_takes_one_run_and_the_lock_decks_at_its_vi(monkeypatch):
    band, vi = loop.GUESS["tt"]
    opened, locked = fake_benches(monkeypatch, [loop.F_TARGET * (1 + 40e-6)])
    found_band, found_vi, run, lock, runs = loop.preset(FakeCorner())
    assert (found_band, found_vi, runs) == (band, vi, 1)
    assert opened == [("preset0", band, round(vi, 6))]
    assert locked == [(round(vi, 6), "path")]
    assert lock["lock"] == pytest.approx(vi * 1e-9)


def test_a_guess_that_misses_is_corrected_and_locked_again_at_the_new_vi(monkeypatch):
    band, vi = loop.GUESS["tt"]
    # 177 ppm slow, as the guess of an earlier design read: vi goes up by the error over KVI
    slow = loop.F_TARGET * (1 - 177e-6)
    opened, locked = fake_benches(monkeypatch, [slow, loop.F_TARGET * (1 - 1e-6)])
    found_band, found_vi, run, lock, runs = loop.preset(FakeCorner())
    expected = vi + 177e-6 * loop.F_TARGET / loop.KVI
    assert runs == 2 and found_band == band
    assert found_vi == pytest.approx(expected, abs=1e-6)
    assert [name for name, _, _ in opened] == ["preset0", "preset1"]
    assert sorted(locked) == sorted([(round(vi, 6), "path"), (round(expected, 6), "path_preset1")])
    assert lock == {"lock": pytest.approx(expected * 1e-9), "prefix": "path_preset1"}


def test_a_second_run_still_far_off_fails(monkeypatch):
    fake_benches(monkeypatch, [loop.F_TARGET * (1 - 177e-6), loop.F_TARGET * (1 + 250e-6)])
    with pytest.raises(MeasureError):
        loop.preset(FakeCorner())
