"""meas.sar: readings, references and the error summary of the long SAR record (known answers)."""
import numpy as np
import pytest

from meas import sar
from meas.wave import MeasError

BAND, CLEAR = 0.9e-3, 50e-9


def pedestal(level, state):
    """A level-dependent pedestal that differs between the ripple's halves."""
    return level - 2e-3 + 1e-3 * (level - 1.0) + (0.4e-3 if state == "high" else 0.0)


def grid_table():
    levels, states, held = [], [], []
    for level in (1.0, 1.1, 1.2, 1.3):
        for state in ("low", "high"):
            levels.append(level)
            states.append(state)
            held.append(pedestal(level, state))
    return sar.reference_table(levels, states, held)


def test_readings_interpolate():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 2.0, 6.0])
    assert sar.readings(t, y, [0.5, 1.5]) == pytest.approx([1.0, 4.0])


@pytest.mark.parametrize("times", [[-0.1], [2.5], []])
def test_readings_outside_or_empty_fail(times):
    with pytest.raises(MeasError):
        sar.readings([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], times)


def test_readings_garbled_fail():
    with pytest.raises(MeasError):
        sar.readings([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])
    with pytest.raises(MeasError):
        sar.readings([0.0, 1.0], [0.0, 1.0, 2.0], [0.5])


def test_pedestal_cancels_in_each_state():
    table = grid_table()
    levels = [1.05, 1.25, 1.3, 1.0]
    states = ["low", "high", "high", "low"]
    held = [pedestal(level, state) for level, state in zip(levels, states)]
    assert sar.errors(table, levels, states, held) == pytest.approx(np.zeros(4), abs=1e-12)


def test_known_error_and_its_sign():
    table = grid_table()
    err = sar.errors(table, [1.15, 1.15], ["high", "low"],
                     [pedestal(1.15, "high") + 0.5e-3, pedestal(1.15, "low") - 1.2e-3])
    assert err == pytest.approx([0.5e-3, -1.2e-3])


def test_the_wrong_state_shows_the_supply_shift():
    """a sample referred to the other half of the ripple carries the 0.4 mV between them"""
    table = grid_table()
    err = sar.errors(table, [1.2], ["low"], [pedestal(1.2, "high")])
    assert err == pytest.approx([0.4e-3])


def test_level_outside_the_references_fails():
    with pytest.raises(MeasError):
        sar.errors(grid_table(), [1.35], ["low"], [1.35])


def test_a_state_without_references_fails():
    with pytest.raises(MeasError):
        sar.reference_table([1.0, 1.3], ["low", "low"], [1.0, 1.3])
    with pytest.raises(MeasError):
        sar.reference_table([1.0, 1.0, 1.0, 1.3], ["low", "low", "high", "high"], [1, 1, 1, 1.3])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_either_order(order):
    err = np.array([0.1e-3, -1.5e-3, 1.0e-3, 0.2e-3])[::order]
    leads = np.array([5e-6, 20e-9, 100e-9, 3e-6])[::order]
    found = sar.summary(err, leads, leads >= CLEAR, BAND)
    assert found["max_mv"] == pytest.approx(1.5)
    assert found["worst_lead_ns"] == pytest.approx(20)
    assert found["clear_max_mv"] == pytest.approx(1.0)
    assert found["over_count"] == 2
    assert sorted(found["over_leads_ns"]) == pytest.approx([20, 100])
    assert found["clear_count"] == 3
    assert found["mean_mv"] == pytest.approx(-0.05)


def test_summary_needs_matching_inputs():
    with pytest.raises(MeasError):
        sar.summary([], [], [], BAND)
    with pytest.raises(MeasError):
        sar.summary([1e-3, 2e-3], [1e-6], [True], BAND)
    with pytest.raises(MeasError):
        sar.summary([1e-3, 2e-3], [1e-6, 2e-6], [True], BAND)


def test_summary_clear_follows_the_flags_not_the_leads():
    """a sample with a long lead but flagged (an edge just after the opening) is not clear"""
    found = sar.summary([2e-3, 0.1e-3], [4.99e-6, 1e-6], [False, True], BAND)
    assert found["clear_max_mv"] == pytest.approx(0.1)
    assert found["clear_count"] == 1
