"""The model bench's fitting and parsing: known answers that a factor of 2 or a swapped sign would miss,
and inputs that must fail."""
import math

import numpy as np
import pytest

from meas.wave import MeasError
from model import bench, fit

F = np.logspace(3, 9, 121)
P = dict(gm1=0.73e-3, itail=125e-6, g1=33e-6, c1=0.8e-12, tau_m=0.8e-9, cc=2.7e-12, rz_gm6=1.44, cgd6=30e-15,
         gm6=1.97e-3, g2=112e-6, c2=0.9e-12, r_nb=5.1e3, c_nb=2.5e-12, cgd7=67e-15, gm7=2.4e-3, cgd5=78e-15,
         k_t=0.83, g_nb1=-0.37e-3)
Y_LOAD = 2j * np.pi * F * 2.1e-12


def test_capacitance_known_answer():
    f = np.array([1e5, 1e6])
    assert fit.capacitance(f, 1j * 2 * np.pi * f * 2.6e-12) == pytest.approx(2.6e-12)
    assert fit.capacitance(f, -1j * 2 * np.pi * f * 2.6e-12) == pytest.approx(2.6e-12)   # the source's sign


def test_capacitance_without_reactive_current_fails():
    with pytest.raises(MeasError):
        fit.capacitance(np.array([1e6]), np.array([1e-6 + 0j]))


def test_stage1_known_answer_and_sign():
    vd = np.linspace(-0.4, 0.4, 401)
    i = fit.pair_current(vd, 0.73e-3, 125e-6, 3.4)
    gm1, itail = fit.stage1(vd, i)
    assert gm1 == pytest.approx(0.73e-3, rel=1e-3)
    assert itail == pytest.approx(125e-6, rel=0.02)
    assert fit.pair_sharpness(vd, i, 0.73e-3, 125e-6) == pytest.approx(3.4, abs=0.05)
    with pytest.raises(MeasError):
        fit.stage1(vd, -i)                                   # the meter's sign swapped


def test_stage1_short_sweep_fails():
    vd = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(MeasError):
        fit.stage1(vd, 1e-3 * vd)


def test_ekv_known_answer():
    vsg = np.linspace(0.5, 1.0, 251)
    i6 = fit.ekv_current(vsg, 0.77, 126e-6, 1.97e-3, 0.5)
    assert float(np.interp(0.77, vsg, i6)) == pytest.approx(126e-6, rel=1e-3)
    slope = (fit.ekv_current(0.771, 0.77, 126e-6, 1.97e-3, 0.5) - fit.ekv_current(0.769, 0.77, 126e-6, 1.97e-3, 0.5)) / 2e-3
    assert slope == pytest.approx(1.97e-3, rel=1e-3)
    assert fit.ekv_ic(vsg, i6, 0.77, 126e-6, 1.97e-3) == pytest.approx(0.5, rel=0.05)


def test_rz_known_answer():
    s = 2j * np.pi * F
    i = 1e-6 * np.ones_like(s)
    vo = np.zeros_like(s)
    vz = i / (s * 2.7e-12)
    v1 = vz + 730 * i
    assert fit.rz(F, v1, vz, vo, 2.7e-12) == pytest.approx(730)
    with pytest.raises(MeasError):
        fit.rz(F, vz - 730 * i, vz, vo, 2.7e-12)            # V1 and VZ swapped: a negative Rz


def synthetic_runs(p):
    """Node voltages of the model's own small-signal circuit, loop broken at INN, for the node fits."""
    s = 2j * np.pi * F
    t = fit.loop_gain(F, Y_LOAD, p)
    vo = -t
    y = s * p["cc"] / (1 + s * p["rz_gm6"] / p["gm6"] * p["cc"]) + s * p["cgd6"]
    v_nb = (s * p["cgd7"] * vo + s * p["cgd5"] * p["k_t"] / 2) / (1 / p["r_nb"] + s * (p["c_nb"] + p["cgd7"] + p["cgd5"]))
    gm1 = p["gm1"] * (1 + 1 / (1 + s * p["tau_m"])) / 2
    v1 = (gm1 + y * vo + p["g_nb1"] * v_nb) / (p["g1"] + s * p["c1"] + y)
    icc = (v1 - vo) * s * p["cc"] / (1 + s * p["rz_gm6"] / p["gm6"] * p["cc"])
    vz = vo + icc / (s * p["cc"])
    return s, vo, v1, vz, v_nb


def test_loop_gain_known_answer():
    t = fit.loop_gain(F, Y_LOAD, P)
    dc = P["gm1"] / P["g1"] * P["gm6"] / P["g2"]
    assert abs(t[0]) == pytest.approx(dc, rel=0.02)          # 1 kHz: near the DC gain
    fu, pm = fit.ugb_pm(F, t)
    assert 20e6 < fu < 45e6 and 50 < pm < 85
    doubled = fit.loop_gain(F, Y_LOAD, dict(P, gm1=2 * P["gm1"]))
    assert abs(doubled[60]) == pytest.approx(2 * abs(t[60]), rel=0.05)


def test_nb_node_known_answer():
    s, vo, v1, vz, v_nb = synthetic_runs(P)
    v_t = P["k_t"] * np.ones_like(vo) / 2
    found = fit.nb_node([(F, vo, v_t, v_nb)], P["r_nb"])
    assert found["c_nb"] == pytest.approx(P["c_nb"], rel=1e-3)
    assert found["cgd7"] == pytest.approx(P["cgd7"], rel=1e-3)
    assert found["cgd5"] == pytest.approx(P["cgd5"], rel=1e-3)


def test_node_capacitances_known_answer():
    # the node fit's V1 equation has no mirror lag: the synthetic circuit gets none
    p = dict(P, tau_m=0.0)
    s, vo, v1, vz, v_nb = synthetic_runs(p)
    i_load = Y_LOAD * vo
    found = fit.node_capacitances([(F, np.ones_like(vo), vo, v1, vz, i_load, v_nb)], p)
    for name in ("c1", "c2", "cgd6", "gm7", "g_nb1"):
        assert found[name] == pytest.approx(p[name], rel=0.01), name


def test_fit_loop_recovers_capacitances():
    # both switch states, as the bench fits them: one load alone leaves c1, c2 and tau_m interchangeable
    y_open = 2j * np.pi * F * 10e-15
    runs = [(F, fit.loop_gain(F, Y_LOAD, P), Y_LOAD), (F, fit.loop_gain(F, y_open, P), y_open)]
    start = dict(P, c1=0.5e-12, c2=0.5e-12, cgd6=10e-15, tau_m=2e-9)
    found, rms = fit.fit_loop(runs, start, ["c1", "c2", "cgd6", "tau_m"], band=(1e5, 6e7))
    assert rms < 1e-6
    for name in ("c1", "c2", "cgd6", "tau_m"):
        assert found[name] == pytest.approx(P[name], rel=1e-3), name


def test_fit_loop_needs_frequencies():
    with pytest.raises(MeasError):
        fit.fit_loop([(F, fit.loop_gain(F, Y_LOAD, P), Y_LOAD)], P, ["c1"], band=(1e10, 1e11))


def test_kdd_sign():
    assert fit.kdd(0.0, 0.73e-3, 33e-6) == 1
    # OUT rising with VDD: the part of g1 referred to VSS pulls V1 down, stage 1 must push: kdd < 1
    assert fit.kdd(2e-3, 0.73e-3, 33e-6) == pytest.approx(1 - 0.73e-3 * 2e-3 / 33e-6)
    with pytest.raises(MeasError):
        fit.kdd(math.nan, 0.73e-3, 33e-6)


def test_crossing():
    t = np.linspace(0, 1, 101)
    assert fit.crossing(t, t, 0.505, 0, "rise") == pytest.approx(0.505)
    with pytest.raises(MeasError):
        fit.crossing(t, t, 0.5, 0, "fall")


def test_marks_parse_and_garbled():
    log = "noise\n@mark v1 1.02\n@mark out 1.151042e+00\n"
    assert bench.marks(log, "deck") == {"v1": 1.02, "out": 1.151042}
    with pytest.raises(bench.BenchError):
        bench.marks("@mark v1 1.0x2\n", "deck")
    with pytest.raises(bench.BenchError):
        bench.need(bench.marks(log, "deck"), ["v1", "vdd"], "deck")


def test_cc_deck_reads_the_netlist():
    text = ".subckt sardrv_core VDD VSS INP INN OUT PD IBIAS\nX17 VZ OUT sky130_fd_pr__cap_mim_m3_1 l=36 w=36\n" \
           "C44 OUT VZ 0.114p\nC45 OUT VSS 1f\n.ends\n"
    deck = bench.cc_deck("header.spice", text)
    assert "xcc a 0 sky130_fd_pr__cap_mim_m3_1 l=36 w=36" in deck and "C44w a 0 0.114p" in deck
    assert "C45" not in deck
    with pytest.raises(bench.BenchError):
        bench.cc_deck("header.spice", text.replace("X17 VZ OUT", "X17 VZ VSS"))


def test_card_lists_every_parameter():
    p = {name: 1.0 for name in bench.ORDER}
    card = bench.card_text(p, "tt")
    assert card.count("+ ") == len(bench.ORDER) + 1 and ".model sardrv_model sardriverbuffer_va (" in card
    with pytest.raises(KeyError):
        bench.card_text({}, "tt")


UT = 8.617333e-5 * 358.15
MZ = dict(is_z=160e-6, vt0=0.545, n_z=1.35)


def mz_sweeps(**kw):
    q = dict(MZ, **kw)
    vgb, vzb = np.meshgrid(0.504 + 0.05 * np.arange(-6, 4), np.linspace(-0.3, 0.3, 121), indexing="ij")
    return vgb, vzb, fit.mz_current(vgb, vzb, UT, q["is_z"], q["vt0"], q["n_z"])


def test_mz_shape_known_answer():
    vgb, vzb, i = mz_sweeps()
    ic_z, n_z, rms = fit.mz_shape(vgb, vzb, i, 0.504, UT)
    xq = (0.504 - MZ["vt0"]) / (MZ["n_z"] * UT)
    assert ic_z == pytest.approx(float(np.logaddexp(0, xq / 2) ** 2), rel=1e-3)
    assert n_z == pytest.approx(MZ["n_z"], rel=1e-3) and rms < 1e-6
    # twice the slope factor: the same curves at half the gate's pull, a different answer
    vgb, vzb, i = mz_sweeps(n_z=2 * MZ["n_z"])
    assert fit.mz_shape(vgb, vzb, i, 0.504, UT)[1] == pytest.approx(2 * MZ["n_z"], rel=1e-3)


def test_mz_shape_wrong_sign_or_empty_fails():
    vgb, vzb, i = mz_sweeps()
    with pytest.raises(MeasError):
        fit.mz_shape(vgb, vzb, -i, 0.504, UT)               # the meter's sign not turned
    with pytest.raises(MeasError):
        fit.mz_shape(vgb[:1, :5], vzb[:1, :5], i[:1, :5], 0.504, UT)
    i_bad = i.copy()
    i_bad[3, 7] = np.nan
    with pytest.raises(MeasError):
        fit.mz_shape(vgb, vzb, i_bad, 0.504, UT)


GZ = dict(cgz1=0.37e-12, cgzz=0.30e-12, c_gz=12e-15, g_gz=72e-6, k_gz=0.7, tau_s=127e-9)


def gz_run(q):
    """GZ's voltage from its node equation, for given V1 and VZ."""
    s = 2j * np.pi * F
    v1 = 1 / (1 + s * 5e-9)
    vz = 0.3 * v1 / (1 + s * 2e-9)
    v_gz = (q["g_gz"] * q["k_gz"] / (1 + s * q["tau_s"]) * v1 + s * q["cgz1"] * v1 + s * q["cgzz"] * vz) \
        / (q["g_gz"] + s * (q["c_gz"] + q["cgz1"] + q["cgzz"]))
    return v1, vz, v_gz


def test_gz_node_known_answer():
    v1, vz, v_gz = gz_run(GZ)
    found = fit.gz_node(F, v1, vz, v_gz, GZ["cgz1"], GZ["cgzz"], low=1e4)
    for name in ("k_gz", "tau_s", "g_gz", "c_gz"):
        assert found[name] == pytest.approx(GZ[name], rel=0.02), name
    with pytest.raises(MeasError):
        fit.gz_node(F, v1, vz, 2 * v_gz, GZ["cgz1"], GZ["cgzz"], low=1e4)    # GZ read twice: more than V1's change
    with pytest.raises(MeasError):
        fit.gz_node(F, v1, vz, -v_gz, GZ["cgz1"], GZ["cgzz"], low=1e4)   # a swapped sign: a negative lag
    with pytest.raises(MeasError):
        fit.gz_node(F[F > 1e6], v1[F > 1e6], vz[F > 1e6], v_gz[F > 1e6], GZ["cgz1"], GZ["cgzz"])


def test_loop_gain_with_gz_apart_is_rz_and_cc():
    # Mz's gate coupled: the loop gain moves; with the gate's capacitances at zero it is the series Rz Cc
    apart = fit.loop_gain(F, Y_LOAD, dict(P, **dict(GZ, cgz1=0.0, cgzz=0.0)))
    assert np.allclose(apart, fit.loop_gain(F, Y_LOAD, P), rtol=1e-9)
    coupled = fit.loop_gain(F, Y_LOAD, dict(P, **GZ))
    assert not np.allclose(coupled, apart, rtol=1e-3)


def test_mz_deck_reads_the_netlist():
    text = "X6 VZ xcomp_gz V1 V1 sky130_fd_pr__nfet_01v8 w=216 l=0.5 nf=48\nC189 xcomp_gz V1 25.1f\n" \
           "C74 xcomp_gz VZ 9.8f\nC86 VDD xcomp_gz 11f\n"
    deck, wires = bench.mz_deck("header.spice", text, 1.39, 0.51)
    assert "xmz vz gz v1 v1 sky130_fd_pr__nfet_01v8 w=216 l=0.5 nf=48" in deck
    assert wires["v1"] == pytest.approx(25.1e-15) and wires["vz"] == pytest.approx(9.8e-15)
    assert deck.count("dc vzb") == len(bench.mz_gate_steps(0.51))
    with pytest.raises(bench.BenchError):
        bench.mz_deck("header.spice", text.replace("X6 VZ xcomp_gz V1 V1", "X6 VZ xcomp_gz V1 VSS"), 1.39, 0.51)


SERVO = dict(sr_s=1.8e6, h_q=0.62, dv1r0=0.050, m_r=0.039, h_b=0.039)
V_S = 2 * 1.3 * 8.617333e-5 * 300.15


def servo_wake_run(q, t_stop=2e-6, dt=0.5e-9):
    """The model servo's wake with V1 at its operating level: H from 0, dH/dt = sr_s tanh(y / v_s),
    y = V1R - V1 = replica_offset(H) (forward Euler at 0.5 ns)."""
    t = np.arange(0, t_stop, dt)
    h = np.zeros_like(t)
    for k in range(1, len(t)):
        y = fit.replica_offset(h[k - 1], q["h_q"], q["dv1r0"], q["m_r"], q["h_b"])
        h[k] = h[k - 1] + dt * q["sr_s"] * math.tanh(y / V_S)
    return t, h, fit.replica_offset(h, q["h_q"], q["dv1r0"], q["m_r"], q["h_b"])


def test_replica_offset_plateau_and_zero():
    q = SERVO
    assert fit.replica_offset(0.0, q["h_q"], q["dv1r0"], q["m_r"], q["h_b"]) == pytest.approx(q["dv1r0"], rel=1e-4)
    assert fit.replica_offset(q["h_q"], q["h_q"], q["dv1r0"], q["m_r"], q["h_b"]) == pytest.approx(0, abs=1e-12)
    assert fit.replica_offset(q["h_q"] + 0.05, q["h_q"], q["dv1r0"], q["m_r"], q["h_b"]) < 0  # M7RB pulls below


def test_servo_wake_known_answer():
    t, h, y = servo_wake_run(SERVO)
    found, rms, plateau = fit.servo_wake(t, h, y, 0.05e-6, V_S)
    assert plateau
    for name, value in SERVO.items():
        assert found[name] == pytest.approx(value, rel=0.03), name
    assert rms < 1e-5


def test_servo_wake_flags_a_late_window_and_fails_still_moving_or_swapped():
    t, h, y = servo_wake_run(SERVO)
    past = t[np.argmax(y < 0.5 * SERVO["dv1r0"])]
    assert not fit.servo_wake(t, h, y, past, V_S)[2]           # the window misses the plateau: flagged
    short = t < 0.4e-6
    with pytest.raises(MeasError):
        fit.servo_wake(t[short], h[short], y[short], 0.05e-6, V_S)   # H still on its ramp at the end
    with pytest.raises(MeasError):
        fit.servo_wake(t, h, -y, 0.05e-6, V_S)                  # V1 - V1R: the rate comes out negative


def test_servo_lag_is_the_small_signal_of_the_wake_equations():
    q = dict(SERVO)
    tau = fit.servo_lag(q, V_S)
    # linearised, dh/dt = -(sr_s / v_s) (k h + v1): V1R = -k h follows V1 with the lag v_s / (sr_s k)
    k = -(fit.replica_offset(q["h_q"] + 1e-6, q["h_q"], q["dv1r0"], q["m_r"], q["h_b"])
          - fit.replica_offset(q["h_q"] - 1e-6, q["h_q"], q["dv1r0"], q["m_r"], q["h_b"])) / 2e-6
    assert tau == pytest.approx(V_S / (q["sr_s"] * k), rel=1e-4)
    assert 30e-9 < tau < 80e-9


UT_TT = 8.617333e-5 * 300.15
BIAS = dict(is_b=14e-6, vt0=0.66, n_b=1.44)


def bias_sweep(**kw):
    q = dict(BIAS, **kw)
    v = np.linspace(0.3, 0.8, 251)
    return v, fit.diode_current(v, q["is_b"], q["vt0"], q["n_b"], UT_TT)


def test_bias_diode_known_answer():
    v, i = bias_sweep()
    keep = (i > 0.05e-6) & (i < 12e-6)
    v_q = float(np.interp(10e-6, i, v))
    ic_b, n_b, rms = fit.bias_diode(v[keep], i[keep], 10e-6, UT_TT)
    assert ic_b == pytest.approx(10e-6 / BIAS["is_b"], rel=1e-3)
    assert n_b == pytest.approx(BIAS["n_b"], rel=1e-3) and rms < 1e-6
    # the awake fraction is 1 at the pin's operating voltage and follows the diode's curve below it
    assert fit.bias_awake(v_q, v_q, ic_b, n_b, UT_TT) == pytest.approx(1)
    assert fit.bias_awake(v_q - 0.1, v_q, ic_b, n_b, UT_TT) == pytest.approx(
        float(fit.diode_current(v_q - 0.1, **BIAS, ut=UT_TT)) / 10e-6, rel=1e-3)


def test_bias_diode_short_or_reversed_fails():
    v, i = bias_sweep()
    with pytest.raises(MeasError):
        fit.bias_diode(v[(i > 1e-6) & (i < 2e-6)], i[(i > 1e-6) & (i < 2e-6)], 10e-6, UT_TT)   # a factor of 2
    with pytest.raises(MeasError):
        fit.bias_diode(v[::-1], i, 10e-6, UT_TT)                 # the voltage falls as the current rises


def test_bias_start_is_the_integral_of_the_charge():
    # forward Euler of c_w dW/dt = ibias0 (1 - a(W)) + g_w (vibias - W) from W = 0, per farad of c_w
    q = dict(ibias0=10e-6, vibias=0.629, ic_b=0.7, n_b=1.44, ut=UT_TT, g_w=1e-7)
    dt, w, t = 5.0, 0.0, 0.0                                   # s/F: some 12000 steps
    while w < 0.9 * q["vibias"]:
        a = fit.bias_awake(w, q["vibias"], q["ic_b"], q["n_b"], q["ut"])
        w += dt * (q["ibias0"] * (1 - a) + q["g_w"] * (q["vibias"] - w))
        t += dt
    assert fit.bias_start(0.9, **q) == pytest.approx(t, rel=2e-3)
    # with the conditioning conductance off, a linear charge while MB is far from its threshold
    assert fit.bias_start(0.3, **dict(q, g_w=0.0)) == pytest.approx(0.3 * q["vibias"] / q["ibias0"], rel=0.01)
    with pytest.raises(MeasError):
        fit.bias_start(1.0, **q)


GZ_DC = dict(i_r=4.8e-6, ic_r=0.4, n_z=1.36, k_mpr=0.01)


def gz_sweep(**kw):
    q = dict(GZ_DC, **kw)
    d = np.linspace(-0.3, 0.1, 81)
    return d, -fit.gz_current(d, q["i_r"], q["ic_r"], q["n_z"], UT_TT, q["k_mpr"])   # out of GZ


def test_gz_curve_known_answer_and_sign():
    d, i_out = gz_sweep()
    found, rms = fit.gz_curve(d, i_out, 0.3, GZ_DC["n_z"], UT_TT, GZ_DC["k_mpr"])
    assert found["i_r"] == pytest.approx(GZ_DC["i_r"], rel=1e-3)
    assert found["ic_r"] == pytest.approx(GZ_DC["ic_r"], rel=0.01) and rms < 1e-9
    # a diode in stronger inversion: the same pull-up, a softer pull-down
    d, i_out = gz_sweep(ic_r=4.0)
    assert fit.gz_curve(d, i_out, 0.3, GZ_DC["n_z"], UT_TT, GZ_DC["k_mpr"])[0]["ic_r"] == pytest.approx(4.0, rel=0.01)
    with pytest.raises(MeasError):
        fit.gz_curve(d, -i_out, 0.3, GZ_DC["n_z"], UT_TT, GZ_DC["k_mpr"])        # the meter's sign swapped
    with pytest.raises(MeasError):
        fit.gz_curve(d[d > -0.1], i_out[d > -0.1], 0.3, GZ_DC["n_z"], UT_TT, GZ_DC["k_mpr"])   # stops short


def test_gz_conductance_and_bound():
    q = GZ_DC
    slope = (fit.gz_current(1e-5, q["i_r"], q["ic_r"], q["n_z"], UT_TT, q["k_mpr"])
             - fit.gz_current(-1e-5, q["i_r"], q["ic_r"], q["n_z"], UT_TT, q["k_mpr"])) / 2e-5
    assert fit.gz_conductance(q["i_r"], q["ic_r"], q["n_z"], UT_TT, q["k_mpr"]) == pytest.approx(slope, rel=1e-4)
    # far below its level MPR alone pulls GZ up, with its output conductance
    far = fit.gz_current(-1.0, q["i_r"], q["ic_r"], q["n_z"], UT_TT, q["k_mpr"])
    assert far == pytest.approx(-q["i_r"] * (1 + q["k_mpr"] / (q["n_z"] * UT_TT)), rel=1e-3)


def test_gz_node_with_its_conductance_given():
    v1, vz, v_gz = gz_run(GZ)
    found = fit.gz_node(F, v1, vz, v_gz, GZ["cgz1"], GZ["cgzz"], low=1e4, g_gz=GZ["g_gz"])
    assert found["g_gz"] == GZ["g_gz"] and found["c_gz"] == pytest.approx(GZ["c_gz"], rel=0.02)
