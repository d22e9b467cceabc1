# ==============================================================================
# test_threads.py    thread count of a bench
# ==============================================================================

import pytest

from hurdlerx import threads


def test_count_is_the_cores_handed_out(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "3")
    assert threads() == 3


def test_one_thread_by_default(monkeypatch):
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    assert threads() == 1


@pytest.mark.parametrize("text", ["", "two", "1.5", "0", "-2"])
def test_garbled_count_fails(monkeypatch, text):
    monkeypatch.setenv("OMP_NUM_THREADS", text)
    with pytest.raises(ValueError):
        threads()
