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

PD's rise reaches the core's switches through a delay (an RC and a Schmitt trigger in the PD buffer,
commit 6a44da7), and the model follows it with a delay node R (below): the model bench reads the delays
of PDX against the pin from the core. The core's sleep hold (MO2 holds OUT at VSS until M6 conducts)
has no element in the model.

The output hold that tied OUT to IN in power-down and for 85 to 145 ns after PD fell, with its gate from
VZ to V1, is gone from the circuit (commit 5be850a) and from the model (commit 631e00a): in PD the model
now pulls OUT to VSS (MO) and VZ and V1 to VDD, every switch opens as PD falls, and the loop slews OUT up
from VSS; NB rises on the reference alone. The core's MZC (a diode from VZ to V1, commit dbefe74, which
keeps VZ within a threshold of V1 at wake) has no element in the model.

## Equations

Voltages are from VSS unless two nodes are named; a is the awake fraction (1 awake, 0 in PD).

| part | equation | transistors it stands for |
|---|---|---|
| input | vd = V(IN) + vos - V(OUT) | M1/M2 with OUT on INN, the systematic offset |
| tail | it = a itail (1 + gm7 / i7 v_nb) | M5, at M7's current density, on NB |
| stage 1 | i1 = it x / (1 + \|x\|^n_pair)^(1/n_pair), x = gm1 vd / itail | the pair's DC curve, saturating at the tail current (slew it / cc) |
| mirror | M2 sinks (it + i1) / 2 from V1; M4 returns (it - i1) / 2 through a first-order lag tau_m | M1, M3/M4 and N1's capacitance |
| V1 | a g1 kdd (V(VDD,V1) - vsg6) from VDD, a g1 (1 - kdd) (vdd_q - vsg6 - V(V1)) from VSS, c1 to VDD | M4's and M2's output conductance, M6's gate |
| zero | Mz from VZ to V1: i_z = is_z (F(xg) - F(xg - V(VZ,V1) / ut)), F(x) = ln(1 + e^(x/2))^2, xg = xq + (V(GZ,V1) - vgb_q) / (n_z ut), vgb_q = vsg6 - vgz_dd, F(xq) = ic_z, is_z such that its conductance at V(VZ,V1) = 0 is gm6 / rz_gm6; 1 uS across it; cc from VZ to OUT, cgd6 from V1 to OUT | Mz (body and one terminal at V1, tracking 1/gm6 at the operating point, and far from linear on a large swing: V1's rise takes its gate drive away), Cc, M6's gate-drain capacitance |
| GZ | cgz1 from GZ to V1, cgzz from GZ to VZ, c_gz to VDD; from GZ to VDD i_r (F(xr) / ic_r - 1 + 0.01 d / (n_z ut)), xr = xr0 + d / (n_z ut), F(xr0) = ic_r, d = V(GZ) - V(VDD) + a (vgz_dd - k_gz e_r) | Mz's gate capacitance; MPR's current i_r from VDD against the diode Mzr on V1R, of which GZ follows the share k_gz: no more than i_r pulls GZ up when V1's fall drags it down, Mzr pulls it down without bound; MPR's output conductance; at VDD in PD (MS6) |
| replica | e_r = -m_r ln(r0 + (1 - r0) e^((H - h_q) / h_b)), r0 = e^(-dv1r0 / m_r); V1R = V(VDD) - a (vsg6 - e_r) | M6R's diode on the replica's current: M7RA's fixed share r0, M7RB's exponential in the servo's output H; V1R stands dv1r0 above V1 while H is low; MS7 pulls V1R to VDD in PD |
| servo | dH/dt = a sr_s tanh((V1R - V(V1)) / v_s) - (H - h_q) / 100 us, v_s = 2 n_s ut, n_s = 1.3; H falls to 0 within 2 ns in PD | MSA/MSB charging CH, the pair's current bounded by its tail (weak inversion); its finite gain; MS10 |
| M6 | i6 = a (i7 / ic6) L(x)^2, L(x) = ln(1 + e^(x/2)), x = x0 + (V(VDD,V1) - vsg6) / n6ut; x0 and n6ut such that i6 = i7 and di6/dVsg = gm6 at the operating point | M6 in the EKV interpolation (weak inversion by design) |
| M7 | a (i7 + g2 (V(OUT) - vout_q) + gm7 v_nb) from OUT, c2 at OUT | M7: the sink current is bounded near i7 (slew i7 / CL) |
| NB | v_nb / r_nb + c_nb dv_nb/dt = cgd7 d(V(OUT) - v_nb)/dt + cgd5 d(v_t - v_nb)/dt, v_t = k_t (V(IN) + V(OUT)) / 2 | MB's diode, the mirror gates on NB, M7's and M5's gate-drain capacitances, the tail node following the input's common mode |
| NB to V1 | a g_nb1 v_nb into V1 | NB's other paths to the dominant node: the replica's sink M7RA, Ir and the servo's tail from PB, which reach Mz's gate |
| PD delay | dR/dt = -ln 2 (p R / t_pdx_rise - (1 - p) (1 - R) / t_pdx_fall), scaled by t_pdx_fall / ln 2 in the code, p = (1 + tanh((V(PD) - V(VDD)/2) / 0.05 V)) / 2 | the PD buffer's RC node and Schmitt trigger: R (1 awake, 0 in PD) crosses one half t_pdx_rise after the pin rises and t_pdx_fall after it falls |
| PD switches | 2 ns dA/dt = a_target - A, a_target = 1 - (1 + tanh((0.5 - R) / 0.02)) / 2; closed share sw = 1 - A: OUT to VSS through r_mo, VZ to VDD through r_vz, both times sw | PDX and PDXB; MO (1/0.5) and MO2 (32/0.15), taken together at the resistance the bench finds in PD (the core's MO2 joins only once OUT is below about 0.3 V); MS9 (0.42/0.5) |
| bias start | a = A i_b / ibias0, i_b = ibias0 F(xb0 - D / (n_b ut)) / ic_b, F(xb0) = ic_b; c_w dD/dt = -a_target (ibias0 - i_b) - 0.1 uS D - (1 - a_target) (D - vibias) c_w / 2 ns | NB's distance D below its level: NB at VSS in PD (MS2), then charged by the reference alone until MB (EKV, ic_b at ibias0) takes it; every mirror copies MB's current; the pair's PD switches (the factor A) |
| PD pull-up | (1 - a) 6 uS from VDD to V1 | MS8 (0.42/4, about 150 kohm) |
| supply | a (iq - i7) + (1 - a) ipd from VDD to VSS, besides i6 | the quiescent current; M6's current leaves through M7 or the load |
| IBIAS | a ibias0 exp((V(IBIAS) - vibias) / vt_ibias) + 1 pS V(IBIAS) to VSS | MB's diode through MS1 |

The supply's feedthrough is structural: M6's gate drive is V(VDD,V1), so a change of VDD reaches OUT
through gm6 unless V1 follows it, and the loop corrects what does reach it. The share kdd of g1 that
is referred to VDD sets the low-frequency supply gain, g1 (1 - kdd) / gm1 volts at OUT per volt of VDD.

The constants that only condition the simulator's search (0.1 uS on D, 1 uS across Mz, MPR's output
conductance at 1 % of i_r / (n_z ut), A's start from 0, the PD state) carry no current at the operating
point; ln(1 + e^x) is written without overflow (OpenVAF's limexp is not used in the new terms: see
doc/failures.md).

## How each parameter is extracted

Every deck includes $SIGNOFF_HEADER (the corner's models) and $SIGNOFF_NETLIST (the extracted core), and
the fixture (benches/fixture.spice) where the core is in its bench setting. The operating point is at
IN = 1.15 V, the offset bench's level.

| parameter | simulation (deck in $SIGNOFF_DIR) | how |
|---|---|---|
| cc | cc.sp: the core's MIM instance between VZ and OUT and the extracted wiring capacitance between them, alone, AC | imaginary current over w |
| vos, vout_q, vdd_q, vsg6 | dc.sp: op, loop closed | OUT - IN, OUT, VDD, VDD - V1 |
| ibias0, vibias, vt_ibias, r_nb | dc.sp: op at 10 and 12 uA of the fixture's reference | the pin's current and voltage; dV / d ln I; dV / dI |
| ic_b, n_b | dc.sp: the fixture's reference swept 0.05 to 12 uA | the EKV diode that fits log I of the pin best from 0.1 uA to 0.6 ibias0 (Levenberg-Marquardt from five starts), ic_b = ibias0 / its specific current |
| gm1, itail, n_pair | dc.sp: V1 and OUT held at the operating point, INN at OUT's level, IN swept 0.4 V each way | slope at vd = 0; half the span of the two ends; the sharpness that fits the curve best |
| i7, gm6, g1, ic6 | dc.sp: V1 swept from 0.4 V below its level to VDD | OUT's current with M6 off; its slope; V1's current's slope; the EKV curve that fits log i6 best between i7/10 and 10 i7 |
| g2 | dc.sp: OUT swept 20 mV each way | slope |
| vgz_dd | dc.sp: op, loop closed | VDD - GZ |
| i_r, ic_r | dc.sp: GZ forced from 0.3 V below its level to 0.1 V above, loop closed, the servo holding V1R | the current out of GZ 0.3 V below (MPR's, Mzr off) gives i_r; ic_r the least-squares fit of the curve up to 50 mV above; the slope at the level is GZ's conductance g_gz in the node and loop fits (94 to 120 uS) |
| k_t | ac.sp: the follower, AC on IN | the tail node's gain at 1 kHz |
| c_nb, cgd7, cgd5 | ac.sp: loop broken at INN (switch closed, open) and the follower | least squares of NB's node equation, r_nb known |
| rz_gm6 | ac.sp, loop broken, switch closed | Re (V1 - VZ) / (j w cc (VZ - OUT)), median over 1 to 10 MHz, times gm6 |
| ic_z, n_z | mz.sp: the core's Mz instance alone, V1 at its operating point, V(VZ,V1) swept 0.3 V each way at ten V(GZ,V1) from 0.3 V below its operating point to 0.15 V above | the EKV curve that fits log i_z best (Levenberg-Marquardt from five starts of the threshold), ut = kT/q at the corner's .temp |
| cgz1, cgzz | mz.sp: the same instance, AC on GZ at the operating point | imaginary current in V1's and VZ's sources over w, plus the extracted wiring capacitance between GZ and each net |
| k_gz | ac.sp, the follower | GZ / V1 below 100 kHz: its magnitude (and the core's lag tau_s from Im(k_gz V1 / GZ) / w, printed beside the model's v_s / (sr_s k), k the slope of e_r at h_q) |
| c_gz | ac.sp, the follower | least squares of GZ's node equation over 1 to 100 MHz, with the core's lag and g_gz from GZ's DC curve (0 where the fit is negative: ss_hot) |
| h_q, dv1r0, m_r, h_b, sr_s | wake_t.sp (below): H, V1R and V1 from 100 ns after OUT has settled (within 0.9 mV, 3.5 us window) to the run's end | V1R - V1 against H fits e_r (Levenberg-Marquardt from nine starts); H's rate fits sr_s tanh((V1R - V1) / v_s) (least squares); a window that begins past V1R's plateau is printed as such |
| c2, cgd6, gm7; c1, g_nb1 | ac.sp, all three runs | least squares of OUT's and V1's node equations, V1's with Mz's gate capacitances and GZ's measured voltage (start values) |
| c1, c2, cgd6, tau_m | ac.sp, loop broken, switch closed and open | Levenberg-Marquardt on the log ratio of the model's loop gain (V1, VZ, OUT, NB and GZ, the servo with the model's own lag) to the core's, 0.1 to 60 MHz; the two switch states together make them unique |
| kdd | the psrr bench's deck on the core, IN = 1.15 V | the supply gain at 1 kHz |
| r_mo, r_vz, ipd, iq, c_w | wake_t.sp: PD high from the start, 10 uA into OUT from 0.8 to 1.2 us and 1 uA out of VZ from 1.2 to 1.45 us, PD falls at 1.5 us, run to 5.5 us, no ripple edge | OUT's rise over 10 uA; VZ's fall over 1 uA; VDD and IBIAS current in PD; VDD current 3.5 us after; c_w such that the model's NB (vibias - D, from VSS, the integral of c_w dD over its current) reaches 90 % of its level when the core's NB does (110 to 113 ns after PD's 50 %) |
| t_pdx_rise, t_pdx_fall | pdx_t.sp: the core awake at IN = 1.15 V, PD rises at 1.0 us and falls at 1.3 us, run to 1.5 us, no ripple edge | PDX's 50 % crossing after the pin's, on each edge |

The bench then runs benches/step.spice (its sources, fixture and ripple timing, with the includes and,
on the model, the instance replaced) on the core and on the model, measures both with meas.settle's
step settings, and prints settle_err_pct = 100 |model - core| / core of the worse edge. It runs the psrr
bench's deck and the wake bench's sources on the model (model_psrr_100k_db, model_wake_us), and prints a
few parameters. Comparisons that are not figures go to the log as lines starting with '#'. Any failed
simulation or measurement stops it with a non-zero exit, except the model's wake: a model that has not
settled within the wake bench's 1.4 us window (the planted tail fault) prints no model_wake_us, so that
row reads not measured while the other figures stand. The card is written only after every run and
measurement has succeeded. A corner takes about 35 s.

## Parameters at each corner

From `make model-cards` on commit a2eb973 (the core with the delayed PD buffer, the sleep hold, MDM and
MSX, extracted; model bench `signoff sim signoff/sardriverbuffer.toml model --corner C`), the cards in
model/cards/; SI units. r_mo is now MO2's resistance more than MO's: the bench's 10 uA into OUT in PD
finds MO2 on, and the model applies it from PD's rise, where the core's MO alone pulls OUT down until it
is below about 0.3 V (doc/failures.md).

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1 | 0.000729643 | 0.000797576 | 0.000647192 | 0.000685945 |
| itail | 0.000125052 | 0.000123551 | 0.000125616 | 0.000125061 |
| n_pair | 3.4 | 3.48 | 3.46 | 3.3 |
| g1 | 3.30211e-05 | 4.09785e-05 | 3.32936e-05 | 3.19804e-05 |
| c1 | 8.27911e-13 | 7.46596e-13 | 8.54704e-13 | 9.23313e-13 |
| tau_m | 9.80553e-10 | 7.9275e-10 | 1.074e-09 | 1.06902e-09 |
| vos | 0.00123 | 0.00027 | 0.00027 | 0.0028 |
| cc | 2.72824e-12 | 3.04414e-12 | 3.04414e-12 | 2.42852e-12 |
| rz_gm6 | 1.44133 | 1.60145 | 1.41846 | 1.62719 |
| cgd6 | 1.16057e-13 | 1.17121e-13 | 1.07919e-13 | 1.01196e-13 |
| ic_z | 0.344457 | 0.473785 | 0.29242 | 0.240421 |
| n_z | 1.35646 | 1.38486 | 1.34356 | 1.34648 |
| cgz1 | 3.80809e-13 | 3.90776e-13 | 3.74246e-13 | 3.72607e-13 |
| cgzz | 3.16462e-13 | 3.33091e-13 | 3.06526e-13 | 3.02323e-13 |
| c_gz | 0 | 1.09722e-13 | 0 | 0 |
| vgz_dd | 0.18898 | 0.3199 | 0.1377 | 0.06611 |
| k_gz | 0.974057 | 0.980275 | 0.951761 | 0.704541 |
| i_r | 4.56918e-06 | 4.24957e-06 | 4.55295e-06 | 4.78468e-06 |
| ic_r | 0.176811 | 0.282743 | 0.12412 | 0.0369792 |
| sr_s | 1.80919e+06 | 1.75225e+06 | 1.75457e+06 | 2.16678e+06 |
| h_q | 0.624552 | 0.708511 | 0.611137 | 0.518599 |
| dv1r0 | 0.0502659 | 0.060276 | 0.057172 | 0.0202558 |
| m_r | 0.0392435 | 0.0262987 | 0.0518 | 0.055442 |
| h_b | 0.0395151 | 0.0314667 | 0.0466634 | 0.0488769 |
| gm6 | 0.00197308 | 0.00252039 | 0.00168895 | 0.00167084 |
| i7 | 0.000125913 | 0.00012623 | 0.000125667 | 0.00012586 |
| ic6 | 0.0239027 | 0.0695193 | 0.0318977 | 0.0146357 |
| vsg6 | 0.76885 | 0.968899 | 0.69003 | 0.57634 |
| g2 | 0.000111738 | 0.000119648 | 8.80075e-05 | 0.00011952 |
| c2 | 5.93348e-13 | 7.63327e-13 | 6.71966e-13 | 5.25382e-13 |
| vout_q | 1.15123 | 1.15027 | 1.15027 | 1.1528 |
| r_nb | 5148.87 | 7634.87 | 6266.17 | 5627.73 |
| c_nb | 2.43564e-12 | 1.48165e-12 | 2.22074e-12 | 2.44558e-12 |
| cgd7 | 6.43362e-14 | 3.67745e-14 | 5.83167e-14 | 6.77839e-14 |
| gm7 | 0.00241589 | 0.00277213 | 0.00214539 | 0.00214871 |
| cgd5 | 7.51714e-14 | 4.39969e-14 | 6.95277e-14 | 7.81739e-14 |
| k_t | 0.826656 | 0.818054 | 0.823717 | 0.830672 |
| g_nb1 | -0.000353802 | -0.000427875 | -0.000299653 | -0.00030157 |
| kdd | 0.956238 | 0.963975 | 0.955831 | 0.941557 |
| vdd_q | 1.78972 | 1.60971 | 1.60972 | 1.96972 |
| c_w | 1.98251e-12 | 1.87346e-12 | 2.0576e-12 | 2.10929e-12 |
| ic_b | 0.47818 | 1.9837 | 0.416361 | 0.279019 |
| n_b | 1.48414 | 1.44975 | 1.46576 | 1.48128 |
| r_mo | 23.4993 | 23.0199 | 33.0448 | 26.0768 |
| r_vz | 20079.9 | 24870.1 | 25374.9 | 16867 |
| t_pdx_rise | 1.83342e-08 | 2.45259e-08 | 2.39376e-08 | 1.47054e-08 |
| t_pdx_fall | 7.15349e-09 | 1.29412e-08 | 9.8643e-09 | 5.25866e-09 |
| iq | 0.000283379 | 0.000286479 | 0.00028421 | 0.000279913 |
| ipd | 2.3244e-10 | 5.1077e-11 | 1.93214e-09 | 6.69407e-08 |
| ibias0 | 9.96974e-06 | 9.92309e-06 | 9.9472e-06 | 1.0008e-05 |
| vibias | 0.629152 | 0.69769 | 0.61553 | 0.580592 |
| vt_ibias | 0.0562917 | 0.0830745 | 0.0683421 | 0.0617625 |

## The model against the extracted core

`make model-cards` on commit a2eb973 (the model bench prints the core's and the model's step, loop and
PSRR figures side by side) and the wake bench of `make test` on the same commit, extracted core.
Settling is the step bench's (0.3 V at Cs to 0.9 mV, from the input edge's 50 %), rise and fall edge;
the figure is the worse edge of each. Wake is PD's fall to 0.9 mV of OUT's final value on the wake
bench's sources, the worse of IN = 1.0 and 1.3 V.

| corner | core settle_ns (rise, fall) | model model_settle_ns (rise, fall) | settle_err_pct | loop, switch closed: core / model | psrr_100k, worst level: core / model | wake: core wake_us / model model_wake_us |
|---|---|---|---|---|---|---|
| tt | 63.59 (40.73, 63.59) | 62.97 (44.57, 62.97) | 0.98 | 32.1 MHz 66.3 deg / 30.8 MHz 68.2 deg | 49.4 / 50.0 dB | 0.217 / 0.226 |
| ss_cold | 61.41 (37.71, 61.41) | 66.69 (41.56, 66.69) | 8.6 | 33.2 MHz 71.6 deg / 31.8 MHz 73.3 deg | 46.1 / 50.1 dB | 0.238 / 0.258 |
| ss_hot | 70.03 (46.84, 70.03) | 69.06 (50.89, 69.06) | 1.4 | 25.6 MHz 67.5 deg / 24.7 MHz 68.7 deg | 47.1 / 48.3 dB | 0.221 / 0.219 |
| ff_hot | 61.70 (31.05, 61.70) | 62.72 (46.70, 62.72) | 1.6 | 33.1 MHz 64.9 deg / 31.7 MHz 67.3 deg | 48.4 / 48.9 dB | 0.198 / 0.221 |

Rows: model_settle (at most 15 %), model_settle_time (at most 250 ns), model_psrr_100k (at least 36 dB)
and model_wake (at most 1 us) are met at every corner. The core's PSRR column is the psrr bench's deck run
by the model bench on the core.

The worse edge is the fall at every corner, and there the model is within 9 %. The model's rising edge
settles later than the core's by 4 ns at tt, ss_cold and ss_hot and by 15 ns at ff_hot, where the core's
rise ends on a plateau just inside the 0.9 mV band (as before the hold's removal).

The wake has three phases on the core. For some 110 ns NB rises from VSS on the 10 uA reference (about
1.3 pF at first, more as the mirrors turn on) while MO2 holds OUT at VSS and MS5 and MS6 hold the tail
node and GZ; with OUT at VSS M2 takes the whole tail, V1 falls, and once M6 conducts (MD1) the hold lets
go; then OUT slews up past IN, and settles on the loop. In the core MZC, the diode from VZ to V1, keeps VZ
near V1 as OUT rises. The model has no element for MZC nor for the hold: its OUT is let go as PD falls
and rises as soon as its bias starts (c_w is fitted to NB's 90 % point). Its wake is within 4 % of the
core's at tt and ss_hot, and 8 and 12 % late at ss_cold and ff_hot: its OUT rises some 40 ns before the
core's, which the hold keeps at VSS until M6 conducts, but comes to its final value from below and more
slowly, where the core's overshoots by about 0.1 V and settles in a few cycles near 100 MHz (ff_hot,
doc/model_wake.png).

doc/model_step.png (the step at ff_hot) and doc/model_wake.png (the wake bench at ff_hot: OUT and its
error against the final value, IN = 1.0 and 1.3 V) come from `python3 -m model.plot
build/model-cards/ff_hot/spec/model/ff_hot build/signoff/sardriverbuffer/spec/wake/ff_hot --corner
ff_hot`, the model bench of `make model-cards` and the wake bench of `make test`, both on commit
a2eb973: the extracted core and the model.

![step](model_step.png)
![wake](model_wake.png)

## Attempts after the hold's removal

Each attempt changed the model, not the circuit: the model bench at the corners shown, on the extracted
core of commit 5be850a (uncommitted trees on it, until the final one).

| attempt | what changed | settle_err_pct tt / ss_cold / ss_hot / ff_hot | model_wake_us tt / ss_cold / ss_hot / ff_hot (core 0.228 / 0.236 / 0.230 / 0.242) |
|---|---|---|---|
| 6a | OUT to VSS and VZ to VDD in PD, the hold removed; a first-order tau_wake from NB's 63 % (55 ns at tt) | 6.9 / | 0.137 / |
| 6b | NB's start as a state charged by ibias0 against MB's EKV diode (c_w at NB's 90 %) | 5.8 / | 0.198 / : V1 fell when the core's did, but Mz stayed on (GZ held by g_gz, linear) and OUT slewed at the Miller rate |
| 6c | GZ pulled up by at most g_gz n_z ut (2.6 uA), exponential down | 30.3 / (model_settle missed) | 0.274 / |
| 6c' | the same with MPR's current from GZ's DC sweep (4.7 uA at tt) | 11.1 / / 8.7 / | 0.226 / / 0.227 / |
| 6d | Mzr as an EKV diode against MPR's i_r from the sweep (4.2 to 4.8 uA), its ic_r set so that the small-signal conductance is still the AC fit's g_gz (75 to 79 uS) | 7.4 / 14.4 / 5.6 / 9.7 | 0.218 / 0.243 / 0.220 / 0.217 |
| 6 | Mzr's curve fitted to GZ's DC sweep too (ic_r; 94 to 120 uS at the level), c_gz refitted with it | 2.1 / 8.8 / 1.6 / 5.8 | 0.210 / 0.238 / 0.205 / 0.208 |

Attempt 6d left 0.6 % to the limit at ss_cold: the AC fit's g_gz is the conductance seen through V1R's
own node at 1 to 100 MHz, while GZ's recovery after V1's kick follows the DC curve, which is a third
steeper at the level. Between 6c and 6, the operating point failed at ss_cold, ss_hot and ff_hot until
the search was conditioned (doc/failures.md).

## The servo's wake

This section and the two below are from the core with the output hold and the model before commit
631e00a. The SAR record on the present model and core (`make -j5 sar-record` on commit 0db1d40, cards
of 5ad5c3c, doc/sar-record.md) reads, for its first 500 acquisitions at tt, a worst clear error of
0.0055 mV on the extracted core and 0.0038 mV on the model, and a worst error of 0.49 and 0.19 mV. On the
core of 5be850a the servo's plateau is the same (V1R 50 mV above V1 at tt until H reaches M7RB's
threshold some 0.5 us after PD's fall, wake_t.sp), and the servo's fit begins 100 ns after OUT has
settled, or once H has made 75 % of its rise if that comes first (SERVO_LATEST in model/bench.py).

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

After the hold's removal (commit 4f66dd6, the patch applied in a scratch clone, `make model netlist
extract`, `signoff sim signoff/sardriverbuffer.toml model --corner tt`) it reads itail_ua 6.7, gm1_ms
0.071, model_psrr_100k_db 31.9 (the core 31.3), model_settle_ns 245 (the core 289) and settle_err_pct
15.2: caught by model_psrr_100k. The faulty core's wake takes 1.40 us at IN = 1.15 V (wake_t.sp, 3.5 us
window), and the faulty model does not settle within the wake bench's 1.4 us window, so model_wake reads
not measured there and no card is written. The other rows were not rerun on the faulty core.

The fault's entry in signoff/sardriverbuffer.toml names model_psrr_100k. In the signoff run on commit
0db1d40 (the core with MO and MZC, the bench with SERVO_LATEST) the fault is caught by it: 30.0 dB at
ss_hot, 30.0 to 32.6 dB over the four corners, every one below 36 dB. In the earlier runs above it missed
the row at every corner run by 3.5 dB or more. The model followed the faulty core too: its settling stayed within 6 to 17 % of
the core's.
