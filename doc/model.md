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
| zero | Rz = rz_gm6 / gm6 from V1 to VZ, cc from VZ to OUT, cgd6 from V1 to OUT | Mz (tracking 1/gm6), Cc, M6's gate-drain capacitance |
| M6 | i6 = a (i7 / ic6) L(x)^2, L(x) = ln(1 + e^(x/2)), x = x0 + (V(VDD,V1) - vsg6) / n6ut; x0 and n6ut such that i6 = i7 and di6/dVsg = gm6 at the operating point | M6 in the EKV interpolation (weak inversion by design) |
| M7 | a (i7 + g2 (V(OUT) - vout_q) + gm7 v_nb) from OUT, c2 at OUT | M7: the sink current is bounded near i7 (slew i7 / CL) |
| NB | v_nb / r_nb + c_nb dv_nb/dt = cgd7 d(V(OUT) - v_nb)/dt + cgd5 d(v_t - v_nb)/dt, v_t = k_t (V(IN) + V(OUT)) / 2 | MB's diode, the mirror gates on NB, M7's and M5's gate-drain capacitances, the tail node following the input's common mode |
| NB to V1 | a g_nb1 v_nb into V1 | NB's other paths to the dominant node: the replica's sink M7RA, Ir and the servo's tail from PB, which reach Mz's gate |
| PD | tau_wake da/dt = a_target - a, a_target = 1 - (1 + tanh((V(PD) - V(VDD)/2) / 0.05 V)) / 2 | the bias's start |
| hold | h rises towards 2 with (ln 2 / t_hold) (2 - h) while awake, falls to 0 within 2 ns in PD; OUT to IN through r_hold (1 - tanh((h - 1) / 0.05)) / 2 | MT1/MT2, released t_hold after PD falls (DL, HX) |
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
| c2, cgd6, gm7; c1, g_nb1 | ac.sp, all three runs | least squares of OUT's and V1's node equations (start values) |
| c1, c2, cgd6, tau_m | ac.sp, loop broken, switch closed and open | Levenberg-Marquardt on the log ratio of the model's loop gain to the core's, 0.1 to 60 MHz; the two switch states together make them unique |
| kdd | the psrr bench's deck on the core, IN = 1.15 V | the supply gain at 1 kHz |
| r_hold, ipd, iq, tau_wake, t_hold | wake_t.sp: PD high from the start, 10 uA into OUT in PD, PD falls at 1.5 us | (OUT - IN) / 10 uA; VDD and IBIAS current in PD; VDD current 1.5 us after; NB's 63 % rise after PD's 50 %; HX's fall through VDD/2 |

The bench then runs benches/step.spice (its sources, fixture and ripple timing, with the includes and,
on the model, the instance replaced) on the core and on the model, measures both with meas.settle's
step settings, and prints settle_err_pct = 100 |model - core| / core of the worse edge. It runs the psrr
bench's deck and the wake bench's sources on the model (model_psrr_100k_db, model_wake_us), and prints a
few parameters. Comparisons that are not figures go to the log as lines starting with '#'. Any failed
simulation or measurement stops it with a non-zero exit, and the card is written only after every run
has succeeded. A corner takes about 40 s.

## Parameters at each corner

From `make model-cards` on commit 0fa102f (model bench on the extracted core, `signoff sim
signoff/sardriverbuffer.toml model --corner C`); SI units.

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1 | 0.000729642 | 0.000797576 | 0.000647192 | 0.000685945 |
| itail | 0.000125052 | 0.000123551 | 0.000125616 | 0.000125061 |
| n_pair | 3.4 | 3.48 | 3.46 | 3.3 |
| g1 | 3.30212e-05 | 4.09785e-05 | 3.32936e-05 | 3.19804e-05 |
| c1 | 7.25258e-13 | 7.90842e-13 | 7.39519e-13 | 8.44636e-13 |
| tau_m | 7.75546e-10 | 6.01989e-10 | 8.77713e-10 | 8.3427e-10 |
| vos | 0.00123 | 0.00027 | 0.00027 | 0.0028 |
| cc | 2.72764e-12 | 3.04355e-12 | 3.04355e-12 | 2.42793e-12 |
| rz_gm6 | 1.44089 | 1.60141 | 1.41789 | 1.62695 |
| cgd6 | 1.37683e-13 | 1.39394e-13 | 1.24733e-13 | 1.51457e-13 |
| gm6 | 0.00197308 | 0.00252039 | 0.00168895 | 0.00167084 |
| i7 | 0.000125913 | 0.00012623 | 0.000125666 | 0.00012586 |
| ic6 | 0.0239027 | 0.0695193 | 0.0318977 | 0.0146357 |
| vsg6 | 0.76885 | 0.968899 | 0.69003 | 0.57634 |
| g2 | 0.000111738 | 0.000119648 | 8.80074e-05 | 0.00011952 |
| c2 | 9.37648e-13 | 1.04557e-12 | 9.84034e-13 | 7.38028e-13 |
| vout_q | 1.15123 | 1.15027 | 1.15027 | 1.1528 |
| r_nb | 5148.87 | 7634.87 | 6266.17 | 5627.73 |
| c_nb | 2.53221e-12 | 1.53653e-12 | 2.31127e-12 | 2.54502e-12 |
| cgd7 | 6.65273e-14 | 3.80733e-14 | 6.03628e-14 | 7.00317e-14 |
| gm7 | 0.00238971 | 0.00276152 | 0.00211399 | 0.00212868 |
| cgd5 | 7.8063e-14 | 4.57535e-14 | 7.19635e-14 | 8.11529e-14 |
| k_t | 0.826656 | 0.818054 | 0.823717 | 0.830672 |
| g_nb1 | -0.000367521 | -0.000454227 | -0.000306673 | -0.000316591 |
| kdd | 0.956238 | 0.963975 | 0.955831 | 0.941557 |
| vdd_q | 1.78972 | 1.60971 | 1.60972 | 1.96972 |
| tau_wake | 9.7763e-09 | 1.66106e-08 | 1.45009e-08 | 7.1116e-09 |
| t_hold | 1.05441e-07 | 1.45727e-07 | 1.23195e-07 | 8.40091e-08 |
| r_hold | 488.27 | 541.474 | 595.955 | 371.773 |
| iq | 0.000283378 | 0.000286479 | 0.000284209 | 0.000279883 |
| ipd | 1.44159e-10 | 3.54158e-11 | 1.42221e-09 | 3.14336e-08 |
| ibias0 | 9.96974e-06 | 9.92309e-06 | 9.9472e-06 | 1.0008e-05 |
| vibias | 0.629152 | 0.69769 | 0.61553 | 0.580592 |
| vt_ibias | 0.0562917 | 0.0830745 | 0.0683421 | 0.0617625 |

## The model against the extracted core

Same runs (`make model-cards`, commit 0fa102f, extracted core). Settling is the step bench's (0.3 V at
Cs to 0.9 mV, from the input edge's 50 %), rise and fall edge; the figure is the worse edge of each.

| corner | core settle_ns (rise, fall) | model model_settle_ns (rise, fall) | settle_err_pct | loop, switch closed: core / model | psrr_100k, worst level: core / model | model_wake_us |
|---|---|---|---|---|---|---|
| tt | 63.47 (41.85, 63.47) | 56.26 (42.85, 56.26) | 11.4 | 32.5 MHz 66.0 deg / 31.7 MHz 67.8 deg | 49.4 / 49.9 dB | 0.107 |
| ss_cold | 61.12 (38.34, 61.12) | 59.61 (40.83, 59.61) | 2.5 | 32.8 MHz 71.9 deg / 32.3 MHz 73.0 deg | 46.1 / 50.0 dB | 0.151 |
| ss_hot | 70.06 (48.34, 70.06) | 65.57 (49.38, 65.57) | 6.4 | 26.0 MHz 67.4 deg / 25.4 MHz 68.7 deg | 47.0 / 48.3 dB | 0.130 |
| ff_hot | 61.89 (32.25, 61.89) | 49.92 (45.43, 49.92) | 19.3 (row: at most 15, missed) | 33.1 MHz 65.0 deg / 32.4 MHz 66.7 deg | 48.4 / 48.8 dB | 0.097 |

The wake bench on the core gives 0.117, 0.155, 0.142 and 0.098 us (README, Results). The core's PSRR
column is the psrr bench's deck run by the model bench on the core.

doc/model_step.png (the step at ff_hot) and doc/model_wake.png (the wake bench at ff_hot, the core from
`signoff sim signoff/sardriverbuffer.toml wake --corner ff_hot` on commit f8c818b, the same core) come from `python3 -m
model.plot build/model-cards/ff_hot/spec/model/ff_hot build/w/wake_ff/spec/wake/ff_hot --corner ff_hot`.

![step](model_step.png)
![wake](model_wake.png)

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

The small-signal loop matched the core's within about 1 MHz and 2 deg from attempt 1 on, and the
small step (10 mV) of attempt 1 showed that the rest was a slow doublet: a tail of about 0.4 % of the
step with a 17 ns time constant. That is NB: a step at OUT and at the tail node reaches NB through
M7's and M5's gate-drain capacitances, and NB (5 kohm of MB's diode, 2.5 pF of mirror gates) recovers
in r_nb c_nb. Attempts 1 to 2 model that path.

### Why ff_hot still misses

At ff_hot the core's falling edge ends on a tail from below, about -4 mV 45 ns after the edge and
decaying in some 15 ns (doc/model_step.png), which the model does not have; its own fall rings once and
settles 12 ns earlier. The rising edge, where the core's tail is small, the model settles 13 ns later.
The core's tail follows the falling edge only, which points at a large-signal path: to cut M6 off, V1
swings up by hundreds of mV on the falling edge (M6's exponential needs only tens of mV on the rising
one), and the servo (MSA on V1) and Mz's gate GZ then move and come back with the servo's own time
constant. The follower's AC shows GZ following V1 up to about 1.7 MHz (-27 deg at 1 MHz at tt) and
Mz's gate capacitance coupling at higher frequencies. The model has no servo: g_nb1 is NB's share of
that path, linear and fixed. The next step is a GZ node in the model: Mz's gate capacitance from V1
and VZ to GZ, and GZ pulled towards V1 by the servo with its measured lag, so that Rz and the gate's
charge follow V1's large swing. With three recorded attempts that miss at ff_hot, the row stands in
signoff/pending with its best figure, 19.3 % at ff_hot.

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

The fault's entry in signoff/sardriverbuffer.toml names model_psrr_100k, which it misses at every corner
run by 3.5 dB or more. The model followed the faulty core too: its settling stayed within 6 to 17 % of
the core's.
