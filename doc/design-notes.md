# Design notes

The notes behind the circuit: how it serves the SAR's gate and PD, how it wakes and sleeps, how Rz
tracks 1/gm6, and where it differs from the plan. The figures name their runs; "extracted" is the core
extracted from the drawn layout, "schematic" the leaves' netlists.

## The SAR interface

The SAR's controller wakes the buffer, closes its gate to track, opens it, and raises PD either right
after the opening or after the conversion; it does not promise one order. Four moments of that
interface are designed for, each with a bench (architecture section 9; H1 to H3 and W4 in
doc/design_review.rst). The figures are from the extracted core: the four locked corners from `make
test` on commit a2eb973, the crossings from `signoff sim` of the same benches (and a scratch deck of the
delay) on that commit, before-figures from the same benches on the circuit of commit a41a247 (commit
ad43330).

**PD's rise against the gate's opening (H2).** Before, PD reached PDX through two inverters in 2 to 3
ns, so PD rising just before the gate opened cut NB, and MO pulled OUT and Cs down while the gate still
conducted: PD 10 ns early cost 119.6, 93.2, 28.4 and 140.6 mV at tt, ss_cold, ss_hot and ff_hot. Now
PD's rise reaches the switches through a delay that needs no current, so IBIAS does not set it. MI1
discharges CD (a 13 x 13 um MIM, 0.35 pF) through RD (res_high_po_0p35, 42 um, 47 kohm at tt); MI6 and
MI5 square the RC node PDA at 0.45 to 0.55 VDD, because MI6 is a low-threshold pfet whose threshold
tracks the nfet's (a standard one put the trip point at 0.26 VDD at ss_cold and stretched the delay to
53 ns); and a six-transistor Schmitt trigger (MT1 to MT6, about 0.4 V of hysteresis at PDS) drives PDXB
and, through MI3 and MI4, PDX, so a 20 mV supply edge during the ramp never toggles it twice. PD's fall
charges CD directly through MI2 (8/0.5), so the wake-up is not delayed. MSX holds the Schmitt trigger's
inner node SX at VSS in sleep.

| corner | PD's rise to PDX (ns) | PD's fall to PDX (ns) | skew row: Cs's error, PD 10 ns before to 5 ns after the opening (mV) |
|---|---|---|---|
| tt | 18.3 | 7.2 | 0.020 |
| ss_cold | 24.5 | 12.9 | 0.008 |
| ss_hot | 23.9 | 9.9 | 0.015 |
| ff_hot | 14.7 | 5.3 | 0.098 |
| crossings | 15.7 (fs_cold) to 22.6 (sf_cold) | 5.2 (fs_cold) to 14.9 (sf_cold) | 0.086 (fs_hot) at most |

The delays at the four corners are the model bench's pdx_rise_ns and pdx_fall_ns (PDX's 50 % against
the pin's); the skew row compares Cs 250 ns after the opening with the case where PD rises 50 ns after
it. The drawn delay is about a third longer than the schematic's (13.9, 18.2 and 11.0 ns at tt, ss_cold and
ff_hot on the schematic, a scratch deck), from PDA's wiring and the switch lines (doc/failures.md), so
CD was sized on the extracted core.

**The gate's closing against PD's fall (H3).** Before, Cs's charge arriving on a sleeping OUT (the gate
closing before or at PD's fall) lifted OUT from VSS, and Cc lifted VZ 0.71 to 0.79 V above VDD, the drain
junction of MS9 forward-biased; the tail node also rose 0.33 to 0.47 V above VDD at every wake-up while
NB came up (schematic). A clamp on VZ cannot help: Cs's 2 pF at up to 1.3 V arrives through the gate in about a
nanosecond, a few mA, and VZ must still follow V1 down at the wake. So OUT is held instead. Once MO has
taken OUT below about 0.3 V in sleep, G rises through the weak MG1 (0.42/8, against MG3 on OUT) and
MO2 (32/0.15, about 50 ohm) holds OUT at VSS, so the charge lands on a node that does not move. After
PD's fall G stays high until MD1, a 1/48 copy of M6 on V1, sees M6 conduct and raises WH; WH then
releases MO2 (MG2), GZ (MS6) and the tail node (MS5). Until then Mz stays on while V1 falls, so VZ
comes down with V1, and the tail node stays at VDD while NB rises.

| corner | largest excursion beyond a rail (V), before, now | node, now | Cs within 0.9 mV after PD's fall (us) |
|---|---|---|---|
| tt | 0.79, 0.10 | VZ, T | 0.34 |
| ss_cold | 0.71, 0.10 | T | 0.33 |
| ss_hot | 0.77, 0.11 | VZ | 0.34 |
| ff_hot | 0.77, 0.12 | VZ, GZ | 0.33 |
| crossings | 0.72 to 0.83, 0.14 at most (ff_hot_slow_passives) | | 0.35 at most (sf_hot) |

The gate bench closes the gate 200 ns before, at, and 50, 150 and 300 ns after PD's fall (MO2 lets go
between 50 and 150 ns), with Cs 0.3 V below and above IN; the excursion is the largest of V1, VZ, T,
N1, V1R, GZ and OUT beyond either rail. A scratch deck on the schematic closed the gate at 5 to 200 ns
after PD's fall in steps of 5 to 50 ns: no node went more than 0.20 V beyond a rail (GZ, with the gate
closing as MO2 lets go). A gate closed before PD's fall lets MO2 discharge Cs to VSS, so Cs is
charged from VSS after the wake-up, as the datasheet's timing picture shows.

**IN's charge at each PD edge (W4).** IN is a MOS gate at every moment, but the gate's charge moves when
M2's channel forms and vanishes: 0.060 pC over PD's fall and 0.052 pC over its rise before, which moves
a source with a 20 to 30 pF filter by 2 to 3 mV. The budget per edge at tt and IN = 1.15 V, schematic
(M2's intrinsic gate charge from BSIM's qg, and the charge into the pin):

| term | charge per edge | what takes it |
|---|---|---|
| M2's channel and depletion charge | 27.7 fC (25.8 to 29.0 fC over the corners and levels) | MDM |
| M2's overlap with the tail node | 8.6 fC (5.9 fF over 1.46 V) | MDM |
| M2's overlap with V1 | 4.5 fC, and 7 fC more from the first layout's V1-INP wiring | INP's track moved away from V1's (8.7 fF to 2.6 fF); MDM in part |
| the wake-up's overshoot | 10 to 11 fC for about 20 ns, while M2 carries the whole tail under the hold | nothing |
| MDM's own charge | 31, 39 and 46 fC at IN = 1.0, 1.15 and 1.3 V | |

MDM is an 8/1 nfet on INP beside M2 whose source and drain (SD) sit at VSS in sleep, so its channel is
on, and at VDD awake, so it is off: it gives back at each edge what M2 takes. SD follows the tail node
inverted (MSD1 on T, MSD2 on PDX), so that it moves when M2's channel does. What is left, extracted, worst
of IN = 1.0, 1.15 and 1.3 V:

| corner | over PD's fall (pC), before, now | over PD's rise (pC), before, now |
|---|---|---|
| tt | 0.060, 0.025 | 0.052, 0.023 |
| ss_cold | 0.061, 0.032 | 0.052, 0.028 |
| ss_hot | 0.061, 0.029 | 0.053, 0.022 |
| ff_hot | 0.059, 0.023 | 0.052, 0.018 |

The rows ask for 0.015 pC and stay pending after four recorded attempts (doc/failures.md): MDM's
charge follows IN - Vt where M2's hardly depends on IN, and the two do not move at the same moment (the
wake's overshoot as the hold releases OUT, and at ss_cold M2 keeps part of its channel for 300 to 500
ns after PD's rise while SD has already fallen), so the running charge peaks at 10 to 15 fC even where
the net charge cancels. On the source bench's 100 pF filter IN moves at most 0.31 mV.

**The held sample after PD's rise (H1).** With OUT at VSS the SAR's open gate holds the whole sample
across it, and its off-current droops Cs. This is stated, not fixed: a real SAR puts volts across its
input switch during the conversion anyway (its top plate moves, or with bottom-plate sampling the
switch's leakage lands on a driven node), and subthreshold leakage hardly depends on Vds above a few
UT, so OUT's sleep level does not set the droop; the SAR's own gate does. Holding OUT at the sample in
sleep was planned and dropped after its review (Q1 to Q5 in doc/design_review.rst). doc/hold.md (`make
hold-record` on commit a2eb973) gives the droop at every corner and crossing with the fixture's gate:
up to 1.76 mV/us at fs_hot (1.62 V, 85 C) and 1.07 mV/us at ff_hot at IN = 1.3 V, so a sample holds
within 0.9 mV for 0.67 and 1.06 us there; at the cold corners, tt and ss_hot under 0.1 mV/us. PD raised
after a 1 us conversion leaves the conversion itself within 0.07 mV (fs_hot), because the awake buffer
keeps OUT at the sample meanwhile. MO2 takes OUT to VSS about 200 ns sooner than MO alone did, so the
droop starts that much earlier (the acquire row at ff_hot went from 0.26 to 0.35 mV, extracted).

**The new and changed devices** (sizes in um):

| leaf | device | model | W / L, nf | drain, gate, source, body (or terminals) | role |
|---|---|---|---|---|---|
| sardrv_bias | MI2 (was 2/0.5) | pfet_01v8 | 8 / 0.5, 2 | PDA, PD, VDD, VDD | PD's fall charges CD directly |
| sardrv_bias | MI1 (drain moved) | nfet_01v8 | 1 / 0.5, 1 | PDR, PD, VSS, VSS | PD's rise discharges CD through RD |
| sardrv_bias | RD | res_high_po_0p35 | 0.35 / 42, one straight segment | PDA, PDR, body VSS | the delay's R, 47 kohm at tt |
| sardrv_bias | CD | cap_mim_m3_1 | 13 x 13 | top PDA, bottom VSS | the delay's C, 0.35 pF |
| sardrv_bias | MI6 | pfet_01v8_lvt | 2 / 0.5, 1 | PDS, PDA, VDD, VDD | threshold of PDA at half VDD |
| sardrv_bias | MI5 | nfet_01v8 | 1 / 0.5, 1 | PDS, PDA, VSS, VSS | the same inverter's nfet |
| sardrv_bias | MT1, MT2 | pfet_01v8 | 4 / 0.5, 1 each | SX, PDS, VDD, VDD; PDXB, PDS, SX, VDD | Schmitt trigger, pull-up stack |
| sardrv_bias | MT3, MT4 | nfet_01v8 | 2 / 0.5, 1 each | PDXB, PDS, SY, VSS; SY, PDS, VSS, VSS | Schmitt trigger, pull-down stack |
| sardrv_bias | MT5 | pfet_01v8 | 1 / 0.5, 1 | VSS, PDXB, SX, VDD | Schmitt trigger feedback |
| sardrv_bias | MT6 | nfet_01v8 | 0.5 / 0.5, 1 | VDD, PDXB, SY, VSS | Schmitt trigger feedback |
| sardrv_bias | MI4, MI3 | unchanged | 2 / 0.5, 1 / 0.5 | PDX, PDXB (input now the Schmitt trigger's output) | PDXB to PDX |
| sardrv_bias | MSX | nfet_01v8 | 0.42 / 2, 1 | SX, PDX, VSS, VSS | SX held at VSS in PD |
| sardrv_clamp | MO2 | nfet_01v8 | 32 / 0.15, 4 | OUT, G, VSS, VSS | holds OUT against Cs's charge |
| sardrv_clamp | MG1 | pfet_01v8 | 0.42 / 8, 1 | G, PDXB, VDD, VDD | G's weak pull-up in PD |
| sardrv_clamp | MG3 | nfet_01v8 | 2 / 0.5, 1 | G, OUT, VSS, VSS | G low while OUT is up |
| sardrv_clamp | MG2 | nfet_01v8 | 1 / 0.5, 1 | G, WH, VSS, VSS | G low once M6 conducts |
| sardrv_clamp | MD1 | pfet_01v8 | 8 / 0.18, 1 | WH, V1, VDD, VDD | copy of M6: WH high when M6 conducts |
| sardrv_clamp | MD2 | nfet_01v8 | 0.42 / 16, 1 | WH, G, VSS, VSS | WH's pull-down during the hold |
| sardrv_clamp | MD3 | nfet_01v8 | 0.42 / 4, 1 | WH, PDX, VSS, VSS | WH low in PD |
| sardrv_pair | MS5 (gate moved) | pfet_01v8 | 0.42 / 4, 1 | T, WH, VDD, VDD | tail node held until M6 conducts |
| sardrv_pair | MDM | nfet_01v8 | 8 / 1, 8 | SD, INP, SD, VSS | charge-cancelling dummy, beside M2 |
| sardrv_pair | MSD1 | pfet_01v8 | 1 / 0.5, 1 | SD, T, VDD, VDD | SD follows the tail node inverted |
| sardrv_pair | MSD2 | nfet_01v8 | 0.42 / 2, 1 | SD, PDX, VSS, VSS | SD low in PD |
| sardrv_comp | MS6 (gate moved) | pfet_01v8 | 1 / 0.15, 1 | GZ, WH, VDD, VDD | GZ held until M6 conducts |


## Wake-up

In power-down OUT sits at VSS, V1 and VZ at VDD, and the bias, the first stage and the servo are off.
PD's fall reaches PDX 5.3 to 12.9 ns later (extracted), and every switch driven by PDX and PDXB opens. NB comes up
on IBIAS alone. MO2 keeps OUT at VSS, MS6 keeps GZ at VDD and MS5 keeps the tail node at VDD until M6
conducts (WH, from MD1 on V1): with M1's gate (OUT) at VSS, M2 takes the whole tail, V1 falls, and VZ
comes down with it through Mz, whose gate is still at VDD. When M6 carries some tens of uA, WH rises,
MO2 lets go, and the loop slews OUT up to IN, so OUT's excursion after PD falls is IN itself (1.0 to
1.3 V). Without the hold VZ stayed near VDD until OUT had risen, and Cs's charge arriving through a
closing gate in that time lifted VZ 0.8 V above VDD (see "The SAR interface" above).

Mz, in weak inversion, carries at most about 100 uA, less than Cc's current while OUT rises from VSS.
MZC, a low-threshold NMOS diode from VZ to V1, takes the rest once VZ is a threshold above V1. Without
it VZ followed OUT up to 1.4 V above VDD and forward-biased MS9's drain junction (doc/failures.md); with
it VZ stays within 0.14 V of VDD (the wake deck with VZ probed, schematic, a one-off run not kept, before
the sleep hold). Once the hold lets go, OUT slews up and overshoots IN by about 0.1 V at ff_hot before it
settles (doc/model_wake.png, the wake bench on the extracted core of commit a2eb973). While awake MZC carries nothing, because VZ - V1 is tens of mV, so
Rz is Mz alone.

The servo starts from H at VSS, with V1R above its level, and pulls V1R down as H rises. CH, 26 x 26 um, slows the
move that Mz's gate charge then makes on OUT, and the servo trims Rz for some hundreds of ns after PD
falls. No row judges that directly; the acquire rows, whose first sample follows each wake, are met.

The source bench drives IN through 10 kohm with 100 pF to VSS, an MCU pin's anti-alias filter, with
its source steady. On the extracted core (`make test` on commit a2eb973), worst of IN = 1.0, 1.15 and
1.3 V:

| corner | wake_us, 1 kohm | wake_us on the filter | IN after PD falls (mV, pC) | IN after PD rises (mV, pC) |
|---|---|---|---|---|
| tt | 0.217 | 0.215 | 0.24, 0.025 | 0.23, 0.023 |
| ss_cold | 0.238 | 0.236 | 0.31, 0.032 | 0.27, 0.028 |
| ss_hot | 0.221 | 0.219 | 0.28, 0.029 | 0.22, 0.022 |
| ff_hot | 0.198 | 0.197 | 0.22, 0.023 | 0.18, 0.018 |

On the circuit before the SAR interface changed (commit 0db1d40, extracted) IN moved 0.58 to 0.59 mV
(0.060 pC) over PD's fall and 0.32 to 0.42 mV (0.052 pC) over its rise, and the wake took 0.216 to
0.225 us on 1 kohm; earlier still, while a hold gate tied OUT to IN, IN fell 50 to 86 mV (W2 and W3 in
doc/design_review.rst).

The wake-up is longer than with the hold (0.098 to 0.155 us before) because OUT now slews from VSS and
NB rises on IBIAS alone; the acquire bench closes the SAR's gate 1 us after PD falls.

## Power-down

In PD every internal node is held by a named device, and the pdfloat bench shows it: from starts at VSS
and at VDD, no node of 24 (those of the PD buffer, the sleep hold and the dummy's drive among them) ends more than
10 mV apart after 2 us, at every corner on the extracted core.

| node | held by | to |
|---|---|---|
| PDXB, PDX | the PD buffer: MI1 and RD, MI2, MI5 and MI6, the Schmitt trigger MT1 to MT6, MI3 and MI4 | VSS, VDD |
| PDA, PDR (the delay's RC node) | MI1, through RD for PDA | VSS |
| PDS, SX, SY (the Schmitt trigger's input and inner nodes) | MI6; MSX (0.42/2); MT3 and MT4 | VDD; VSS; VSS |
| G (MO2's gate) | MG1, once MO has taken OUT down | VDD |
| WH | MD3 and MD2, with MD1 off | VSS |
| SD (MDM's source and drain) | MSD2 | VSS |
| NB | MS2 | VSS |
| PB | MS3, with the PB diode's drain opened by MSP | VSS |
| PBD (PB diode's drain) | MBP, fully on | VDD |
| IBIAS | MS1 opens the path; the pin is held by the reference's own source | its compliance |
| N1 (mirror) | MS4 | VDD |
| T (tail) | MS5, weak (0.42/4), on WH | VDD |
| V1 | MS8, weak (0.42/4) | VDD |
| VZ | MS9 (0.42/0.5), and Mz to V1 | VDD |
| GZ | MS6 on WH, and MPR with PB at VSS | VDD |
| V1R | MS7 | VDD |
| H, HD (servo) | MS10, MS11 | VSS |
| ST (servo tail) | MS12 | VDD |
| OUT | MO (nfet_01v8 1/0.5), then MO2 (32/0.15) once OUT is below about 0.3 V | VSS |

OUT goes to VSS rather than VDD because of the SAR's gate. The SAR samples, opens its gate and converts
while the buffer sleeps, and the gate's low-threshold devices sit next to Cs: with OUT at VDD its PMOS
(at Vsg = 0) leaked 1.2 uA into Cs at ff_hot, while at VSS its NMOS leaks about 2 nA. Once OUT is down
Cs therefore falls about 1.1 mV/us at ff_hot through the fixture's gate; the acquire bench reads Cs
2 ns before and 500 ns after each PD rise, 0.35 mV at ff_hot (`make test` on commit a2eb973). At the
crossings the worst is fs_hot (1.62 V, 85 C) at IN = 1.3 V, 0.74 mV, and at fs_hot with 1.98 V the droop
is under 0.1 mV/us (doc/hold.md). That dependence on VDD and on the
held level is the one of the gate's low-threshold PMOS, whose Vsg is then Cs - VDD = -0.31 V; the
device currents were not probed. A parked level other than the sample itself would not remove it:
once OUT is below Cs the PMOS's Vsg is set by Cs and VDD alone, and its subthreshold current hardly
depends on Vds above a few UT. The hold at IN kept Vds near 0, at the cost of W2 and W3.
A SAR that converts for longer than the bench's 500 ns at a low supply and a high temperature sees
that droop grow with the time (about 1.4 mV/us in this case, 1.5 LSB a microsecond).
M6's off current flows to VSS through MO, so the power-down current at ff_hot is 67.6 nA (extracted,
commit a2eb973; 66 nA before the SAR interface changed, 31.6 nA while OUT was held at IN).

V1's pull-up is weak on purpose: V1, and VZ with it through Mz, rise over about a microsecond, so that Cc
never lifts OUT while MO takes it down. MO2, strong enough to hold OUT against the mA that the SAR's gate
carries when it closes onto Cs, turns on only once MO has taken OUT below about 0.3 V, so it does not
hasten PD entry much; it does bring OUT to VSS about 200 ns sooner, which raised the acquire bench's
reading across PD's rise at ff_hot from 0.26 to 0.35 mV, and the hold bench's drop 1 us after PD's rise
at IN = 1.3 V from 0.79 to 0.89 mV, at the same rate of 1.07 mV/us (extracted; the benches on the
circuit of a41a247 against `make test` and `make hold-record` on a2eb973). MS9
is stronger than before (0.42/0.5) so that Cc, now charged across the whole supply, still reaches VDD
within 2 us at ss_cold. PB is held low rather than high so that at wake it rises to its level within
about 10 ns, and ST is held high so that at wake it only falls (see doc/failures.md).

The clamp's devices other than the hold (MO2, MG1 to MG3, MD1 to MD3) are driven by PDX and PDXB alone,
so with PD low they are off whether or not IBIAS flows. With IBIAS absent and PD low from the start, NB
stays at VSS, G stays low and OUT is held by nothing but leakage: after 23 us at IN = 1.15 V it has
drifted to 1.77 V at tt, 1.61 V at ss_cold and 1.96 V at ff_hot, and VDD draws 0.63, 0.28 and 79 nA
(0.02 to 2.7 nA before MO2; the 79 nA presumably MO2's off current with OUT high, the device currents
were not probed). With IBIAS absent
after a sleep the hold never ends, since M6 never conducts: MO2 keeps OUT at VSS and VDD draws 0.74,
0.07 and 131 nA 17 to 20 us after PD's fall. IN still sees only the gates of M2 and MDM. These figures
are from one-off runs on the schematic of commit ab74e09 (the reference's output left open), not kept.

## The nulling resistor

Rz is Mz's channel at Vds = 0. Its gate, GZ, sits one Mzr diode above V1R, where Mzr is Mz's copy at the
same length carrying Ir = 5 uA from PB. M6R is 8 of M6's 64 fingers, drawn between M6's two halves, so
V1R = VDD - Vsg6 and Mz sees Mzr's gate drive. Both Mz and Mzr sit in weak inversion, which keeps GZ
below VDD at the hot fast-PMOS corners; there Rz = n UT / (Ir Wz/Wzr) and gm6 is close to I6/(n UT), so
Rz gm6 depends on the ratio of two currents from one mirror and of two widths.

Weak inversion makes Rz exponential in any error between V1R and V1 (a factor e for each 51 mV). M6 is
short (0.18 um) for the V1 window, and its drain sits at OUT while M6R's drain sits at its own gate, so
the two would differ by up to 30 mV. The servo (a 5 uA pair of pfet_01v8_lvt 32/2 comparing V1 and V1R,
an NMOS mirror 8/4, and CH, a 26 x 26 um MIM at its output H as its dominant pole) drives the servo part
of the replica's sink (M7RB) beside a fixed part on NB (M7RA). Its offset, 1.54 mV sigma over 50
samples at tt (extracted, `make test` on commit a2eb973), keeps Rz gm6 at or above 1.29 in every sample
at tt and 1.25 at the sf_hot crossing. Where Mz's gate runs out of headroom (ff_hot and fs_hot: MPR in triode), GZ rises towards VDD
and Rz moves to the larger, safe side, as the plan intended.

Mz and Mzr each have their own isolated p-well with the body tied to the source (V1 and V1R), drawn
with a deep n-well each.

## Operating points

doc/operating-points.md (generated by `make op-table`) lists every transistor's bias and region at
ss_cold and ff_hot, IN = 1.0 and 1.3 V, on the schematic. Every amplifying device is saturated. M6, M6R,
M3/M4 and Mzr sit in weak inversion by design (low Vsg6 for the V1 window; Mzr for GZ's headroom). At
ff_hot MPR, the Ir source, is in triode (Vds 0.06 to 0.07 V): GZ has run out of headroom there, as the
plan's review foresaw (R2), and Rz moves to the larger, safe side (Rz gm6 1.68 at ff_hot).
The devices that the SAR interface added (PD buffer, hold, MDM, MSX) sit at the rails while awake and
carry no current there; the op bench runs awake only, so their power-down and transition states are
described under "Power-down" and "The SAR interface" instead.

## What the extraction leaves out

The extraction is capacitance only (wire resistance is not extracted), and Magic does not extract the
junctions of Mz's and Mzr's isolated p-wells to their deep n-wells: by the kit's pw2dn area and
perimeter terms at 0.9 V of reverse bias, about 135 fF from V1 to VDD and 30 fF from V1R to VDD. Neither
is in the schematic. With both added to the extracted netlist as capacitors (a one-off run of loop, psrr,
step and wake at tt, ss_hot and ff_hot on commit 6dd4c93, not kept), the phase margin fell by about 1 deg
(62.3 deg at ff_hot), the UGB by under 1 %, and no row moved by more than that.

## Differences from the plan

The "before" figures in this table come from exploratory schematic runs made while designing, which
were not kept; the "after" figures are from the runs named under Results in the README.

| plan | here | why |
|---|---|---|
| sardrv_comp ports VDD VSS V1 OUT NB PB PDX PDXB | VZ added as the ninth port | sardrv_clamp pulls VZ up in PD, and VZ is inside sardrv_comp |
| replica sets Mz's gate directly | a servo holds V1R at V1 | the short M6's drain voltage put V1R up to 30 mV off V1 |
| M6 about 60 um at Vov 0.1 V, I6 165 uA | 384/0.18 at 120 uA, weak inversion | Vsg6 below 1.0 V at ss_cold for the V1 window at IN = 1.3 V |
| tail 60 uA, pair W L 30 um^2 | tail 130 uA, pair 24/1 in 0.5 um fingers | a lower tail node at IN = 1.3 V on 1.62 V: M1's margin at the sf_cold crossing was -9 mV |
| lvt mirror, W L 20 um^2 at Vov 0.2 V | standard pfet_01v8 368/0.22 | Vsg3 tracks Vsg6 over process and temperature, so M1 and M2 see equal Vds: PSRR 46 dB at ss_cold |
| PD switches at minimum size | V1 and tail pull-ups weak; PD buffer at L = 0.5 | V1 and VZ rise slowly on PD entry, so Cc does not lift OUT; the 0.15 um inverter leaked 97 nA at ff_hot |
| OUT held in PD from a level inside the macro, or a rail with the wake paying for the slew | VSS, through MO; MZC, a diode from VZ to V1, for the wake from VSS | a level inside the range draws current in PD or floats; at VDD the SAR gate's low-threshold PMOS leaked Cs (381 mV in 500 ns at ff_hot), at VSS its NMOS leaks about 2 nA |
| the plan's floorplan, blocks in one row | four device rows with channels; Cc beside Mz | one cell for the whole core, matched pieces kept in one row each |
| internal PD edge about 20 ns late on the rise, an RC with hysteresis | RD CD and a Schmitt trigger, 14.7 to 24.5 ns extracted; the first inverter's pfet is lvt | a pfet_01v8 inverter's threshold fell to 0.26 VDD at ss_cold and stretched the delay to 53 ns |
| the clamps release in an order, or VZ gets a clamp | MO2 holds OUT until M6 conducts, and MS6 and MS5 hold GZ and the tail node as long; no VZ clamp | VZ stays with V1 through Mz when GZ is held; a clamp on VZ cannot hold 0.3 V above VDD without a switch, and a switch must let VZ follow V1 down at wake |
| a dummy on INP, about 5 fC residual, at most 15 fC per edge | MDM 8/1, 8 to 32 fC per edge extracted | its charge follows IN - Vt, and M2 overshoots at the wake-up (doc/failures.md) |

## What the macro does not have

The macro has no clock pin and no logic: PD acts through inverters and switches, so the sign-off's logic,
Liberty and timing items have nothing to act on, and there is no OpenROAD flow. No block is self-biased: every current comes from
IBIAS, so there is no start-up circuit, and power-up is shown by the acquire bench's 1 us VDD ramp.
Its input range is 1.0 to 1.3 V: the rail-to-rail input stage that the specification names as later
work is not built (signoff/pending, sardriverbuffer_rr).
