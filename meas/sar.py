"""Errors of a long SAR acquisition record.

Each sample is the held value on Cs a fixed delay after the gate opens. Its error is taken against
long-track references of the same supply state (the ripple's high or low half at the reading), at a grid
of levels, interpolated linearly to the sample's level: the gate's pedestal and the macro's static error
cancel, what is left is the acquisition's own error (wake, settling of the step, supply edges).
"""
import numpy as np

from meas.wave import MeasError

STATES = ("low", "high")


def readings(t, y, times):
    """y at each of times (linear interpolation); every time must lie inside the data."""
    t, y, times = (np.asarray(a, dtype=float) for a in (t, y, times))
    if t.ndim != 1 or t.size < 2 or y.shape != t.shape:
        raise MeasError(f"waveform needs one axis and one column of equal length, got {t.shape} and {y.shape}")
    if np.any(np.diff(t) < 0):
        raise MeasError("time decreases in the waveform")
    if times.size == 0:
        raise MeasError("no reading times")
    outside = times[(times < t[0]) | (times > t[-1])]
    if outside.size:
        raise MeasError(f"reading time {outside[0]:.6g} s is outside the data [{t[0]:.6g}, {t[-1]:.6g}] s")
    return np.interp(times, t, y)


def reference_table(levels, states, held):
    """{state: (levels ascending, held)} from the reference acquisitions; each state needs two levels
    or more, and no level twice."""
    table = {}
    for state in STATES:
        pick = [i for i, s in enumerate(states) if s == state]
        if len(pick) < 2:
            raise MeasError(f"supply state '{state}' has {len(pick)} reference(s), needs 2 or more")
        lv = np.asarray([levels[i] for i in pick], dtype=float)
        hv = np.asarray([held[i] for i in pick], dtype=float)
        order = np.argsort(lv)
        lv, hv = lv[order], hv[order]
        if np.any(np.diff(lv) <= 0):
            raise MeasError(f"supply state '{state}' has a level twice among its references")
        table[state] = (lv, hv)
    unknown = set(states) - set(STATES)
    if unknown:
        raise MeasError(f"unknown supply state '{sorted(unknown)[0]}'")
    return table


def errors(table, levels, states, held):
    """Each sample's held value less its reference at its level and supply state."""
    out = np.empty(len(levels))
    for i, (level, state, value) in enumerate(zip(levels, states, held)):
        if state not in table:
            raise MeasError(f"sample {i}: unknown supply state '{state}'")
        lv, hv = table[state]
        if not lv[0] <= level <= lv[-1]:
            raise MeasError(f"sample {i}: level {level:.6g} V is outside the references [{lv[0]:g}, {lv[-1]:g}] V")
        out[i] = value - np.interp(level, lv, hv)
    return out


def summary(err, leads, clear, band):
    """Distribution of |error|. leads: each sample's time from the last supply edge to the opening;
    clear: True where no supply edge falls near the opening (the acquire rows' condition)."""
    err, leads, clear = (np.asarray(a) for a in (err, leads, clear))
    if err.size == 0 or err.shape != leads.shape or err.shape != clear.shape:
        raise MeasError(f"need one lead and one clear flag for each of a non-empty set of errors, "
                        f"got {err.size}, {leads.size} and {clear.size}")
    err, leads, clear = err.astype(float), leads.astype(float), clear.astype(bool)
    size = np.abs(err)
    worst = int(np.argmax(size))
    over = np.flatnonzero(size > band)
    return dict(count=int(err.size),
                mean_mv=float(np.mean(err) * 1e3),
                rms_mv=float(np.sqrt(np.mean(err ** 2)) * 1e3),
                p50_mv=float(np.percentile(size, 50) * 1e3),
                p99_mv=float(np.percentile(size, 99) * 1e3),
                max_mv=float(size[worst] * 1e3),
                worst_index=worst,
                worst_lead_ns=float(leads[worst] * 1e9),
                clear_count=int(np.count_nonzero(clear)),
                clear_max_mv=float(np.max(size[clear]) * 1e3) if np.any(clear) else float("nan"),
                over_count=int(over.size),
                over_leads_ns=[float(leads[i] * 1e9) for i in over])
