# The behavioural model

model/sardriverbuffer.va is a continuous-time Verilog-A model of the macro, `module
sardriverbuffer_va(VDD, VSS, IN, OUT, PD, IBIAS)`, compiled by OpenVAF (`make model`, to
build/model/sardriverbuffer.osdi). Its parameters come from simulations of the extracted core at each
corner, made by the model bench (model/bench.py, the command bench `model` of
signoff/sardriverbuffer.toml), which writes one card a corner; `make model-cards` copies them to
model/cards/CORNER.spice. A deck uses it as

```
.include model/cards/tt.spice
Nbuf vdd vss in out pd ibias sardrv_model
```

with the .osdi loaded (signoff loads it in every run through `[spice] osdi`).

## Equations

Voltages are from VSS unless two nodes are named; a is the awake fraction (1 awake, 0 in PD).

| part | equation | transistors it stands for |
|---|---|---|
| input | vd = V(IN) + vos - V(OUT) | M1/M2 with OUT on INN, the systematic offset |
| tail | it = a itail (1 + gm7 / i7 v_nb) | M5, at M7's current density, on NB |
| stage 1 | i1 = it x / (1 + \|x\|^n_pair)^(1/n_pair), x = gm1 vd / itail | the pair's DC curve, saturating at the tail current (slew it / cc) |
| mirror | M2 sinks (it + i1) / 2 from V1; M4 returns (it - i1) / 2 through a first-order lag tau_m | M1, M3/M4 and N1's capacitance |
| V1 | a g1 kdd (V(VDD,V1) - vsg6) from VDD, a g1 (1 - kdd) (vdd_q - vsg6 - V(V1)) from VSS, c1 to VDD | M4's and M2's output conductance, M6's gate |
| zero | Mz from VZ to V1: i_z = is_z (F(xg) - F(xg - V(VZ,V1) / ut)), F(x) = ln(1 + e^(x/2))^2, xg = xq + (V(GZ,V1) - vgb_q) / (n_z ut), vgb_q = vsg6 - vgz_dd, F(xq) = ic_z, is_z such that its conductance at V(VZ,V1) = 0 is gm6 / rz_gm6; cc from VZ to OUT, cgd6 from V1 to OUT | Mz (body and one terminal at V1, tracking 1/gm6 at the operating point, and far from linear on a large swing: V1's rise takes its gate drive away), Cc, M6's gate-drain capacitance |
| GZ | cgz1 from GZ to V1, cgzz from GZ to VZ, c_gz to VDD; g_gz (V(GZ) - V(VDD) + a (vgz_dd - k_gz e_r)) from GZ | Mz's gate capacitance; MPR from VDD and the diode Mzr on V1R, of which GZ follows the share k_gz; MS6 pulls GZ to VDD in PD |
| replica | e_r = -m_r ln(r0 + (1 - r0) e^((H - h_q) / h_b)), r0 = e^(-dv1r0 / m_r); V1R = V(VDD) - a (vsg6 - e_r) | M6R's diode on the replica's current: M7RA's fixed share r0, M7RB's exponential in the servo's output H; V1R stands dv1r0 above V1 while H is low; MS7 pulls V1R to VDD in PD |
| servo | dH/dt = a sr_s tanh((V1R - V(V1)) / v_s) - (H - h_q) / 100 us, v_s = 2 n_s ut, n_s = 1.3; H falls to 0 within 2 ns in PD | MSA/MSB charging CH, the pair's current bounded by its tail (weak inversion); its finite gain; MS10 |
| M6 | i6 = a (i7 / ic6) L(x)^2, L(x) = ln(1 + e^(x/2)), x = x0 + (V(VDD,V1) - vsg6) / n6ut; x0 and n6ut such that i6 = i7 and di6/dVsg = gm6 at the operating point | M6 in the EKV interpolation (weak inversion by design) |
| M7 | a (i7 + g2 (V(OUT) - vout_q) + gm7 v_nb) from OUT, c2 at OUT | M7: the sink current is bounded near i7 (slew i7 / CL) |
| NB | v_nb / r_nb + c_nb dv_nb/dt = cgd7 d(V(OUT) - v_nb)/dt + cgd5 d(v_t - v_nb)/dt, v_t = k_t (V(IN) + V(OUT)) / 2 | MB's diode, the mirror gates on NB, M7's and M5's gate-drain capacitances, the tail node following the input's common mode |
| NB to V1 | a g_nb1 v_nb into V1 | NB's other paths to the dominant node: the replica's sink M7RA, Ir and the servo's tail from PB, which reach Mz's gate |
| PD | tau_wake da/dt = a_target - a, a_target = 1 - (1 + tanh((V(PD) - V(VDD)/2) / 0.05 V)) / 2 | the bias's start |
| hold | h rises towards 2 with (ln 2 / t_hold) (2 - h) while awake, falls to 0 within 2 ns in PD; OUT to IN through r_hold, VZ to V1 through 1 kohm, both times (1 - tanh((h - 1) / 0.05)) / 2 | the hold gate MT1/MT2 and MZ1/MZ2 (4/0.15 each, VZ to V1), released t_hold after PD falls (DL, HX) |
| PD pull-up | (1 - a) 6 uS from VDD to V1 | MS8 (0.42/4, about 150 kohm) |
| supply | a (iq - i7) + (1 - a) ipd from VDD to VSS, besides i6 | the quiescent current; M6's current leaves through M7 or the load |
| IBIAS | a ibias0 exp((V(IBIAS) - vibias) / vt_ibias) + 1 pS V(IBIAS) to VSS | MB's diode through MS1 |

The supply's feedthrough is structural: M6's gate drive is V(VDD,V1), so a change of VDD reaches OUT
through gm6 unless V1 follows it, and the loop corrects what does reach it. The share kdd of g1 that
is referred to VDD sets the low-frequency supply gain, g1 (1 - kdd) / gm1 volts at OUT per volt of VDD.

## How each parameter is extracted

Every deck includes $SIGNOFF_HEADER (the corner's models) and $SIGNOFF_NETLIST (the extracted core), and
the fixture (benches/fixture.spice) where the core is in its bench setting. The operating point is at
IN = 1.15 V, the offset bench's level.

| parameter | simulation (deck in $SIGNOFF_DIR) | how |
|---|---|---|
| cc | cc.sp: the core's MIM instance between VZ and OUT and the extracted wiring capacitance between them, alone, AC | imaginary current over w |
| vos, vout_q, vdd_q, vsg6 | dc.sp: op, loop closed | OUT - IN, OUT, VDD, VDD - V1 |
| ibias0, vibias, vt_ibias, r_nb | dc.sp: op at 10 and 12 uA of the fixture's reference | the pin's current and voltage; dV / d ln I; dV / dI |
| gm1, itail, n_pair | dc.sp: V1 and OUT held at the operating point, INN at OUT's level, IN swept 0.4 V each way | slope at vd = 0; half the span of the two ends; the sharpness that fits the curve best |
| i7, gm6, g1, ic6 | dc.sp: V1 swept from 0.4 V below its level to VDD | OUT's current with M6 off; its slope; V1's current's slope; the EKV curve that fits log i6 best between i7/10 and 10 i7 |
| g2 | dc.sp: OUT swept 20 mV each way | slope |
| k_t | ac.sp: the follower, AC on IN | the tail node's gain at 1 kHz |
| c_nb, cgd7, cgd5 | ac.sp: loop broken at INN (switch closed, open) and the follower | least squares of NB's node equation, r_nb known |
| rz_gm6 | ac.sp, loop broken, switch closed | Re (V1 - VZ) / (j w cc (VZ - OUT)), median over 1 to 10 MHz, times gm6 |
| vgz_dd | dc.sp: op, loop closed | VDD - GZ |
| ic_z, n_z | mz.sp: the core's Mz instance alone, V1 at its operating point, V(VZ,V1) swept 0.3 V each way at ten V(GZ,V1) from 0.3 V below its operating point to 0.15 V above | the EKV curve that fits log i_z best (Levenberg-Marquardt from five starts of the threshold), ut = kT/q at the corner's .temp |
| cgz1, cgzz | mz.sp: the same instance, AC on GZ at the operating point | imaginary current in V1's and VZ's sources over w, plus the extracted wiring capacitance between GZ and each net |
| k_gz | ac.sp, the follower | GZ / V1 below 100 kHz: its magnitude (and the core's lag tau_s from Im(k_gz V1 / GZ) / w, printed beside the model's v_s / (sr_s k), k the slope of e_r at h_q) |
| g_gz, c_gz | ac.sp, the follower | least squares of GZ's node equation over 1 to 100 MHz, with the core's lag |
| h_q, dv1r0, m_r, h_b, sr_s | wake_t.sp (below): H, V1R and V1 from 100 ns after the hold's release to the end | V1R - V1 against H fits e_r (Levenberg-Marquardt from nine starts); H's rate fits sr_s tanh((V1R - V1) / v_s) (least squares); a window that begins past V1R's plateau is printed as such |
| c2, cgd6, gm7; c1, g_nb1 | ac.sp, all three runs | least squares of OUT's and V1's node equations, V1's with Mz's gate capacitances and GZ's measured voltage (start values) |
| c1, c2, cgd6, tau_m | ac.sp, loop broken, switch closed and open | Levenberg-Marquardt on the log ratio of the model's loop gain (V1, VZ, OUT, NB and GZ, the servo with the model's own lag) to the core's, 0.1 to 60 MHz; the two switch states together make them unique |
| kdd | the psrr bench's deck on the core, IN = 1.15 V | the supply gain at 1 kHz |
| r_hold, ipd, iq, tau_wake, t_hold | wake_t.sp: PD high from the start, 10 uA into OUT in PD, PD falls at 1.5 us | (OUT - IN) / 10 uA; VDD and IBIAS current in PD; VDD current 1.5 us after; NB's 63 % rise after PD's 50 %; HX's fall through VDD/2 |

The bench then runs benches/step.spice (its sources, fixture and ripple timing, with the includes and,
on the model, the instance replaced) on the core and on the model, measures both with meas.settle's
step settings, and prints settle_err_pct = 100 |model - core| / core of the worse edge. It runs the psrr
bench's deck and the wake bench's sources on the model (model_psrr_100k_db, model_wake_us), and prints a
few parameters. Comparisons that are not figures go to the log as lines starting with '#'. Any failed
simulation or measurement stops it with a non-zero exit, and the card is written only after every run
has succeeded. A corner takes about 50 s.

## Parameters at each corner

From `make model-cards` on commit 1986f03, the cards in model/cards/ (model bench on the extracted core,
`signoff sim signoff/sardriverbuffer.toml model --corner C`); SI units. The earlier runs of the same
model and fits on commits cba5027 (tt, ss_cold) and a01d522 (ss_hot, ff_hot) gave the same values in
every digit shown here (the cards differ only in ipd's sixth digit).

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1 | 0.000729642 | 0.000797576 | 0.000647192 | 0.000685945 |
| itail | 0.000125052 | 0.000123551 | 0.000125616 | 0.000125061 |
| n_pair | 3.4 | 3.48 | 3.46 | 3.3 |
| g1 | 3.30212e-05 | 4.09785e-05 | 3.32936e-05 | 3.19804e-05 |
| c1 | 7.13168e-13 | 8.43114e-13 | 7.15299e-13 | 9.49955e-13 |
| tau_m | 9.05863e-10 | 7.46693e-10 | 9.93572e-10 | 1.04535e-09 |
| vos | 0.00123 | 0.00027 | 0.00027 | 0.0028 |
| cc | 2.72764e-12 | 3.04355e-12 | 3.04355e-12 | 2.42793e-12 |
| rz_gm6 | 1.44089 | 1.60141 | 1.41789 | 1.62695 |
| cgd6 | 1.14982e-13 | 1.22196e-13 | 1.04458e-13 | 1.08539e-13 |
| ic_z | 0.344457 | 0.473785 | 0.29242 | 0.240421 |
| n_z | 1.35646 | 1.38486 | 1.34356 | 1.34648 |
| cgz1 | 3.7964e-13 | 3.89608e-13 | 3.73077e-13 | 3.71439e-13 |
| cgzz | 3.1641e-13 | 3.33039e-13 | 3.06474e-13 | 3.02271e-13 |
| c_gz | 2.02453e-13 | 5.09421e-14 | 2.42501e-13 | 1.10233e-14 |
| g_gz | 7.48631e-05 | 7.23347e-05 | 7.00874e-05 | 7.27771e-05 |
| vgz_dd | 0.18898 | 0.3199 | 0.1377 | 0.06611 |
| k_gz | 0.974057 | 0.980275 | 0.951761 | 0.70454 |
| sr_s | 1.81519e+06 | 1.64344e+06 | 1.75037e+06 | 2.21258e+06 |
| h_q | 0.624547 | 0.708505 | 0.61113 | 0.518592 |
| dv1r0 | 0.0501747 | 0.0601123 | 0.057104 | 0.0202103 |
| m_r | 0.0388722 | 0.0258402 | 0.0516354 | 0.0526118 |
| h_b | 0.0394286 | 0.0311577 | 0.0466849 | 0.0485219 |
| gm6 | 0.00197308 | 0.00252039 | 0.00168895 | 0.00167084 |
| i7 | 0.000125913 | 0.00012623 | 0.000125666 | 0.00012586 |
| ic6 | 0.0239027 | 0.0695193 | 0.0318977 | 0.0146357 |
| vsg6 | 0.76885 | 0.968899 | 0.69003 | 0.57634 |
| g2 | 0.000111738 | 0.000119648 | 8.80074e-05 | 0.00011952 |
| c2 | 7.3878e-13 | 7.65964e-13 | 8.13032e-13 | 5.18812e-13 |
| vout_q | 1.15123 | 1.15027 | 1.15027 | 1.1528 |
| r_nb | 5148.87 | 7634.87 | 6266.17 | 5627.73 |
| c_nb | 2.53221e-12 | 1.53653e-12 | 2.31127e-12 | 2.54502e-12 |
| cgd7 | 6.65273e-14 | 3.80733e-14 | 6.03628e-14 | 7.00317e-14 |
| gm7 | 0.00238971 | 0.00276152 | 0.00211399 | 0.00212868 |
| cgd5 | 7.8063e-14 | 4.57535e-14 | 7.19635e-14 | 8.11529e-14 |
| k_t | 0.826656 | 0.818054 | 0.823717 | 0.830672 |
| g_nb1 | -0.000326158 | -0.000419542 | -0.000273525 | -0.000296954 |
| kdd | 0.956238 | 0.963975 | 0.955831 | 0.941557 |
| vdd_q | 1.78972 | 1.60971 | 1.60972 | 1.96972 |
| tau_wake | 9.7763e-09 | 1.66106e-08 | 1.45009e-08 | 7.1116e-09 |
| t_hold | 1.05441e-07 | 1.45727e-07 | 1.23195e-07 | 8.40091e-08 |
| r_hold | 488.27 | 541.474 | 595.955 | 371.773 |
| iq | 0.000283378 | 0.000286479 | 0.000284209 | 0.000279883 |
| ipd | 1.44157e-10 | 3.54171e-11 | 1.42222e-09 | 3.14336e-08 |
| ibias0 | 9.96974e-06 | 9.92309e-06 | 9.9472e-06 | 1.0008e-05 |
| vibias | 0.629152 | 0.69769 | 0.61553 | 0.580592 |
| vt_ibias | 0.0562917 | 0.0830745 | 0.0683421 | 0.0617625 |

## The model against the extracted core

Same runs (`make model-cards` on 1986f03, extracted core; the model bench in the signoff run of
signoff/sardriverbuffer.toml on commit 1813b5e printed the same settle_err_pct, settling, PSRR and
wake figures). Settling is the step bench's (0.3 V at
Cs to 0.9 mV, from the input edge's 50 %), rise and fall edge; the figure is the worse edge of each.

| corner | core settle_ns (rise, fall) | model model_settle_ns (rise, fall) | settle_err_pct | loop, switch closed: core / model | psrr_100k, worst level: core / model | model_wake_us |
|---|---|---|---|---|---|---|
| tt | 63.47 (41.85, 63.47) | 59.63 (46.12, 59.63) | 6.1 | 32.5 MHz 66.0 deg / 31.3 MHz 68.2 deg | 49.4 / 50.0 dB | 0.116 |
| ss_cold | 61.12 (38.34, 61.12) | 62.65 (43.30, 62.65) | 2.5 | 32.8 MHz 71.9 deg / 32.0 MHz 73.3 deg | 46.1 / 50.1 dB | 0.138 |
| ss_hot | 70.06 (48.34, 70.06) | 64.91 (52.84, 64.91) | 7.3 | 26.0 MHz 67.4 deg / 25.1 MHz 69.0 deg | 47.0 / 48.3 dB | 0.135 |
| ff_hot | 61.89 (32.25, 61.89) | 61.40 (48.37, 61.40) | 0.8 | 33.1 MHz 65.0 deg / 32.0 MHz 67.2 deg | 48.4 / 48.9 dB | 0.104 |

The wake bench on the core gives 0.117, 0.155, 0.142 and 0.098 us (README, Results). The core's PSRR
column is the psrr bench's deck run by the model bench on the core.

The figure is the worse edge, which is the fall at every corner, and there the model is within 8 %.
The model's rising edge settles later than the core's: by 4 to 5 ns at tt, ss_cold and ss_hot, and by
16 ns at ff_hot (48.3 against 32.3 ns), where the core's rise ends on a plateau of 0.8 to 0.9 mV
between 30 and 40 ns, just inside the 0.9 mV band: the same deck run by ngspice without signoff's
.spiceinit (ngbehavior=hsa) reads 29.4 ns. The model's wake follows the core's within 6 ns at tt,
ss_hot and ff_hot and is 17 ns early at ss_cold; the servo's wake (H from 0, V1R on its plateau until
H reaches M7RB's threshold) is in section "The servo's wake" below.

doc/model_step.png (the step at ff_hot) and doc/model_wake.png (the wake bench at ff_hot, the core from
`signoff sim signoff/sardriverbuffer.toml wake --corner ff_hot` on commit cba5027, the same core) come from `python3 -m
model.plot build/model-cards/ff_hot/spec/model/ff_hot build/w/wake_ff/spec/wake/ff_hot --corner ff_hot`.

![step](model_step.png)
![wake](model_wake.png)

## The servo's wake

The core's servo wakes in two phases (wake bench at tt, extracted, inner nets saved): within 50 ns of
PD's fall V1R drops from VDD onto a plateau 40 mV above V1 (M7RA alone carries the replica's sink), while
the servo's output H, reset to 0 in PD, ramps at about 1 V/us; 500 ns after the wake H reaches M7RB's
threshold and V1R comes down to V1 in some 300 ns, moving GZ by 40 mV, and OUT by +0.2 mV through Mz's
gate capacitance; by 1 us everything is still. The model had s (V1R) follow V1 up to VDD in PD and come
back 0.75 V at its bounded rate, which took 0.9 us at tt and more than 1.4 us at ss_cold, with OUT
0.5 to 0.8 mV off meanwhile. The model now carries H itself, reset to 0 in PD, with V1R from the
replica's current share (e_r) and the servo pair's bounded rate, fitted to the core's own wake (fit rms
0.02 to 0.05 mV). The model's H starts some 100 ns behind the core's (at wake the core's ST node, held at
VDD in PD, gives CH an extra charge), so its +0.1 mV bump comes 100 to 200 ns after the core's and
is gone by 1 us.

The SAR record's first 500 acquisitions (records/sar.py through a scratch command bench `python3 -m
records.sar --count 500 --card FILE`, the card from the model bench's run folder; the core's figures
are sar_check's in `make sar-record` on commit 90b9f7e, doc/sar-record.md):

| corner | card | worst clear (mV) | median (mV) | worst (mV) |
|---|---|---|---|---|
| tt | extracted core (sar_check) | 0.0058 | 0.0007 | 0.5445 |
| tt | fc19b60 (s follows V1) | 0.1020 | | 0.7221 |
| tt | this model (make model-cards, cba5027) | 0.0034 | 0.0009 | 0.2497 |
| ss_cold | fc19b60, 5000 acquisitions | 0.2077 | 0.0046 | |
| ss_cold | attempt 5c below (model bench, uncommitted tree on 47df34f) | 0.0047 | 0.0019 | 0.4020 |
| ss_cold | this model (make model-cards, cba5027) | 0.0047 | 0.0019 | 0.4020 |

## Attempts on the wake's tail

| attempt | what changed | settle_err_pct tt / ss_cold / ss_hot / ff_hot | model_wake_us tt / ss_cold / ss_hot / ff_hot | run |
|---|---|---|---|---|
| 4 | s follows V1 (up to VDD in PD) | 2.8 / 7.1 / 4.8 / 0.3 | 0.142 / 0.164 / 0.203 / 0.110 | `make model-cards` on fc19b60; the model bench again at tt and ss_cold on 47df34f gives the same |
| 5a | H the state, reset to 0 in PD; V1R = VDD - vsg6 + e_r(H); GZ and V1R to VDD in PD; hand-made card (fit of the wake bench's IN = 1.0 V run) | | H 100 ns late, bump 0.08 mV at 800 ns (tt) | ngspice on the wake deck, uncommitted tree on 47df34f |
| 5b | 5a with the operating point's search: H from h_q, a 100 us leak | | | the same (failures.md) |
| 5c | 5b fitted by the bench (wake_t.sp at IN = 1.15 V) | 6.1 / 2.5 / 7.3 / 0.8 | 0.123 / 0.157 / 0.142 / 0.123 | model bench, uncommitted tree on 47df34f |
| 5 | 5c and the hold's gate from V1 to VZ (VZ floated in PD once GZ sat at VDD, and the ff_hot wake was 25 ns late) | 6.1 / 2.5 / 7.3 / 0.8 | 0.116 / 0.138 / 0.135 / 0.104 | `make model-cards` on cba5027 and a01d522 |

The core's wake bench: 0.117, 0.155, 0.142 and 0.098 us. The settle figures moved because the loop fit
now carries the model's own servo lag (52, 42, 62 and 105 ns) where it carried the core's AC lag (76,
71, 89 and 127 ns): the model's linearised servo is faster than the core's by a third; the large signal,
which the wake and the SAR record see, is the one fitted.

## Attempts on model_settle

Each attempt changed the model, not the circuit. Figures are settle_err_pct from the model bench on the
extracted core.

| attempt | what changed | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|---|
| 0 | two poles, Rz and Cc, a tanh pair, caps from node equations | 26.7 | | | | `signoff sim ... model --corner tt`, uncommitted tree on 0c13eec |
| 1 | NB's Miller branch at OUT (r_nb, c_nb, cgd7, gm7), the mirror's lag, the caps by a fit of the loop gain | 20.8 | | | | the same, uncommitted |
| 1b | the tail node's coupling into NB (cgd5, k_t) and the tail current following NB | 15.4 | | | | the same, uncommitted |
| 2 | g_nb1: NB's other paths into V1 | 14.1 | 6.9 | 9.7 | 21.2 | `signoff sim ... model --corner C`, commit deab9c2 |
| 3 | n_pair: stage 1 saturates as sharply as the pair's DC curve | 11.4 | 2.5 | 6.4 | 19.3 | commit 5d30af2, and `make model-cards` on f8c818b and 0fa102f |
| 4a | Mz as an EKV device (ic_z, n_z from a sweep of Mz alone), GZ a node with Mz's gate capacitances held at a fixed level by 135 uS; hand-made card at ff_hot (rise 47.2, fall 54.0 ns) | | | | 12.7 | ngspice on the bench's step deck with the card, uncommitted tree on bf8adf1 |
| 4b | 4a with GZ pulled towards VDD - vgz_dd plus a servo state following V1 - (VDD - vsg6): GZ sat 20 mV high on the supply's ripple, Rz low (rise 49.1, fall 51.6 ns) | | | | 16.7 | the same |
| 4c | GZ measured: k_gz 0.70, tau_s 127 ns, g_gz 72 uS, c_gz 12 fF from the follower's AC; servo state on V1 itself, bounded by tanh (rise 49.5, fall 64.1 ns) | | | | 3.6 | the same |
| 4 | 4c extracted by the bench (mz.sp, GZ in dc.sp and ac.sp), V1's node fit and the loop fit with GZ | 2.8 | 7.1 | 4.8 | 0.3 | `make model-cards` on fc19b60 |

The small-signal loop matched the core's within about 1 MHz and 2 deg from attempt 1 on, and the
small step (10 mV) of attempt 1 showed that the rest was a slow doublet: a tail of about 0.4 % of the
step with a 17 ns time constant. That is NB: a step at OUT and at the tail node reaches NB through
M7's and M5's gate-drain capacitances, and NB (5 kohm of MB's diode, 2.5 pF of mirror gates) recovers
in r_nb c_nb. Attempts 1 to 2 model that path.

### What ff_hot lacked: Mz's large signal

The core's falling edge at ff_hot ends on a tail from below, about -5 mV 45 ns after the edge and
decaying in some 15 ns; attempts 0 to 3 gave a fall that rang once and settled 12 ns early. The core's
step deck at ff_hot, run by ngspice with one node at a time held by an ideal source in a scratch copy
of the extracted netlist, showed that no single slow node carries that tail: with NB held the fall
settles in 51.5 ns, with GZ held at V1 + 0.504 V 56.7 ns (and the rise in 39.5 ns), with PB held
56.7 ns, with the servo's H held 60.6 ns, against 61.9 ns. What differs is the edge itself: V1 rises by
some 260 mV to cut M6 off, and VZ behind Mz only by 70 mV, where the model's linear Rz let VZ follow V1
to 230 mV. Mz sits near its threshold (V(GZ,V1) about 0.5 V, 1 kohm at W/L 216/0.5) with its body on
V1, and its gate cannot follow V1 up: GZ sits 66 mV below VDD at ff_hot (34 mV at IN = 1.0 V), where
MPR leaves saturation, and GZ follows V1 only by 0.70 at low frequency. V1's rise takes Mz's gate
drive away, its conductance falls by orders of magnitude, and Cc is left on VZ while V1 swings; its
0.6 pF of gate capacitance kicks GZ by -100 mV when V1 comes back, and GZ recovers in g_gz / c, some
10 ns. Attempt 4 models that: Mz in the EKV interpolation fitted to its own DC curves, GZ a node with
the gate's capacitances, its conductance and its share of the servo, and the servo's lag bounded by
its pair. The servo's own lag (127 ns) matters little within the settling window: with it held, the
fall settles 3 ns later (4c against a frozen servo, 66.6 ns).
## The planted fault

tests/faults/tail_least_width.patch draws the tail M5 with 26 fingers of 0.42 um instead of 8 um, in
sardrv_pair.sch and in the layout's device table. The tail then carries about 7 uA. The model bench,
run on the patched and rebuilt core (a scratch clone, `make model netlist extract`, then `signoff sim
signoff/sardriverbuffer.toml model --corner C`, on commit a884e43 with the patch applied; the tt run on
622a7b5 with the same model and bench), reads:

| corner | itail_ua | gm1_ms | model_psrr_100k_db (row: at least 36) | model_settle_ns (row: at most 250) | settle_err_pct |
|---|---|---|---|---|---|
| tt | 6.7 | 0.071 | 31.7 | 260 | 10.1 |
| ss_cold | 6.1 | 0.077 | 31.4 | 292 | 6.2 |
| ff_hot | 7.3 | 0.069 | 32.5 | 227 | 17.0 |

With Mz and GZ in the model (commit fc19b60, the patch applied in a scratch clone, `make model netlist
extract`, the model bench at tt) it reads itail_ua 6.7, gm1_ms 0.071, model_psrr_100k_db 31.7,
model_settle_ns 252 (the core 289) and settle_err_pct 12.8: still caught.

With the servo's H (commit cba5027 and the bench of a01d522, the patch applied in a scratch clone, `make
model netlist extract`, the model bench at tt) it reads itail_ua 6.7, gm1_ms 0.071, model_psrr_100k_db
31.7, model_settle_ns 256 (the core 289) and settle_err_pct 11.6: still caught. The faulty core settles
so late after the hold that the servo's window begins past V1R's plateau; the bench prints so.

The fault's entry in signoff/sardriverbuffer.toml names model_psrr_100k, which it misses at every corner
run by 3.5 dB or more. The model followed the faulty core too: its settling stayed within 6 to 17 % of
the core's.
