"""records.sar: the sequence's timing and the ripple state at known times."""
import numpy as np
import pytest

from records import sar

HALF = 5e-6


def rngs():
    return np.random.default_rng(sar.LEVELS_SEED), np.random.default_rng(sar.SLEEPS_SEED)


def test_state_follows_the_edges():
    t = sar.RIPPLE_DELAY + np.array([-1e-6, 1e-6, HALF + 1e-6, 2 * HALF + 1e-6])
    assert sar.state_at(t, HALF) == ["none", "high", "low", "high"]


def test_sequence_timing():
    sources, plan, stop = sar.sequence(50, HALF, 1.8, *rngs())
    refs = [item for item in plan if item["kind"] == "reference"]
    samples = [item for item in plan if item["kind"] == "sample"]
    assert len(refs) == 2 * len(sar.GRID) and len(samples) == 50
    # references: one in each half of the ripple for every grid level, half a microsecond before an edge
    states = sar.state_at([item["opening"] + sar.DELAY for item in refs], HALF)
    for level in sar.GRID:
        assert sorted(s for item, s in zip(refs, states) if item["level"] == level) == ["high", "low"]
    # samples: the gate closes TRACK before the opening, PD falls WAKE before that and rises after it
    phi = np.array(sources["phi"].points)
    pd = np.array(sources["pd"].points)
    for item in samples:
        opening = item["opening"]
        assert np.interp(opening - sar.TRACK / 2, phi[:, 0], phi[:, 1]) == pytest.approx(1.8)
        assert np.interp(opening - sar.TRACK - 1e-9, phi[:, 0], phi[:, 1]) == pytest.approx(0)
        assert np.interp(opening - sar.TRACK - sar.WAKE + 2e-9, pd[:, 0], pd[:, 1]) == pytest.approx(0)
        assert np.interp(opening - sar.TRACK - sar.WAKE - 1e-9, pd[:, 0], pd[:, 1]) == pytest.approx(1.8)
        assert np.interp(opening + sar.SLEEP_AFTER + 2e-9, pd[:, 0], pd[:, 1]) == pytest.approx(1.8)
        assert sar.LOW <= item["level"] <= sar.HIGH
    assert stop > samples[-1]["opening"] + sar.SLEEP_AFTER
    # the input holds its level from before the wake until the opening
    inp = np.array(sources["in"].points)
    for item in samples:
        window = (inp[:, 0] > item["opening"] - sar.TRACK - sar.WAKE) & (inp[:, 0] < item["opening"] + sar.DELAY)
        assert not np.any(window)


def test_a_short_record_is_the_start_of_a_long_one():
    """the cross-check on the core runs the first acquisitions of the model's record"""
    short = sar.sequence(20, HALF, 1.8, *rngs())[1]
    long = sar.sequence(60, HALF, 1.8, *rngs())[1]
    assert [(x["level"], x["opening"]) for x in short] == [(x["level"], x["opening"]) for x in long[:len(short)]]
