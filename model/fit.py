"""The model's parameters from the transistors' block simulations: each function takes the columns that a
deck wrote and returns parameters in SI units. Errors are MeasError, naming what was missing or wrong."""
import math

import numpy as np

from meas.wave import MeasError


def _finite(name, *arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise MeasError(f"{name}: empty or non-finite data")


def _slope(x, y, x0, half):
    """Least-squares slope of y(x) over |x - x0| <= half."""
    near = np.abs(np.asarray(x) - x0) <= half
    if np.count_nonzero(near) < 3:
        raise MeasError(f"fewer than 3 points within {half:g} of {x0:g} (sweep {np.min(x):g} to {np.max(x):g})")
    return float(np.polyfit(np.asarray(x)[near], np.asarray(y)[near], 1)[0])


def capacitance(f, current, voltage=1.0):
    """C from an AC run with a source of amplitude voltage across the capacitor: I = j w C V."""
    _finite("capacitance", np.atleast_1d(f), np.atleast_1d(np.abs(current)))
    c = np.abs(np.imag(np.atleast_1d(current))) / (2 * np.pi * np.atleast_1d(f) * abs(voltage))
    if not np.all(c > 0):
        raise MeasError("capacitance: no reactive current")
    return float(np.median(c))


def stage1(vd, i_sink, span=0.3):
    """gm1 (slope at vd = 0) and itail (mean of the currents at both ends of a sweep at least span wide)
    from stage 1's DC curve: the current sunk from V1 (held at its operating point) against IN - INN."""
    vd, i_sink = np.asarray(vd), np.asarray(i_sink)
    _finite("stage 1 curve", vd, i_sink)
    if vd.min() > -span or vd.max() < span:
        raise MeasError(f"stage 1 curve: sweep {vd.min():g} to {vd.max():g} V does not reach +-{span:g} V")
    gm1 = _slope(vd, i_sink, 0.0, 5e-3)
    if gm1 <= 0:
        raise MeasError(f"stage 1 curve: gm1 = {gm1:g} S is not positive (sign of the input or the meter)")
    low, high = i_sink[np.argmin(vd)], i_sink[np.argmax(vd)]
    if not (low < 0 < high):
        raise MeasError(f"stage 1 curve: ends {low:g} and {high:g} A do not have opposite signs")
    itail = (high - low) / 2
    return gm1, itail


def pair_current(vd, gm1, itail, n_pair):
    """The model's stage 1 current: itail x / (1 + |x|^n_pair)^(1 / n_pair), x = gm1 vd / itail."""
    x = gm1 * np.asarray(vd) / itail
    return itail * x / (1 + (x * x) ** (n_pair / 2)) ** (1 / n_pair)


def pair_sharpness(vd, i_sink, gm1, itail):
    """n_pair: how sharply stage 1's current saturates at the tail current (2: algebraic, large: a clip),
    the value that best fits the DC curve for |i| up to 0.95 itail."""
    vd, i_sink = np.asarray(vd), np.asarray(i_sink)
    _finite("stage 1 curve", vd, i_sink)
    use = np.abs(i_sink) < 0.95 * itail
    grid = np.linspace(1.2, 12, 541)
    errors = [np.sum((pair_current(vd[use], gm1, itail, n) - i_sink[use]) ** 2) for n in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasError(f"stage 1 curve: the best sharpness lies at the grid's end ({grid[best]:g})")
    return float(grid[best])


def ekv_ic(vsg, i6, vsg_q, i7, gm6):
    """M6's inversion coefficient at its operating point, from its DC curve I6(Vsg): the value of ic6 for
    which the model's EKV curve through (vsg_q, i7) with slope gm6 fits log I6 best for I6 in [i7/10, 10 i7]."""
    vsg, i6 = np.asarray(vsg), np.asarray(i6)
    _finite("M6 curve", vsg, i6)
    use = (i6 > i7 / 10) & (i6 < 10 * i7)
    if np.count_nonzero(use) < 5:
        raise MeasError("M6 curve: fewer than 5 points between i7/10 and 10 i7")
    grid = np.exp(np.linspace(np.log(1e-3), np.log(100), 400))
    errors = [np.sum((np.log(ekv_current(vsg[use], vsg_q, i7, gm6, ic)) - np.log(i6[use])) ** 2) for ic in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasError(f"M6 curve: the best inversion coefficient lies at the grid's end ({grid[best]:g})")
    return float(grid[best])


def ekv_current(vsg, vsg_q, i7, gm6, ic6):
    """The model's M6 current (sardriverbuffer.va, stage 2), awake."""
    l0 = math.sqrt(ic6)
    x0 = 2 * math.log(math.exp(l0) - 1)
    n6ut = i7 * (1 - math.exp(-l0)) / (l0 * gm6)
    x = x0 + (np.asarray(vsg) - vsg_q) / n6ut
    return i7 / ic6 * np.logaddexp(0, x / 2) ** 2


def rz(f, v1, vz, vo, cc, band=(1e6, 1e7)):
    """Rz from AC node voltages: the current through Cc is j w Cc (vz - vo); the median real part of
    (v1 - vz) / that current over band."""
    f = np.asarray(f)
    sel = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(sel) < 3:
        raise MeasError(f"Rz: fewer than 3 frequencies in {band[0]:g} to {band[1]:g} Hz")
    icc = 2j * np.pi * f[sel] * cc * (np.asarray(vz)[sel] - np.asarray(vo)[sel])
    values = np.real((np.asarray(v1)[sel] - np.asarray(vz)[sel]) / icc)
    _finite("Rz", values)
    value = float(np.median(values))
    if value <= 0:
        raise MeasError(f"Rz = {value:g} ohm is not positive")
    return value


def _weighted_lstsq(columns, rhs):
    """Real unknowns of complex equations columns @ x = rhs, each equation weighted by 1 / |rhs|."""
    a = np.column_stack(columns)
    w = 1 / np.maximum(np.abs(rhs), 1e-300)
    a, rhs = a * w[:, None], rhs * w
    x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([rhs.real, rhs.imag]), rcond=None)
    return x


def nb_node(runs, r_nb, band=(1e4, 3e7)):
    """c_nb (NB's capacitance to VSS), cgd7 (M7's gate-drain capacitance, OUT to NB) and cgd5 (M5's, the
    tail node T to NB) from AC runs (each: f, vo, v_t, v_nb), given NB's resistance r_nb (MB's diode):
      v_nb / r_nb + s c_nb v_nb = s cgd7 (vo - v_nb) + s cgd5 (v_t - v_nb)"""
    rows, rhs = [], []
    for f, vo, v_t, v_nb in runs:
        f = np.asarray(f)
        sel = (f >= band[0]) & (f <= band[1])
        if np.count_nonzero(sel) < 5:
            raise MeasError(f"NB node: fewer than 5 frequencies in {band[0]:g} to {band[1]:g} Hz")
        s, vo, v_t, v_nb = 2j * np.pi * f[sel], np.asarray(vo)[sel], np.asarray(v_t)[sel], np.asarray(v_nb)[sel]
        _finite("NB node", np.abs(vo), np.abs(v_t), np.abs(v_nb))
        rows.append(np.column_stack([s * v_nb, -s * (vo - v_nb), -s * (v_t - v_nb)]))
        rhs.append(-v_nb / r_nb)
    c_nb, cgd7, cgd5 = _weighted_lstsq(np.vstack(rows).T, np.concatenate(rhs))
    if not (c_nb > 0 and cgd7 > 0 and cgd5 >= 0):
        raise MeasError(f"NB node: c_nb {c_nb:g} F, cgd7 {cgd7:g} F or cgd5 {cgd5:g} F out of range")
    return {"c_nb": float(c_nb), "cgd7": float(cgd7), "cgd5": float(cgd5)}


def node_capacitances(runs, p, band=(1e5, 2e8), gz=None):
    """c1, g_nb1, c2, cgd6 and gm7 from AC runs of the core (each run: f, vd, vo, v1, vz, i_load, v_nb,
    with vd = INN - IN and i_load the current from the core's OUT into its load), given gm1, g1, gm6, g2,
    cc and cgd7 in p. Node equations, linear in the unknowns:
      OUT: i_load = -gm6 v1 - (g2 + s c2) vo + s cc (vz - vo) + s cgd6 (v1 - vo) - gm7 v_nb - s cgd7 (vo - v_nb)
      V1:  gm1 vd + g_nb1 v_nb = (g1 + s c1) v1 + s cc (vz - vo) + s cgd6 (v1 - vo)
                                 + s cgz1 (v1 - v_gz) + s cgzz (vz - v_gz)
    the last two terms (Mz's gate, to V1 and through Mz from VZ) only with gz, GZ's voltage in each run,
    and cgz1, cgzz in p. g_nb1 gathers what NB moves at V1 besides the pair (the replica's sink and Ir)."""
    if gz is not None and len(gz) != len(runs):
        raise MeasError(f"node capacitances: {len(gz)} GZ voltages for {len(runs)} runs")
    rows2, rhs2, data = [], [], []
    for k, (f, vinn, vo, v1, vz, i_load, v_nb, *_) in enumerate(runs):
        f = np.asarray(f)
        sel = (f >= band[0]) & (f <= band[1])
        if np.count_nonzero(sel) < 5:
            raise MeasError(f"node capacitances: fewer than 5 frequencies in {band[0]:g} to {band[1]:g} Hz")
        s = 2j * np.pi * f[sel]
        vinn, vo, v1, vz, i_load, v_nb = (np.asarray(x)[sel] for x in (vinn, vo, v1, vz, i_load, v_nb))
        _finite("node capacitances", *(np.abs(x) for x in (vinn, vo, v1, vz, i_load, v_nb)))
        icc = s * p["cc"] * (vz - vo)
        rows2.append(np.column_stack([-s * vo, s * (v1 - vo), -v_nb]))
        rhs2.append(i_load - icc + p["gm6"] * v1 + p["g2"] * vo + s * p["cgd7"] * (vo - v_nb))
        i_gate = 0
        if gz is not None:
            v_gz = np.asarray(gz[k])[sel]
            _finite("node capacitances", np.abs(v_gz))
            i_gate = s * p["cgz1"] * (v1 - v_gz) + s * p["cgzz"] * (vz - v_gz)
        data.append((s, vinn, vo, v1, icc + i_gate, v_nb))
    c2, cgd6, gm7 = _weighted_lstsq(np.vstack(rows2).T, np.concatenate(rhs2))
    rows1, rhs1 = [], []
    for s, vinn, vo, v1, icc, v_nb in data:
        rows1.append(np.column_stack([-s * v1, v_nb]))
        rhs1.append(icc + s * cgd6 * (v1 - vo) - p["gm1"] * vinn + p["g1"] * v1)
    c1, g_nb1 = _weighted_lstsq(np.vstack(rows1).T, np.concatenate(rhs1))
    return {"c1": max(float(c1), 0.0), "g_nb1": float(g_nb1), "c2": max(float(c2), 0.0),
            "cgd6": max(float(cgd6), 0.0), "gm7": max(float(gm7), 0.0)}


def loop_gain(f, y_load, p):
    """The model's loop gain T = -vo / vinn, broken at INN, with the load admittance y_load at OUT.
    Unknowns v1, vz, vo, v_nb and v_gz for vinn = 1 (IN held), the tail node at k_t vinn / 2:
      V1:  (g1 + s c1 + gz + s cgd6 + s cgz1) v1 - gz vz - s cgd6 vo - g_nb1 v_nb - s cgz1 v_gz
             = gm1 (1 + 1 / (1 + s tau_m)) / 2                                 (half through the mirror)
      VZ:  -gz v1 + (gz + s cc + s cgzz) vz - s cc vo - s cgzz v_gz = 0
      OUT: (gm6 - s cgd6) v1 - s cc vz + (g2 + s (c2 + cc + cgd6 + cgd7) + y_load) vo + (gm7 - s cgd7) v_nb = 0
      NB:  -s cgd7 vo + (1 / r_nb + s (c_nb + cgd7 + cgd5)) v_nb = s cgd5 k_t / 2
      GZ:  -(s cgz1 + g_gz k_gz / (1 + s tau_s)) v1 - s cgzz vz + (g_gz + s (c_gz + cgz1 + cgzz)) v_gz = 0
    with gz = gm6 / rz_gm6 (Mz at its operating point, whose current does not move with its gate there).
    Without cgz1 and cgzz in p, GZ is apart and the rest is Rz in series with Cc."""
    s = 2j * np.pi * np.asarray(f)
    gz = p["gm6"] / p["rz_gm6"]
    cgz1, cgzz = p.get("cgz1", 0.0), p.get("cgzz", 0.0)
    g_gz, c_gz = p.get("g_gz", 1.0), p.get("c_gz", 0.0)
    servo = g_gz * p.get("k_gz", 0.0) / (1 + s * p.get("tau_s", 0.0))
    zero = np.zeros_like(s)
    a = np.empty(s.shape + (5, 5), complex)
    a[..., 0, :] = np.stack([p["g1"] + s * (p["c1"] + p["cgd6"] + cgz1) + gz, zero - gz, -s * p["cgd6"],
                             zero - p["g_nb1"], -s * cgz1], -1)
    a[..., 1, :] = np.stack([zero - gz, gz + s * (p["cc"] + cgzz), -s * p["cc"], zero, -s * cgzz], -1)
    a[..., 2, :] = np.stack([p["gm6"] - s * p["cgd6"], -s * p["cc"],
                             p["g2"] + s * (p["c2"] + p["cc"] + p["cgd6"] + p["cgd7"]) + y_load,
                             p["gm7"] - s * p["cgd7"], zero], -1)
    a[..., 3, :] = np.stack([zero, zero, -s * p["cgd7"], 1 / p["r_nb"] + s * (p["c_nb"] + p["cgd7"] + p["cgd5"]),
                             zero], -1)
    a[..., 4, :] = np.stack([-s * cgz1 - servo, -s * cgzz, zero, zero, g_gz + s * (c_gz + cgz1 + cgzz)], -1)
    b = np.stack([p["gm1"] * (1 + 1 / (1 + s * p["tau_m"])) / 2, zero, zero, s * p["cgd5"] * p["k_t"] / 2, zero], -1)
    return -np.linalg.solve(a, b[..., None])[..., 2, 0]


def mz_current(vgb, vzb, ut, is_z, vt0, n_z):
    """Mz in the EKV interpolation, referred to its body and one terminal at V1: the current from VZ to V1
    with V(GZ, V1) = vgb and V(VZ, V1) = vzb, is_z (F(xp) - F(xp - vzb / ut)), xp = (vgb - vt0) / (n_z ut),
    F(x) = ln(1 + e^(x/2))^2."""
    xp = (np.asarray(vgb) - vt0) / (n_z * ut)
    return is_z * (np.logaddexp(0, xp / 2) ** 2 - np.logaddexp(0, (xp - np.asarray(vzb) / ut) / 2) ** 2)


def _levenberg(residual, x, iterations=200, h=1e-7, tol=1e-9):
    """Least squares of a real residual vector by Levenberg-Marquardt, the Jacobian by forward differences
    of h, stopping when an accepted step is below tol in every coordinate; returns x and the residual."""
    r = residual(x)
    lam = 1e-2
    for _ in range(iterations):
        jac = np.column_stack([(residual(x + dx) - r) / h for dx in np.eye(len(x)) * h])
        jtj, jtr = jac.T @ jac, jac.T @ r
        step = np.linalg.solve(jtj + lam * np.diag(np.diag(jtj) + 1e-12), -jtr)
        trial = residual(x + step)
        if np.sum(trial ** 2) < np.sum(r ** 2):
            x, r, lam = x + step, trial, lam / 3
            if np.max(np.abs(step)) < tol:
                break
        else:
            lam *= 10
    return x, r


def mz_shape(vgb, vzb, i_zv, vgb_q, ut, least=1e-9):
    """Mz's inversion coefficient at its operating point (V(GZ, V1) = vgb_q, VZ at V1) and its slope
    factor, from DC sweeps of the device alone (vgb, vzb and the current i_zv from VZ to V1, flat arrays):
    the EKV curve (mz_current) that fits log |i| best where |i| > least and |vzb| > 2 mV.
    Returns (ic_z, n_z, rms of the log residual)."""
    vgb, vzb, i_zv = (np.asarray(x, float).ravel() for x in (vgb, vzb, i_zv))
    _finite("Mz curves", vgb, vzb, i_zv)
    use = (np.abs(i_zv) > least) & (np.abs(vzb) > 2e-3)
    if np.count_nonzero(use) < 20:
        raise MeasError("Mz curves: fewer than 20 usable points")
    if np.any(np.sign(i_zv[use]) != np.sign(vzb[use])):
        raise MeasError("Mz curves: the current does not flow from the higher terminal (sign of the meter)")
    g, z, i = vgb[use], vzb[use], i_zv[use]

    def residual(x):
        return np.log(np.abs(mz_current(g, z, ut, math.exp(x[0]), x[1], x[2])) + 1e-30) - np.log(np.abs(i))

    best = None
    for vt0 in np.linspace(vgb_q - 0.2, vgb_q + 0.2, 5):
        x, r = _levenberg(residual, np.array([math.log(1e-4), vt0, 1.3]))
        if best is None or np.sum(r ** 2) < np.sum(best[1] ** 2):
            best = (x, r)
    x, r = best
    if not 1 <= x[2] <= 3:
        raise MeasError(f"Mz curves: slope factor {x[2]:g} out of range")
    xq = (vgb_q - x[1]) / (x[2] * ut)
    return float(np.logaddexp(0, xq / 2) ** 2), float(x[2]), float(np.sqrt(np.mean(r ** 2)))


def diode_current(v, is_b, vt0, n_b, ut):
    """A diode-connected MOS in the EKV interpolation, saturated: is_b F((v - vt0) / (n_b ut)),
    F(x) = ln(1 + e^(x/2))^2."""
    return is_b * np.logaddexp(0, (np.asarray(v) - vt0) / (2 * n_b * ut)) ** 2


def bias_diode(v, i, i_q, ut, least=0.1e-6, share=0.6):
    """MB's inversion coefficient at the reference current i_q and its slope factor, from a sweep of the
    reference (v, i: the pin's voltage and current): the EKV diode (diode_current) that fits log i best
    between least and share of i_q, from weak inversion up to where the PD switch MS1's drop begins to show.
    Returns (ic_b = i_q / is_b, n_b, rms of the log residual)."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    _finite("bias diode", v, i)
    use = (i > least) & (i < share * i_q)
    if np.count_nonzero(use) < 10 or np.ptp(np.log(i[use])) < math.log(10):
        raise MeasError(f"bias diode: fewer than 10 points, or less than a factor of 10 in current, between "
                        f"{least:g} and {share * i_q:g} A")
    if np.any(np.diff(v[use][np.argsort(i[use])]) <= 0):
        raise MeasError("bias diode: the pin's voltage does not rise with its current")
    g, c = v[use], i[use]

    def residual(x):
        return np.log(diode_current(g, math.exp(x[0]), x[1], x[2], ut) + 1e-30) - np.log(c)

    best = None
    for vt0 in np.linspace(g.min(), g.max() + 0.2, 5):
        x, r = _levenberg(residual, np.array([math.log(i_q), vt0, 1.3]))
        if best is None or np.sum(r ** 2) < np.sum(best[1] ** 2):
            best = (x, r)
    x, r = best
    if not 1 <= x[2] <= 3:
        raise MeasError(f"bias diode: slope factor {x[2]:g} out of range")
    return float(i_q / math.exp(x[0])), float(x[2]), float(np.sqrt(np.mean(r ** 2)))


def bias_awake(w, vibias, ic_b, n_b, ut):
    """The model's awake fraction a at NB's level w: MB's current over its operating value,
    F(xb0 + (w - vibias) / (n_b ut)) / ic_b, F(xb0) = ic_b."""
    xb0 = 2 * math.log(math.exp(math.sqrt(ic_b)) - 1)
    return np.logaddexp(0, (xb0 + (np.asarray(w) - vibias) / (n_b * ut)) / 2) ** 2 / ic_b


def bias_start(fraction, ibias0, vibias, ic_b, n_b, ut, g_w=0.0, points=4001):
    """The model's bias start per farad of c_w: the time for NB's level W to rise from VSS to fraction of
    vibias under c_w dW/dt = ibias0 (1 - a(W)) + g_w (vibias - W), the integral of c_w dW over that
    current (s/F); g_w is the model's conditioning conductance on W."""
    if not 0 < fraction < 1:
        raise MeasError(f"bias start: fraction {fraction:g} is not between 0 and 1")
    w = np.linspace(0, fraction * vibias, points)
    a = bias_awake(w, vibias, ic_b, n_b, ut)
    if np.any(a >= 1):
        raise MeasError("bias start: MB carries ibias0 below the level")
    return float(np.trapezoid(1 / (ibias0 * (1 - a) + g_w * (vibias - w)), w))


def gz_node(f, v1, vz, v_gz, cgz1, cgzz, low=1e5, band=(1e6, 1e8), g_gz=None):
    """GZ's servo and node from an AC run of the core (the follower): below low, GZ follows V1 as
    k_gz / (1 + s tau_s) (the servo's lag); over band, its node equation, VDD at AC ground,
      g_gz (v_gz - k_gz v1 / (1 + s tau_s)) + s c_gz v_gz = -s cgz1 (v_gz - v1) - s cgzz (v_gz - vz),
    gives g_gz and c_gz, or c_gz alone where g_gz is given. Returns a dict of k_gz, tau_s, g_gz, c_gz."""
    f, v1, vz, v_gz = (np.asarray(x) for x in (f, v1, vz, v_gz))
    _finite("GZ node", f, np.abs(v1), np.abs(vz), np.abs(v_gz))
    lo = f <= low
    if np.count_nonzero(lo) < 3:
        raise MeasError(f"GZ node: fewer than 3 frequencies below {low:g} Hz")
    h = v_gz[lo] / v1[lo]
    k_gz = float(np.abs(h[0]))
    tau_s = float(np.median(np.imag(k_gz / h) / (2 * np.pi * f[lo])))
    if not (0 < k_gz <= 1.05 and tau_s > 0):
        raise MeasError(f"GZ node: GZ follows V1 by {k_gz:g} with a lag of {tau_s:g} s")
    sel = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(sel) < 5:
        raise MeasError(f"GZ node: fewer than 5 frequencies in {band[0]:g} to {band[1]:g} Hz")
    s = 2j * np.pi * f[sel]
    rhs = -s * cgz1 * (v_gz[sel] - v1[sel]) - s * cgzz * (v_gz[sel] - vz[sel])
    held = v_gz[sel] - k_gz * v1[sel] / (1 + s * tau_s)
    if g_gz is None:
        g_gz, c_gz = _weighted_lstsq([held, s * v_gz[sel]], rhs)
    else:
        c_gz, = _weighted_lstsq([s * v_gz[sel]], rhs - g_gz * held)
    if not g_gz > 0:
        raise MeasError(f"GZ node: conductance {g_gz:g} S is not positive")
    return {"k_gz": min(k_gz, 1.0), "tau_s": tau_s, "g_gz": float(g_gz), "c_gz": max(float(c_gz), 0.0)}


def gz_current(dgz, i_r, ic_r, n_z, ut, k_mpr):
    """The model's current from GZ towards VDD at dgz above GZ's level: Mzr's EKV diode, i_r at the level
    (F(xr0) = ic_r, F(x) = ln(1 + e^(x/2))^2), against MPR's current i_r and its output conductance
    k_mpr i_r / (n_z ut)."""
    xr0 = 2 * math.log(math.exp(math.sqrt(ic_r)) - 1)
    dgz = np.asarray(dgz, float)
    return i_r * (np.logaddexp(0, (xr0 + dgz / (n_z * ut)) / 2) ** 2 / ic_r - 1 + k_mpr * dgz / (n_z * ut))


def gz_conductance(i_r, ic_r, n_z, ut, k_mpr):
    """The slope of gz_current at GZ's level: i_r ((1 - e^-L) / L + k_mpr) / (n_z ut), L = sqrt(ic_r)."""
    lr = math.sqrt(ic_r)
    return i_r * ((1 - math.exp(-lr)) / lr + k_mpr) / (n_z * ut)


def gz_curve(dgz, i_out, below, n_z, ut, k_mpr, above=0.05):
    """GZ's DC curve, MPR's current against the diode Mzr, from a sweep of GZ forced about its level (dgz,
    GZ less its level; i_out, the current that leaves GZ into the forcing source; the servo holds V1R):
    i_r, MPR's current, where GZ sits below its level by below (Mzr off), and ic_r, Mzr's inversion
    coefficient at i_r, that fits the curve best up to above its level (least squares of the current).
    Returns ({"i_r", "ic_r"}, rms of the residual in A)."""
    dgz, i_out = np.asarray(dgz, float), np.asarray(i_out, float)
    _finite("GZ sweep", dgz, i_out)
    if dgz.min() > -below + 1e-3 or dgz.max() < above - 1e-3:
        raise MeasError(f"GZ sweep: {dgz.min():g} to {dgz.max():g} V about the level does not reach "
                        f"{-below:g} and {above:g} V")
    order = np.argsort(dgz)
    dgz, i_out = dgz[order], i_out[order]
    if np.any(np.diff(i_out) > 1e-9):
        raise MeasError("GZ sweep: the current out of GZ does not fall as GZ rises (sign of the meter)")
    i_low = float(np.interp(-below, dgz, i_out))
    at_level = float(np.interp(0, dgz, i_out))
    if not i_low > 0 or abs(at_level) > 0.1 * i_low:
        raise MeasError(f"GZ sweep: {i_low:g} A out of GZ {below:g} V below its level, {at_level:g} A at it")
    use = (dgz >= -below) & (dgz <= above)
    grid = np.exp(np.linspace(math.log(1e-3), math.log(1e3), 1201))

    def solve(ic_r):
        # i_out(-below) = -gz_current(-below): i_r from ic_r
        i_r = i_low / -float(gz_current(-below, 1.0, ic_r, n_z, ut, k_mpr))
        return i_r, float(np.sum((-gz_current(dgz[use], i_r, ic_r, n_z, ut, k_mpr) - i_out[use]) ** 2))

    errors = [solve(ic)[1] for ic in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasError(f"GZ sweep: the best inversion coefficient lies at the grid's end ({grid[best]:g})")
    lo, hi = math.log(grid[best - 1]), math.log(grid[best + 1])    # golden section between the neighbours
    k = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        x1, x2 = hi - k * (hi - lo), lo + k * (hi - lo)
        if solve(math.exp(x1))[1] < solve(math.exp(x2))[1]:
            hi = x2
        else:
            lo = x1
    ic_r = math.exp((lo + hi) / 2)
    i_r, error = solve(ic_r)
    return {"i_r": i_r, "ic_r": ic_r}, math.sqrt(error / np.count_nonzero(use))


def replica_offset(h, h_q, dv1r0, m_r, h_b):
    """The model's V1R less its operating level against the servo's output H: M6R's diode (m_r per e-fold)
    on the replica's current, of which M7RA carries the fixed share r0 = exp(-dv1r0 / m_r) and M7RB the rest,
    exponential in H (h_b per e-fold): -m_r ln(r0 + (1 - r0) exp((H - h_q) / h_b))."""
    r0 = math.exp(-dv1r0 / m_r)
    return -m_r * np.log(r0 + (1 - r0) * np.exp(np.minimum((np.asarray(h) - h_q) / h_b, 80)))


def servo_wake(t, h, y, after, v_s, step=2e-9):
    """The servo's large signal from the core's wake-up, where its output H starts from 0 (reset in PD) and
    V1R stands above V1 until H reaches M7RB's threshold: from time after on (V1 settled), y = V1R - V1
    against H fits replica_offset (h_q, dv1r0, m_r, h_b; Levenberg-Marquardt from nine starts), and H's rate
    fits sr_s tanh(y / v_s) (least squares), v_s the servo pair's range 2 n_s ut. The window must end with
    H settled. Returns a dict of sr_s, h_q, dv1r0, m_r, h_b, the rms of the offset's residual (V), and
    whether the window began on the plateau (y within 10 % of dv1r0; if not, dv1r0 is extrapolated: a
    core that settles late, as the planted tail fault)."""
    t, h, y = (np.asarray(x, float) for x in (t, h, y))
    _finite("servo wake", t, h, y)
    if t[-1] - after < 50 * step:
        raise MeasError(f"servo wake: fewer than {50 * step:g} s after {after:g} s")
    tu = np.arange(after, t[-1], step)
    hu, yu = np.interp(tu, t, h), np.interp(tu, t, y)
    tail = tu > tu[-1] - 0.1 * (tu[-1] - tu[0])
    if np.ptp(hu[tail]) > 0.01 * max(np.ptp(hu), 1e-3):
        raise MeasError("servo wake: H is still moving at the end of the run")

    def residual(x):
        return replica_offset(hu, *x) - yu

    best = None
    with np.errstate(invalid="ignore", over="ignore", divide="ignore"):   # trial steps through dv1r0 <= 0
        fits = [_levenberg(residual, np.array([float(np.mean(hu[tail])), float(np.max(yu)), m_r, h_b]))
                for m_r in (0.02, 0.04, 0.08) for h_b in (0.02, 0.04, 0.08)]
    for x, r in fits:
        if np.all(np.isfinite(r)) and min(x[1:]) > 0 and (best is None or np.sum(r ** 2) < np.sum(best[1] ** 2)):
            best = (x, r)
    if best is None:
        raise MeasError("servo wake: no fit of V1R's offset against H")
    (h_q, dv1r0, m_r, h_b), r = best
    rate = np.gradient(hu, tu)
    g = np.tanh(yu / v_s)
    sr_s = float(np.sum(rate * g) / np.sum(g * g))
    if not sr_s > 0:
        raise MeasError(f"servo wake: H's rate {sr_s:g} V/s is not positive")
    return {"sr_s": sr_s, "h_q": float(h_q), "dv1r0": float(dv1r0), "m_r": float(m_r), "h_b": float(h_b)}, \
        float(np.sqrt(np.mean(r ** 2))), bool(yu[0] >= 0.9 * dv1r0)


def servo_lag(p, v_s):
    """The model servo's small-signal lag: V1R follows V1 as 1 / (1 + s tau), tau = v_s / (sr_s k), k the
    slope of replica_offset at the operating point, m_r (1 - r0) / h_b."""
    k = p["m_r"] * (1 - math.exp(-p["dv1r0"] / p["m_r"])) / p["h_b"]
    return v_s / (p["sr_s"] * k)


def ugb_pm(f, t):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain, at its first fall through 0 dB."""
    f, t = np.asarray(f), np.asarray(t)
    db = 20 * np.log10(np.abs(t))
    below = np.flatnonzero((db[:-1] >= 0) & (db[1:] < 0))
    if below.size == 0:
        raise MeasError("loop gain never falls through 0 dB")
    k = int(below[0])
    fu = math.exp(np.interp(0, [db[k + 1], db[k]], np.log([f[k + 1], f[k]])))
    phase = np.unwrap(np.angle(t))
    ph = np.interp(math.log(fu), np.log([f[k], f[k + 1]]), phase[k:k + 2])
    return fu, 180 + math.degrees(ph)


def kdd(h_low, gm1, g1):
    """Share of g1 referred to VDD from the low-frequency supply gain h_low = vout / vdd (real, signed):
    with M6's gate drive referred to VDD, OUT moves by g1 (1 - kdd) / gm1 per volt of VDD."""
    if not math.isfinite(h_low):
        raise MeasError("supply gain is not finite")
    return 1 - gm1 * h_low / g1


def crossing(t, y, level, after, direction):
    """Time of the first crossing of level by y after time after, in direction "rise" or "fall"."""
    t, y = np.asarray(t), np.asarray(y)
    s = y - level
    idx = np.flatnonzero((t[:-1] >= after) & ((s[:-1] < 0) & (s[1:] >= 0) if direction == "rise"
                                              else (s[:-1] >= 0) & (s[1:] < 0)))
    if idx.size == 0:
        raise MeasError(f"no {direction} through {level:g} after {after:g} s")
    i = int(idx[0])
    return float(t[i] + (t[i + 1] - t[i]) * s[i] / (s[i] - s[i + 1]))


def fit_loop(runs, p, free, band=(1e5, 2e8), iterations=60):
    """Refines the parameters named in free (positive, fitted in log) so that the model's loop gain
    matches the transistors' in every run (each: f, t_core, y_load): Levenberg-Marquardt on the complex
    log ratio of the two loop gains (dB and phase errors alike). Returns the refined copy of p and the
    rms of the residual (nepers and radians)."""
    sel = [(np.asarray(f) >= band[0]) & (np.asarray(f) <= band[1]) for f, _, _ in runs]
    if any(np.count_nonzero(s) < 5 for s in sel):
        raise MeasError(f"loop fit: fewer than 5 frequencies in {band[0]:g} to {band[1]:g} Hz")
    data = [(np.asarray(f)[s], np.asarray(t)[s], np.asarray(y)[s]) for (f, t, y), s in zip(runs, sel)]
    for name in free:
        if not p[name] > 0:
            raise MeasError(f"loop fit: the start value of {name} ({p[name]:g}) is not positive")

    def residual(x):
        q = dict(p, **{name: math.exp(v) for name, v in zip(free, x)})
        r = np.concatenate([np.log(loop_gain(f, y, q) / t) for f, t, y in data])
        return np.concatenate([r.real, r.imag])

    x, r = _levenberg(residual, np.array([math.log(p[name]) for name in free]), iterations, h=1e-6, tol=1e-6)
    if not np.all(np.isfinite(r)):
        raise MeasError("loop fit: the residual is not finite")
    return dict(p, **{name: math.exp(v) for name, v in zip(free, x)}), float(np.sqrt(np.mean(r ** 2)))
