// sardriverbuffer_va: behavioural model of the sardriverbuffer macro (unity-gain SAR ADC input driver).
//
// A Miller two-stage amplifier in unity gain, as drawn in sardrv_core:
//   stage 1  i1 = a itail x / (1 + |x|^n_pair)^(1/n_pair), x = gm1 vd / itail, vd = V(IN) + vos - V(OUT)
//            (a smooth limit at the tail current, as sharp as the pair's DC curve): M2 sinks (a itail + i1) / 2
//            from V1, the mirror returns M1's (a itail - i1) / 2 with the lag tau_m; g1 and c1 at V1
//            (referred to VDD, as the PMOS mirror's drain and M6's gate are); slew itail / cc
//   zero     Mz (Rz) from V1 to VZ in the EKV interpolation, body at V1, gate GZ: conductance gm6 / rz_gm6 at the
//            operating point, and little once V1's rise takes its gate drive away; Cc from VZ to OUT; cgd6 V1 to OUT
//   GZ       Mz's gate capacitance to V1 and VZ; MPR's current i_r against the diode Mzr (EKV, ic_r at
//            i_r) holds GZ at VDD - vgz_dd plus k_gz of V1R's change: no more than i_r pulls GZ up
//   servo    V1R is M6R's diode on the replica's current, of which M7RB's share grows exponentially with the
//            servo's output H: V1R = VDD - vsg6 - m_r ln(r0 + (1 - r0) exp((H - h_q) / h_b)), r0 = exp(-dv1r0 / m_r)
//            (dv1r0 above V1 while H is low, M7RA alone); H integrates V1R - V1 at a rate bounded by the
//            servo pair's tail, dH/dt = sr_s tanh((V1R - V1) / 2 n_s ut); in PD H is reset to 0 and V1R and
//            GZ are pulled to VDD
//   stage 2  M6: i6 = a Is L(x)^2, L(x) = ln(1 + exp(x/2)), x = x0 + (V(VDD,V1) - vsg6) / n6ut (EKV
//            interpolation, i6 = i7 and di6/dvsg = gm6 at the operating point); M7 sinks a i7 with g2,
//            so the sink current is bounded by i7 (slew i7 / CL); c2 at OUT
//   NB       M7's and M5's gate, r_nb and c_nb to VSS, cgd7 from OUT and cgd5 from the tail node, which
//            follows the input's common mode (k_t): M7 sinks gm7 v_nb more and the tail current moves in
//            proportion (a slow doublet in the small signal, a change of slew in the large); g_nb1 v_nb
//            into V1 gathers NB's other paths (replica sink, Ir, servo tail: Mz's gate)
//   supply   M6's source is VDD: a change of VDD reaches OUT through gm6 and is corrected by the loop;
//            kdd refers part of g1 to VDD's change (the pair's and mirror's unbalanced gds)
//   PD       the PD buffer's delay node R (1 awake, 0 in PD) discharges with t_pdx_rise / ln 2 while the pin
//            is high and charges with t_pdx_fall / ln 2 while it is low, so that R crosses one half t_pdx_rise
//            after the pin rises and t_pdx_fall after it falls (the buffer's RC node and its trip point); the
//            PD switches (PDX, PDXB) follow a_target = 1 - tanh step of R at one half within tau_off
//            (state A); closed (sw = 1 - A), MO and MO2 pull OUT to VSS through r_mo and MS9 VZ to VDD through
//            r_vz, and V1 is pulled to VDD (MS8); they open at once when PD falls, and the loop slews OUT
//            up from VSS
//   bias     a = A i_b / ibias0, MB's current, which every mirror copies: i_b = ibias0 F(xb) / ic_b,
//            F(x) = ln(1 + e^(x/2))^2, xb = xb0 - D / (n_b ut), F(xb0) = ic_b; D is NB's distance below
//            its level, vibias in PD (NB at VSS); as PD falls the reference alone charges NB,
//            c_w dD/dt = -(ibias0 - i_b), so the stage currents start once NB nears MB's threshold; the
//            stage currents, iq and the IBIAS sink scale with a; the servo starts from H = 0 at each
//            wake, as the core's does
//   supply current  VDD to VSS: a (iq - i7) + (1 - a) ipd, plus M6's current, which leaves through M7
//            or the load, so that a meter at VDD reads what the transistors draw
//   IBIAS    a diode-like sink, a ibias0 exp((V(IBIAS) - vibias) / vt_ibias), to VSS
//
// Continuous-time only (OpenVAF): no cross, timer, transition, idtmod or absdelay.
// Parameters per corner: model/cards/CORNER.spice, written by the model bench (model/bench.py).

`include "constants.vams"
`include "disciplines.vams"

module sardriverbuffer_va(VDD, VSS, IN, OUT, PD, IBIAS);
    inout VDD, VSS, IN, OUT, PD, IBIAS;
    electrical VDD, VSS, IN, OUT, PD, IBIAS;
    electrical V1;      // dominant node: M6's gate, the mirror's output
    electrical VZ;      // Cc's inner plate, behind Rz
    electrical GZ;      // Mz's gate
    electrical S;       // the servo's output H from its operating point h_q (1 V = 1 V on the core's H), a state
    electrical N1;      // the mirror's output current (1 V = 1 mA), a state: M3/M4's gate lags M1
    electrical NB;      // M7's and M5's gate: its change from the operating point
    electrical T;       // the pair's tail node: its change, following the input's common mode
    electrical D;       // NB's distance below its level as the bias starts (1 V = 1 V on NB; 0 awake), a state
    electrical A;       // the PD switches' state (1 V = open, awake; 0 = closed), a state
    electrical R;       // the PD buffer's delay node (1 V = awake, 0 = PD), a state

    // stage 1: the NMOS pair with its PMOS mirror
    parameter real gm1 = 0.77e-3 from (0:inf);      // S, transconductance into V1
    parameter real itail = 125e-6 from (0:inf);     // A, tail current: stage 1's largest output current
    parameter real n_pair = 2.5 from [1:20];        // 1, how sharply stage 1's current saturates at itail
    parameter real g1 = 31e-6 from (0:inf);         // S, conductance at V1
    parameter real c1 = 1.5e-12 from [0:inf);       // F, capacitance at V1 (to VDD)
    parameter real tau_m = 1e-9 from [0:inf);       // s, the mirror's pole: M3/M4's gate capacitance over gm3
    parameter real vos = 0 from (-0.1:0.1);         // V, systematic input offset (OUT - IN at vout_q)
    // compensation
    parameter real cc = 2.7e-12 from (0:inf);       // F, Miller capacitor Cc (MIM and its wiring)
    parameter real rz_gm6 = 1.4 from (0:inf);       // 1, Rz gm6: the tracking zero's ratio
    parameter real cgd6 = 0 from [0:inf);           // F, M6's gate-drain capacitance, V1 to OUT
    // Mz, the triode MOS that is Rz: body and one terminal at V1, gate GZ (EKV, as M6)
    parameter real ic_z = 0.25 from (0:inf);        // 1, Mz's inversion coefficient at the operating point
    parameter real n_z = 1.35 from [1:3];           // 1, Mz's slope factor: GZ - V1 per volt of pinch-off
    parameter real cgz1 = 0 from [0:inf);           // F, Mz's gate to V1 (and the body at V1)
    parameter real cgzz = 0 from [0:inf);           // F, Mz's gate to VZ
    parameter real c_gz = 0 from [0:inf);           // F, GZ's other capacitance (Mzr, MPR, wiring), to VDD
    parameter real vgz_dd = 0.3 from (-1:3);        // V, VDD - GZ at the operating point
    parameter real k_gz = 1 from [0:1];             // 1, GZ's share of V1R's change (Mzr's pull against MPR's)
    parameter real i_r = 5e-6 from (0:inf);         // A, MPR's current into GZ: the most that pulls GZ up
    parameter real ic_r = 1 from (0:inf);           // 1, Mzr's inversion coefficient at i_r
    // the servo: H sets M7RB's share of the replica's current, and so V1R (which GZ follows)
    parameter real sr_s = 1e6 from (0:inf);         // V/s, H's largest rate: the servo pair's tail current over CH
    parameter real h_q = 0.6 from (0:inf);          // V, H at the operating point (V1R = V1)
    parameter real dv1r0 = 0.04 from (0:inf);       // V, V1R above its operating level while H is low (M7RA alone)
    parameter real m_r = 0.04 from (0:inf);         // V, V1R's fall per e-fold of the replica's current (M6R's n ut)
    parameter real h_b = 0.04 from (0:inf);         // V, H's rise per e-fold of M7RB's current (its n ut)
    // stage 2: M6 (PMOS common source) and M7 (NMOS sink)
    parameter real gm6 = 2e-3 from (0:inf);         // S, M6's transconductance at the operating point
    parameter real i7 = 125e-6 from (0:inf);        // A, M7's current: M6's quiescent current, the sink limit
    parameter real ic6 = 0.3 from (0:inf);          // 1, M6's inversion coefficient at the operating point
    parameter real vsg6 = 0.77 from (0:inf);        // V, M6's source-gate voltage at the operating point
    parameter real g2 = 100e-6 from [0:inf);        // S, conductance at OUT
    parameter real c2 = 0.5e-12 from [0:inf);       // F, the macro's own capacitance at OUT (to VSS)
    parameter real vout_q = 1.15 from (0:inf);      // V, OUT at the operating point where g2 carries no current
    // the bias node NB: MB's diode and the mirror gates, M7's gate-drain capacitance to OUT
    parameter real r_nb = 5e3 from (0:inf);         // ohm, NB's resistance (MB's diode)
    parameter real c_nb = 3e-12 from [0:inf);       // F, NB's capacitance (the mirror gates)
    parameter real cgd7 = 60e-15 from [0:inf);      // F, M7's gate-drain capacitance, OUT to NB
    parameter real gm7 = 2e-3 from [0:inf);         // S, M7's transconductance from NB
    parameter real cgd5 = 60e-15 from [0:inf);      // F, M5's gate-drain capacitance, the tail node to NB
    parameter real k_t = 0.8 from [0:2];            // 1, the tail node's change per volt of the pair's common mode
    parameter real g_nb1 = 0 from (-1:1);           // S, current into V1 per volt of NB's change besides the pair's
    // supply feedthrough
    parameter real kdd = 1 from [-10:10];           // 1, share of g1 referred to VDD (1: all of it)
    parameter real vdd_q = 1.8 from (0:inf);        // V, VDD at the operating point (the rest of g1's reference)
    // power-down and wake-up
    parameter real t_pdx_rise = 2e-9 from (0:inf);  // s, PD pin's rise to PDX's (the PD buffer's delay)
    parameter real t_pdx_fall = 1e-9 from (0:inf);  // s, PD pin's fall to PDX's
    parameter real c_w = 1.3e-12 from (0:inf);      // F, NB's capacitance as it rises from VSS (the mirrors' gates)
    parameter real ic_b = 1 from (0:inf);           // 1, MB's inversion coefficient at ibias0
    parameter real n_b = 1.35 from [1:3];           // 1, MB's slope factor
    parameter real r_mo = 2e3 from (0:inf);         // ohm, OUT to VSS in PD: MO2 with MO, as the bench finds them
    parameter real r_vz = 10e3 from (0:inf);        // ohm, MS9's on-resistance, VZ to VDD in PD
    parameter real iq = 283e-6 from [0:inf);        // A, active supply current from VDD
    parameter real ipd = 30e-9 from [0:inf);        // A, supply current with PD high (VDD and IBIAS)
    // IBIAS pin
    parameter real ibias0 = 10e-6 from (0:inf);     // A, the pin current at vibias
    parameter real vibias = 0.63 from (0:inf);      // V, the pin voltage at ibias0
    parameter real vt_ibias = 0.06 from (0:inf);    // V, the pin voltage's rise per e-fold of current

    // model constants (the same at every corner)
    localparam real vpd_w = 0.05;   // V, width of PD's threshold
    localparam real vpd_r = 0.02;   // width of the delay node's trip point (R's unit: 1 = awake)
    localparam real tau_off = 2e-9; // s, the PD switches: NB to VSS (MS2), H to 0 (MS10), OUT, VZ and V1
    localparam real g_pd = 6e-6;    // S, V1's pull-up to VDD in PD: MS8, 0.42/4, about 150 kohm
    localparam real g_min = 1e-12;  // S, keeps the IBIAS pin defined in PD
    localparam real k_mpr = 0.01;   // MPR's output conductance over i_r / (n_z ut): it keeps GZ defined where Mzr
                                    // is off
    localparam real g_w = 1e-7;     // S, keeps D defined where MB is off; none awake or in PD once settled,
                                    // 0.6 % of ibias0 as NB starts from VSS
    localparam real g_off = 1e-6;   // S, across Mz: keeps VZ defined while Mz is off, in the operating point's search
                                    // too (a thousandth of Mz's conductance at the operating point)
    localparam real k_state = 1e-6; // A per V: scale of the state equations' currents
    localparam real n_s = 1.3;      // slope factor of the servo pair MSA/MSB (weak inversion): its range 2 n_s ut
    localparam real tau_sl = 100e-6; // s, H's leak towards h_q: the servo's finite gain (MSA's and MLB's output
                                     // resistance), some 3000; it keeps H defined in the operating point's search

    real pd_pin, dgz, lr0, xr, lr, lb0, xb0, xb, lb, v_s, r0, e_r, v1r, vgb_q, ut, lz0, xz0, isz, xgz, lzs, lzd, x1, it, a, a_target, pd_on, sw, vd, i1, rz, x0, l0, s0, n6ut, is6, x6, l6, i6, v16;

    analog begin
        // PD: the delay node R leaves 1 while the pin is above VDD/2 and returns while it is below, at the
        // rates that put its crossing of one half t_pdx_rise and t_pdx_fall after the pin's edge (the
        // equation scaled by t_pdx_fall / ln 2, so that its conductance is near k_state's); a_target is
        // 0 while R is below one half; the PD switches (PDX, PDXB) follow within tau_off, sw their closed
        // fraction
        pd_pin = 0.5 * (1 + tanh((V(PD, VSS) - 0.5 * V(VDD, VSS)) / vpd_w));
        I(R, VSS) <+ k_state * (t_pdx_fall / ln(2) * ddt(V(R, VSS)) + pd_pin * V(R, VSS) * t_pdx_fall / t_pdx_rise
                                - (1 - pd_pin) * (1 - V(R, VSS)));
        pd_on = 0.5 * (1 + tanh((0.5 - V(R, VSS)) / vpd_r));
        a_target = 1 - pd_on;
        I(A, VSS) <+ k_state * (tau_off * ddt(V(A, VSS)) + V(A, VSS) - a_target);
        sw = 1 - V(A, VSS);
        // the bias: NB's distance D below its level, MB's current i_b = a ibias0 in the EKV interpolation;
        // NB to VSS in PD (D to vibias), charged by the reference ibias0 as PD falls. a carries A too (the
        // pair's own PD switches stop stage 1), so that the operating point's search, which starts from
        // A = 0, begins from the PD state
        ut = `P_K * $temperature / `P_Q;
        lb0 = sqrt(ic_b);
        xb0 = 2 * ln(exp(lb0) - 1);
        xb = (xb0 - V(D, VSS) / (n_b * ut)) / 2;
        lb = max(xb, 0) + ln(1 + exp(-abs(xb)));    // ln(1 + e^xb), without overflow in the search
        a = V(A, VSS) * lb * lb / ic_b;
        I(D, VSS) <+ c_w * ddt(V(D, VSS)) + a_target * ibias0 * (1 - a) + g_w * (V(D, VSS) - pd_on * vibias)
                     + pd_on * c_w * (V(D, VSS) - vibias) / tau_off;

        // stage 1
        vd = V(IN, VSS) + vos - V(OUT, VSS);
        // M5 shares M7's current density, so NB's change moves the tail current by gm7 itail / i7 per volt;
        // M2 sinks half the tail current and more; M4 returns M1's half through the mirror, a tau_m later
        it = a * (itail + gm7 * itail / i7 * V(NB, VSS));
        x1 = gm1 * vd / itail;
        i1 = it * x1 / pow(1 + pow(x1 * x1 + 1e-12, 0.5 * n_pair), 1 / n_pair);
        I(N1, VSS) <+ 1e-3 * (tau_m * ddt(V(N1, VSS)) + V(N1, VSS) - 1e3 * 0.5 * (it - i1));
        I(V1, VSS) <+ 0.5 * (it + i1) - 1e-3 * V(N1, VSS);
        v16 = V(VDD, V1) - vsg6;
        I(VDD, V1) <+ a * g1 * kdd * v16;
        I(VSS, V1) <+ a * g1 * (1 - kdd) * (V(VSS, V1) + vdd_q - vsg6);
        I(VDD, V1) <+ c1 * ddt(V(VDD, V1));
        I(VDD, V1) <+ (1 - a) * g_pd * V(VDD, V1);

        // compensation: Rz, tracking 1/gm6, in series with Cc; M6's gate-drain capacitance
        // Mz in the EKV interpolation, referred to its body V1: the current from VZ to V1 is
        // is_z (F(xg) - F(xg - V(VZ,V1) / ut)), F(x) = ln(1 + e^(x/2))^2, xg = xq + (V(GZ,V1) - vgb_q) / (n_z ut);
        // at the operating point (V(VZ,V1) = 0, F(xq) = ic_z) its conductance is 1 / rz
        rz = rz_gm6 / gm6;
        lz0 = sqrt(ic_z);
        xz0 = 2 * ln(exp(lz0) - 1);
        isz = ut / (rz * lz0 * (1 - exp(-lz0)));
        vgb_q = vsg6 - vgz_dd;
        xgz = xz0 + (V(GZ, V1) - vgb_q) / (n_z * ut);
        lzs = ln(1 + limexp(xgz / 2));
        lzd = ln(1 + limexp((xgz - V(VZ, V1) / ut) / 2));
        I(VZ, V1) <+ isz * (lzs * lzs - lzd * lzd) + g_off * V(VZ, V1);
        // the servo: V1R is M6R's diode on the replica's current, M7RA's fixed part (r0 of the operating
        // current) and M7RB's, exponential in H; e_r is V1R's change from V1's level VDD - vsg6. H integrates
        // V1R - V1 at a rate bounded by the servo pair's tail current (tanh of the error over v_s), and
        // leaks towards h_q in tau_sl; in PD it is reset to 0 within ns (MS10), and V1R is pulled to VDD (MS7)
        v_s = 2 * n_s * ut;
        r0 = exp(-dv1r0 / m_r);
        e_r = -m_r * ln(r0 + (1 - r0) * limexp(V(S, VSS) / h_b));
        v1r = V(VDD, VSS) - a * (vsg6 - e_r);
        I(S, VSS) <+ k_state * (ddt(V(S, VSS)) - a * sr_s * tanh((v1r - V(V1, VSS)) / v_s) + V(S, VSS) / tau_sl + pd_on * (V(S, VSS) + h_q) / tau_off);
        // GZ: Mz's gate capacitance to V1 and VZ; held at its level VDD - vgz_dd, moved by k_gz of V1R's
        // change, and at VDD in PD (MS6), by MPR's current i_r from VDD against the diode Mzr on V1R (EKV,
        // Mz's slope factor, i_r at the level: F(xr0) = ic_r) and MPR's output conductance: little more
        // than i_r pulls GZ up once V1's fall drags it down
        I(GZ, V1) <+ cgz1 * ddt(V(GZ, V1));
        I(GZ, VZ) <+ cgzz * ddt(V(GZ, VZ));
        I(GZ, VDD) <+ c_gz * ddt(V(GZ, VDD));
        dgz = V(GZ, VDD) + a * (vgz_dd - k_gz * e_r);
        lr0 = sqrt(ic_r);
        xr = (2 * ln(exp(lr0) - 1) + dgz / (n_z * ut)) / 2;
        lr = max(xr, 0) + ln(1 + exp(-abs(xr)));    // ln(1 + e^xr), without overflow in the search
        I(GZ, VDD) <+ i_r * (lr * lr / ic_r - 1 + k_mpr * dgz / (n_z * ut));
        I(VZ, OUT) <+ cc * ddt(V(VZ, OUT));
        I(V1, OUT) <+ cgd6 * ddt(V(V1, OUT));

        // stage 2: M6 in the EKV interpolation about its operating point, M7 a bounded sink
        l0 = sqrt(ic6);
        x0 = 2 * ln(exp(l0) - 1);
        s0 = 1 - exp(-l0);
        n6ut = i7 * s0 / (l0 * gm6);
        is6 = i7 / ic6;
        x6 = x0 + v16 / n6ut;
        l6 = ln(1 + limexp(x6 / 2));
        i6 = a * is6 * l6 * l6;
        I(VDD, OUT) <+ i6;
        I(OUT, VSS) <+ a * (i7 + g2 * (V(OUT, VSS) - vout_q));
        I(OUT, VSS) <+ c2 * ddt(V(OUT, VSS));

        // NB: OUT's steps reach M7's gate through cgd7, and M7's current follows (the Miller branch at OUT)
        I(NB, VSS) <+ V(NB, VSS) / r_nb + c_nb * ddt(V(NB, VSS));
        I(OUT, NB) <+ cgd7 * ddt(V(OUT, NB));
        V(T) <+ k_t * 0.5 * (V(IN, VSS) + V(OUT, VSS));
        I(T, NB) <+ cgd5 * ddt(V(T, NB));
        I(OUT, VSS) <+ a * gm7 * V(NB, VSS);
        I(VSS, V1) <+ a * g_nb1 * V(NB, VSS);

        // PD's switches: OUT to VSS (MO), VZ to VDD (MS9); they open as PD falls
        I(OUT, VSS) <+ sw * V(OUT, VSS) / r_mo;
        I(VDD, VZ) <+ sw * V(VDD, VZ) / r_vz;

        // supply: the quiescent current besides M6's, and the power-down current
        I(VDD, VSS) <+ a * (iq - i7) + (1 - a) * ipd;

        // IBIAS: a diode-like sink while awake
        I(IBIAS, VSS) <+ a * ibias0 * limexp((V(IBIAS, VSS) - vibias) / vt_ibias) + g_min * V(IBIAS, VSS);
    end
endmodule
