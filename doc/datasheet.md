# sardriverbuffer datasheet

sardriverbuffer is the unity-gain input driver of a 10-bit SAR ADC in a SKY130 microcontroller (sky130A,
1.8 V devices). It buffers an analog input of 1.0 to 1.3 V onto the SAR's 2 pF sampling capacitor (Cs),
through the SAR's CMOS transmission gate, and settles there to within 0.9 mV (half an LSB) in well under
250 ns. It sits next to the CPU's switching logic, so every figure below is taken with a square ripple on
VDD. A power-down pin (PD) lets firmware turn it off between conversions, and it wakes to 0.9 mV in
under 1 us.

The amplifier is a Miller two-stage: an NMOS input pair with a PMOS mirror, a wide common-source PMOS
second stage (M6) with an NMOS sink, and a compensation capacitor Cc with a nulling resistor. The
nulling resistor is a triode nfet_01v8 (Mz) whose gate is set by a scaled replica of the second stage
(M6R and its sink) and a diode copy of Mz (Mzr), so that Rz follows 1/gm6 over process, supply and
temperature and keeps the zero in the left half-plane. A small servo holds the replica's gate node V1R
at V1, the second stage's own gate node, which takes M6's drain voltage out of Rz. OUT is tied to the
inverting input inside the macro. The block diagram is in the [README](../README.md), the design notes in
[design-notes.md](design-notes.md), the floorplan in [layout.md](layout.md), and every transistor's bias
in [operating-points.md](operating-points.md).

Every figure in this datasheet comes from transistor-level simulation in ngspice with the kit's device
models, on the core extracted from the drawn layout (Magic, capacitance only) unless it says schematic.
The benches and corners are those of the sign-off configuration, signoff/sardriverbuffer.toml.

## Pins

| pin | direction | range | function | with PD high |
|---|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | supply of every branch | no branch conducts |
| VSS | supply | 0 V | ground and substrate | |
| IN | analog input | 1.0 to 1.3 V | non-inverting input: the gates of M2 and of its charge-cancelling dummy MDM, nothing else | no DC; over PD's fall at most 0.032 pC, over PD's rise at most 0.028 pC |
| OUT | analog output | follows IN | drives the SAR's transmission gate and Cs | held at VSS by MO (nfet 1/0.5), then by MO2 (32/0.15) once it is down |
| PD | digital input | 0 or VDD | high: power down; low: active; its rise acts 14.7 to 24.5 ns late, its fall 5.2 to 14.9 ns late | |
| IBIAS | current input | 10 uA into the pin | bias reference, sunk by an NMOS diode | no path to VSS: the pin rises to its source's compliance |

IBIAS must be fed from a current source referred to VDD (the bench uses a PMOS mirror of 4/2 devices on
its own rippled supply). The pin sits one NMOS diode drop above VSS, 0.58 V at ff_hot and 0.70 V at
ss_cold (MB's Vgs and the PD switch MS1's Vds in the op bench on the schematic, the run behind the sizing
relations below). Every current in the macro is a mirror of IBIAS: there is no self-biased
block and so no start-up circuit.

PD is a CMOS input to a delay and a Schmitt trigger, with no logic and no clock behind them. Its rise
reaches the macro's switches 14.7 to 24.5 ns late (an RC of the kit's poly resistor and a MIM, so IBIAS
does not set it), its fall 5.2 to 14.9 ns late. When PD has risen, every branch is cut and every
internal node is held by a switch; OUT is pulled to VSS. When PD falls, the switches open, OUT is held at
VSS until the second stage conducts, and then slews up from VSS to IN. IN is a MOS gate at every moment.
OUT sits at VSS in sleep rather than at VDD because of the SAR's gate: its low-threshold PMOS at
Vsg = 0 next to Cs leaked 1.2 uA at ff_hot with OUT at VDD, while at VSS the gate's NMOS leaks a few nA.
How PD and the SAR's gate may be ordered, and what the held sample does meanwhile, is under "SAR
interface". With PD low and IBIAS absent no branch conducts and OUT is held only by leakage; with IBIAS
absent after a sleep, OUT stays held at VSS.

## SAR interface

The SAR's controller may wake the buffer, close and open its gate and raise PD in any order within
these bounds. Every figure is from the extracted core at the four corners (`make test` on commit
a2eb973) and at the crossings (`signoff sim` of the same benches on that commit), with the fixture's
gate (nfet_01v8_lvt 10/0.15 in two fingers and pfet_01v8_lvt 20/0.35 in four) and Cs of 2 pF.

| parameter | bound | figure | bench |
|---|---|---|---|
| setup, PD's rise before the gate opens | PD may rise up to 10 ns before the opening, or any time after it | Cs moves at most 0.098 mV (ff_hot), 0.086 mV at the crossings, against PD 50 ns after the opening | skew |
| PD's internal delay | rise 14.7 to 24.5 ns, fall 5.2 to 14.9 ns | over the corners and crossings | model bench, delay deck |
| the gate's closing against PD's fall | any time from 200 ns before to 300 ns after it | no node beyond a rail by more than 0.14 V; Cs within 0.9 mV of its final value 0.35 us after PD's fall at most | gate |
| wake-up to 0.9 mV, gate closed 1 us after PD's fall | | 0.24 us (ss_cold), on 1 kohm or on 10 kohm with 100 pF | wake, source |
| IN's charge at each PD edge | 0.015 pC (own row, not met) | 0.032 pC over the fall, 0.028 pC over the rise (ss_cold, IN = 1.3 V) | source |
| the held sample's droop after PD's rise | stated, set by the SAR's gate | up to 1.76 mV/us at fs_hot, 1.07 mV/us at ff_hot (table below) | hold |

![SAR timing](sar_timing.png)

The picture (`make plots` on commit 08ce57a, tt, extracted) shows both orders. On the left PD
rises 10 ns before the gate opens: PDX follows about 18 ns after the pin, after the opening, and OUT
falls only then, while Cs keeps its sample. On the right the gate closes at PD's fall onto Cs holding
1.3 V with IN at 1.0 V: MO2 holds OUT at VSS, so Cs is discharged there rather than kicking OUT and VZ,
and once the second stage conducts the buffer charges Cs to IN; VZ stays below VDD + 0.12 V.

**The source at IN.** The charge that moves through IN at each PD edge steps IN by that charge over the
source's filter capacitance, and IN recovers with the source's resistance times that capacitance. With
0.032 pC, a 100 pF filter steps 0.32 mV (the source bench reads 0.31 mV at worst behind 10 kohm), a 30 pF
one about 1.1 mV; behind 10 kohm the 30 pF filter recovers with 0.3 us, the 100 pF one with 1 us. A
source whose filter is 40 pF or more, or whose sample is taken more than a few of its time constants after
PD's fall, sees less than 0.9 mV.

**The held sample.** Once PD has risen, OUT goes to VSS and the open gate holds the whole sample across
it; its off-current droops Cs. The droop is the SAR's gate's own, since subthreshold leakage hardly
depends on Vds above a few thermal voltages and a real SAR moves its sampling capacitor's plates during
the conversion anyway. With the fixture's gate, at IN = 1.3 V, where it is largest (doc/hold.md, `make
hold-record` on commit a2eb973). These figures hold for that gate as drawn, its nfet in two 5 um fingers
and its pfet in four: a low-threshold gate's off-current depends on how it is fingered in the kit's
models, so a SAR's own gate sets its droop.

| corner | droop (mV/us) | longest hold within 0.9 mV, PD 50 ns after the opening (us) | the same, PD raised after a 1 us conversion (us) |
|---|---|---|---|
| tt | 0.016 | more than 3 | more than 3 |
| ss_cold | 0.0004 | more than 3 | more than 3 |
| ss_hot | 0.093 | more than 3 | more than 3 |
| ff_hot | 1.07 | 1.06 | 2.01 |
| fs_hot (1.62 V, 85 C) | 1.76 | 0.67 | 1.58 |
| ff_hot_low (1.62 V, 85 C) | 1.40 | 0.90 | 1.84 |
| sf_hot | 0.93 | 1.34 | 2.29 |
| ff_hot_slow_passives | 0.84 | 1.32 | 2.26 |
| the other crossings | 0.12 at most | more than 3 | more than 3 |

Raising PD after the conversion rather than right after the opening removes the droop from the
conversion itself (Cs within 0.07 mV 1 us after the opening at fs_hot), because the awake buffer holds OUT
at the sample; the times in the last column count from the opening. A SAR that converts for longer than
the hold at a low supply and 85 C should keep the buffer awake until its conversion ends, or use a gate
with less off-current.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| input IN | 1.0 to 1.3 V, from a 1 kohm source in the benches |
| bias current into IBIAS | 10 uA |
| load | the SAR's transmission gate (nfet_01v8_lvt 10/0.15 in two fingers and pfet_01v8_lvt 20/0.35 in four, clocks through 100 ohm) and Cs, a 2 pF cap_mim_m3_1 (31.5 x 31.5 um) |
| supply ripple | square, 20 mV peak to peak at 100 kHz, 1 ns edges, through 1 ohm |
| PD drive | 0 or VDD through 100 ohm, 1 ns edges |

The characteristics below hold over the four corners of the sign-off:

| corner | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ss_hot | ss | 1.62 | 85 | high |
| ff_hot | ff | 1.98 | 85 | low |

The AC benches (loop gain, PSRR) take the supply at its corner value less half the ripple. The kit's
cross corners (fs and sf, hot and cold, ff at 1.62 V, and passives against transistors) run in a
configuration of their own, signoff/sardriverbuffer_crossings.toml, and are listed in the README.

## Electrical characteristics

<!-- generated: electrical begin -->
Generated by doc/datasheet_tables.py (`make datasheet`) from `signoff run signoff/sardriverbuffer.toml`
on commit a2eb973, every figure on the core extracted from the drawn layout except the rows whose
conditions say model: those are the behavioural model's (model/sardriverbuffer.va, its parameters
taken by the model bench from the extracted core at the same corner). Min and max are over the
four corners and the input levels and edges each bench uses, and typ is the tt corner (a range where the
bench gives one value for each input level or edge). A row with mismatch samples gives the least and
greatest sample. The mismatch samples are of the extracted netlist with each device's fingers merged
into one instance (make extract); the kit's mismatch grows as an instance narrows, so the drawn
fingers written one instance each spread wider. Do not edit: run the rule again.

| parameter | conditions | min | typ (tt) | max | limit | unit | status |
|---|---|---|---|---|---|---|---|
| Unity-gain bandwidth | switch closed | 25.4 | 32.1 to 32.7 | 33.5 | at least 20 | MHz | met |
| Phase margin | switch closed | 63.3 | 64.5 to 65.3 | 71.7 | at least 55 | deg | met |
| Phase margin | switch open | 76.3 | 76.6 to 77.2 | 82.0 | at least 55 | deg | met |
| Settling time to 0.9 mV at Cs | 0.3 V step, worse edge | 61.4 | 63.6 | 70.0 | at most 250 | ns | met |
| PSRR from VDD | 100 kHz | 46.1 | 49.4 | 49.4 | at least 36 | dB | met |
| Input offset, sigma | 50 mismatch samples, IN = 1.15 V, fingers merged, tt |  | 1.39 |  | at most 2.5 | mV | met |
| Wake-up time to 0.9 mV | from PD falling, switch open | 0.198 | 0.217 | 0.238 | at most 1 | us | met |
| Active supply current | VDD and IBIAS, tt only |  | 283 |  | at most 400 | uA | met |
| Stretch: power-down current | VDD and IBIAS, PD high, ff_hot only | 67.6 |  | 67.6 | at most 100 | nA | met (stretch) |
| Stretch: PSRR from VDD | 1 MHz | 29.5 | 31.4 | 31.5 | at least 20 | dB | met (stretch) |
| Acquisition error | duty-cycled sequence, tt only |  | 0.0115 |  | at most 0.9 | mV | met |
| Acquisition error | duty-cycled sequence | 0.0115 | 0.0115 | 0.353 | at most 0.9 | mV | met |
| Model settling time against transistors | model and extracted core, same corner | 0.980 | 0.980 | 8.59 | at most 15 | % | met |
| Rz gm6 | every input level | 1.40 | 1.42 to 1.45 | 1.68 | 1.05 to 3 |  | met |
| Nodes floating in power-down | after 2 us of PD, two starts | 0 | 0 | 0 | at most 0 |  | met |
| IN's largest deviation from its source (10 kohm, 100 pF at the pin) over PD's fall and the 2 us after it, every input level (W2) |  | 0.172 | 0.172 to 0.239 | 0.314 | at most 0.9 | mV | met |
| IN's largest deviation from its source (10 kohm, 100 pF at the pin) over PD's rise and the 2 us after it, every input level (W3) |  | 0.0773 | 0.0871 to 0.230 | 0.275 | at most 0.9 | mV | met |
| Wake-up from PD's fall to 0.9 mV of final output with IN on an MCU pin's filter (10 kohm, 100 pF) |  | 0.197 | 0.215 | 0.236 | at most 1 | us | met |
| Servo overshoot | 100 nA step into H, both edges | < 0.001 | < 0.001 | 0.572 | at most 10 | % | met |
| Servo offset V1 - V1R, sigma | 50 mismatch samples, IN = 1.15 V, fingers merged, tt |  | 1.54 |  | at most 2.5 | mV | met |
| Rz gm6, each mismatch sample | 50 samples, every input level, tt | 1.30 |  | 1.56 | 1.05 to 3 |  | met |
| V1R - VDD after PD falls | both wake-ups | 0.0261 | 0.0288 to 0.0289 | 0.0290 | at most 0.3 | V | met |
| Servo tail node ST after PD falls | both wake-ups, lowest | 1.18 | 1.41 to 1.43 | 1.62 | at least -0.3 | V | met |
| Phase margin, each mismatch sample | 30 samples, switch closed, tt | 62.7 |  | 67.1 | at least 55 | deg | met |
| PSRR at 100 kHz, each mismatch sample | 30 samples, tt | 49.3 |  | 49.6 | at least 36 | dB | met |
| Model: settling time to 0.9 mV at Cs | model, the step bench's sources | 62.7 | 63.0 | 69.1 | at most 250 | ns | met |
| Model: PSRR from VDD | model, 100 kHz, worst level | 48.3 | 50.0 | 50.1 | at least 36 | dB | met |
| Model: wake-up time to 0.9 mV | model, the wake bench's sources | 0.219 | 0.226 | 0.258 | at most 1 | us | met |
| Output noise on Cs, integrated | 1 kHz to 1 GHz, IN = 1.15 V, .noise estimate | 107 | 131 | 156 | at most 300 | uV | met |
| Deviation from the best straight line | IN 1.0 to 1.3 V, least squares | 0.00869 | 0.0110 | 0.0554 | at most 0.9 | mV | met |
| Cs's error with PD rising 10 ns before to 5 ns after the gate opens, against PD 50 ns after, IN at 1.0 and 1.3 V (H2) |  | < 0.001 | < 0.001 to 0.0203 | 0.0979 | at most 0.9 | mV | met |
| Largest excursion of V1, VZ, T, N1, V1R, GZ or OUT beyond a rail with the gate closing 200 ns before, at, or 50, 150 or 300 ns after PD's fall, Cs 0.3 V from IN, both signs (H3) |  | 0.0725 | 0.0848 to 0.105 | 0.124 | at most 0.3 | V | met |
| Cs within 0.9 mV of its final tracked value after PD's fall, the gate closing 200 ns before, at, or 50, 150 or 300 ns after it, Cs 0.3 V from IN, both signs (H3) |  | 0.332 | 0.341 | 0.341 | at most 1 | us | met |
| Charge into IN over PD's fall and the 2.4 us after it, the largest move of the charge counted from the edge, on the source bench's filter, every input level (W4) |  | 0.0179 | 0.0179 to 0.0251 | 0.0319 | at most 0.015 | pC | missed |
| Charge into IN over PD's rise and the 2 us after it, the largest move of the charge counted from the edge, on the source bench's filter, every input level (W4) |  | 0.00783 | 0.00870 to 0.0232 | 0.0276 | at most 0.015 | pC | missed |
<!-- generated: electrical end -->

The limits are the specification's and the project's own rows; rows whose parameter starts with
"Stretch" gate nothing. The rows marked model hold the behavioural model to the transistors (its
settling within 15 %) and to the specification's own limits (see "Behavioural model" below). The
whole run's verdict is SIGNOFF OPEN: every row is met but the two charge rows of the SAR interface
(the charge into IN over each PD edge, at most 0.015 pC), which stand in signoff/pending after four
recorded attempts. The acquisition error
is the worst sampled error of a sequence of duty-cycled acquisitions at three levels, each compared with
a long-track reference, so it leaves out the offset.

### Offset and static transfer

The specification limits only the offset's spread, because the macro has no trim. The transfer bench
sweeps IN from 1.0 to 1.3 V in 10 mV steps (a DC sweep with the switch closed and PD low) and reads
OUT - IN at the IN pin. A DC analysis takes the ripple source at its low level, so VDD is the corner's
value less half the ripple (10 mV) and less the drop on the bench's 1 ohm. The offset without mismatch
(systematic) is not zero, falls as IN rises at every corner, and is largest at ff_hot. The gain error is
the slope of the least-squares line through OUT against IN, less one, and the deviation from that line
is the own row's figure (at most 0.9 mV at every corner). How the offset splits between the loop's
finite gain and the first stage's systematic imbalance has not been measured. The table gives the
systematic offset at three levels beside the spread of the 50 mismatch samples, which are taken at
IN = 1.15 V. Both come from the whole signoff run named in the electrical table (commit a2eb973).

<!-- generated: offset begin -->
Generated by doc/datasheet_tables.py from the runs on commit a2eb973, extracted core: the offset
without mismatch (systematic), the gain error and the deviation from the best straight line from the
transfer bench at every corner (IN swept from 1.0 to 1.3 V), and the samples from the offset and comp
benches' fixed-seed mismatch samples at tt (IN = 1.15 V) on the extracted netlist with each device's
fingers merged into one instance. The offset is OUT - IN.

| figure | tt | ss_cold | ss_hot | ff_hot | unit |
|---|---|---|---|---|---|
| Offset without mismatch (systematic), IN = 1 V | 1.50 | 0.500 | 0.553 | 3.19 | mV |
| Offset without mismatch (systematic), IN = 1.15 V | 1.23 | 0.268 | 0.266 | 2.80 | mV |
| Offset without mismatch (systematic), IN = 1.3 V | 0.932 | -0.0875 | -0.104 | 2.39 | mV |
| Gain error, IN 1.0 to 1.3 V | -0.190 | -0.187 | -0.218 | -0.265 | % |
| Deviation from the best straight line | 0.0110 | 0.0554 | 0.0286 | 0.00869 | mV |
| Offset, mean of 50 samples | 1.30 | | | | mV |
| Offset, sigma of 50 samples | 1.39 | | | | mV |
| Offset at IN = 1.15 V, systematic plus 3 sigma | 5.41 | | | | mV |
| Offset, largest of 50 samples | 3.85 | | | | mV |
| Servo offset V1 - V1R, mean of 50 samples | 0.200 | | | | mV |
| Servo offset V1 - V1R, sigma of 50 samples | 1.54 | | | | mV |
<!-- generated: offset end -->

### Noise

The noise bench runs ngspice's .noise on the circuit of the other benches, with IN at 1.15 V through
the bench's 1 kohm source, the switch closed and PD low, and integrates the noise density at Cs from
1 kHz to 1 GHz. Every kit device makes noise (the core, the SAR gate's two devices and the IBIAS
mirror's two; the MIM capacitors are noiseless), and so does every resistor of the bench. The 10 uA
reference behind the IBIAS mirror is an ideal source and silent. ngspice has no periodic noise analysis
and its devices are silent in transient, so the figure is an estimate from .noise of the noise on Cs
while it tracks, not a simulation of what the gate's opening samples. The table comes from the same
run as the transfer rows above.

<!-- generated: noise begin -->
Generated by doc/datasheet_tables.py from the noise bench's logs in the run on commit a2eb973,
extracted core: .noise at Cs with the switch closed, PD low and IN at 1.15 V through 1 kohm.

| corner | integrated, 1 kHz to 1 GHz (uV rms) | density at 1 kHz (nV/sqrt(Hz)) | density at 1 MHz (nV/sqrt(Hz)) | density at 10 MHz (nV/sqrt(Hz)) |
|---|---|---|---|---|
| tt | 131 | 292 | 19.9 | 14.6 |
| ss_cold | 107 | 281 | 18.3 | 12.4 |
| ss_hot | 138 | 308 | 22.1 | 17.5 |
| ff_hot | 156 | 290 | 20.6 | 15.8 |
<!-- generated: noise end -->

The density plot is under "Curves". kT/C of 2 pF is 45.5 uV rms at 27 C; the figures are about three
times that, because the amplifier's own noise fills its closed-loop bandwidth. At tt the density is flat
at 14 to 16 nV/sqrt(Hz) from 3 to 30 MHz and falls above about 60 MHz. In the noise bench's run on commit 9c16436
(the core before the clamp's change, which read 132 uV at tt) that floor over an equivalent noise
bandwidth of 78 MHz gave 128 uV, and the flicker noise below 1 MHz added 35 uV (in power); the
densities above are the same to three digits. ss_cold is lowest (107 uV) and ff_hot highest (157 uV), following the temperature and the
closed-loop bandwidth (equivalent noise bandwidths of 68 and 94 MHz).

With ngspice's per-device summary added to the deck (a one-off run at tt and ff_hot on commit 9c16436,
not kept), the input pair gives 43 % of the noise power at tt, M7 (the sink on OUT) 17 %, the mirror
M3/M4 11 %, the 1 kohm source 5 %, NB's diode MB 5 %, M6 5 %, the gate's pfet 4 % and Mz 4 %. At
ff_hot M7 is the largest single source (22 %). Flicker noise is 15 % of the power at tt. No device reads
nan. The only silent ones are a dummy with all four terminals on VSS and a MOS capacitor's flicker term
(no channel current), and in every device the gate-current and gate-resistance terms, which the kit's
models leave out.

### Other figures

<!-- generated: printed begin -->
Generated by doc/datasheet_tables.py from the logs of the signoff run on commit a2eb973 (extracted
core): figures that the benches print and no row judges. Min and max are over the corners in the last
column and the input levels and edges.

| figure | min | typ (tt) | max | unit | corners |
|---|---|---|---|---|---|
| Unity-gain bandwidth, switch open | 29.0 | 35.9 to 36.6 | 37.7 | MHz | tt, ss_cold, ss_hot, ff_hot |
| Gain margin, switch closed | 21.7 | 25.6 to 26.0 | 26.5 | dB | tt, ss_cold, ss_hot, ff_hot |
| Gain margin, switch open | 16.8 | 18.7 to 19.2 | 19.2 | dB | tt, ss_cold, ss_hot, ff_hot |
| The SAR gate's resistance (bench's gate, 10 uA) | 153 | 325 to 407 | 757 | ohm | tt, ss_cold, ss_hot, ff_hot |
| OUT's largest excursion after PD falls (1 kohm source) | 1.00 | 1.00 to 1.30 | 1.30 | V | tt, ss_cold, ss_hot, ff_hot |
| OUT's largest error after entering the 0.9 mV band | 0.894 | 0.896 to 0.898 | 1.71 | mV | tt, ss_cold, ss_hot, ff_hot |
| Rz (Mz at Vds = 0) | 632 | 724 to 731 | 1022 | ohm | tt, ss_cold, ss_hot, ff_hot |
| gm6 | 1.65 | 1.94 to 2.00 | 2.56 | mS | tt, ss_cold, ss_hot, ff_hot |
| Tail node | 0.181 | 0.225 to 0.473 | 0.513 | V | tt, ss_cold, ss_hot, ff_hot |
| M1's Vds margin over 0.1 V | 0.109 | 0.420 to 0.670 | 0.970 | V | tt, ss_cold, ss_hot, ff_hot |
| M2's Vds margin over 0.1 V | 0.108 | 0.439 to 0.704 | 1.04 | V | tt, ss_cold, ss_hot, ff_hot |
| Mz gate headroom (VDD - GZ) | 0.0589 | 0.181 to 0.197 | 0.327 | V | tt, ss_cold, ss_hot, ff_hot |
| Active supply current | 280 | 283 | 283 | uA | tt, ff_hot |
| Power-down current | 0.237 | 0.237 | 67.6 | nA | tt, ff_hot |
<!-- generated: printed end -->

## Sizing relations

The amplifier was sized from four relations: GBW = gm1/(2 pi Cc), the output pole gm6/CL at least 2.2
times GBW, SR = I_tail/Cc, and Cc at least five times Cgs6. The table takes each term from the
operating point at both ends of the input range.

<!-- generated: sizing begin -->
Generated by doc/datasheet_tables.py from the op bench on the schematic (`signoff sim
signoff/sardriverbuffer.toml op --schematic` at every corner, commit a2eb973), because only the
schematic keeps the device names; the measured UGB beside it is the signoff run's, extracted.
CL is the 2 pF sampling capacitor alone, as the specification's relation takes it.

| corner | IN (V) | gm1 (mS) | Cc (pF) | gm1/(2 pi Cc) (MHz) | UGB measured (MHz) | gm6 (mS) | gm6/(2 pi CL) (MHz) | p2/GBW | I_tail (uA) | SR = I_tail/Cc (V/us) | Cgs6 (fF) | Cc/Cgs6 | Cc/Cgg6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.739 | 2.61 | 45.0 | 32.1 | 1.95 | 155 | 3.44 | 122 | 46.9 | 191 | 13.7 | 8.10 |
| tt | 1.3 | 0.754 | 2.61 | 45.9 | 32.7 | 2.01 | 160 | 3.48 | 127 | 48.7 | 196 | 13.4 | 8.04 |
| ss_cold | 1 | 0.806 | 2.93 | 43.8 | 32.7 | 2.48 | 176 | 4.01 | 120 | 40.8 | 220 | 13.3 | 8.54 |
| ss_cold | 1.3 | 0.804 | 2.93 | 43.7 | 32.8 | 2.58 | 183 | 4.18 | 125 | 42.8 | 226 | 13.0 | 8.43 |
| ss_hot | 1 | 0.657 | 2.93 | 35.7 | 25.4 | 1.67 | 118 | 3.31 | 123 | 42.1 | 183 | 16.0 | 9.45 |
| ss_hot | 1.3 | 0.662 | 2.93 | 36.0 | 25.9 | 1.72 | 122 | 3.38 | 128 | 43.7 | 188 | 15.6 | 9.35 |
| ff_hot | 1 | 0.700 | 2.31 | 48.1 | 33.4 | 1.65 | 148 | 3.08 | 124 | 53.7 | 173 | 13.4 | 7.39 |
| ff_hot | 1.3 | 0.715 | 2.31 | 49.2 | 33.5 | 1.70 | 153 | 3.10 | 129 | 55.6 | 177 | 13.1 | 7.36 |
<!-- generated: sizing end -->

The measured UGB is 0.72 to 0.74 times gm1/(2 pi Cc) at every corner and input level, so the first
relation tracks the corners but overestimates the loop's crossover. The table does not break that
factor down; the loop bench, not the relation, is what the row judges. The output pole stays above 3
times GBW at every corner with CL taken as Cs alone, and Cc is more than 13 times Cgs6 (more than 7
times Cgg6). At the slowest slew rate in the table, a 0.3 V step needs about 7 ns of slewing.

## Curves

Each plot is written by doc/plots.py (`make plots`) from a `signoff sim` run of its bench at every
corner on the extracted core, and shows tt with solid lines and the worst corner of the plot's main
figure with dashed lines. The commit of the run is in each plot's title.

### Loop gain

![Loop gain and phase at tt and the worst phase-margin corner](loop_gain.png)

The loop gain is taken at INN by Middlebrook's voltage and current injections, with IN at 1.15 V, the
switch closed (Cs through the gate) and open (the gate's off-state load only). The loop bench runs three
input levels, and the electrical table spans all three.

### Step response

![0.3 V steps at Cs, both edges, with the 0.9 mV band](step.png)

IN steps from 1.0 V to 1.3 V and back through its 1 kohm source, and the settling time is the last
exit of Cs from the 0.9 mV band around its final value (the final value is Cs's mean over the last
100 ns of a 1.4 us window). The falling edge is the slower one at every corner: Cs undershoots it by 70
to 100 mV, rings once and then settles from below, while the rising edge overshoots by 3 to 7 mV (step bench at
every corner, the run behind the plot).

### PSRR

![PSRR against frequency at the three input levels](psrr.png)

PSRR is the ratio of an AC signal on VDD to the part of it that reaches OUT, unity gain, switch closed.
Above about 100 kHz, where the loop gain starts to fall, the rejection falls with it at 20 dB a
decade. The dotted curve is the behavioural model's at tt, IN = 1.15 V, from `make psrr-spectra` (see
"Behavioural model").

### Wake-up

![Wake-up transient: PD and OUT, OUT's error against the 0.9 mV band, V1R and ST](wake.png)

PD falls after 2.5 us and 3 us of sleep, with IN at 1.0 V and then 1.3 V and the switch open. The top
panels show PD and OUT, the middle ones OUT's error with the 0.9 mV band, and the bottom ones the
replica's gate node V1R and the servo's tail node ST against VDD. OUT starts from VSS, where MO and MO2
hold it in power-down; MO2 keeps it there until the second stage conducts, and then the loop slews it
up to IN. It settles within the band and stays there. doc/design-notes.md ("Wake-up") explains the
start, the hold, MZC and the servo.

### Output noise

![Output noise density at Cs and its integral from 1 kHz](noise.png)

The noise bench's density at Cs (top) and its rms integral from 1 kHz up (bottom), IN at 1.15 V through
1 kohm, switch closed. Below about 1 MHz the input pair's flicker noise dominates; the white floor of
the amplifier then holds up to the loop's closed-loop bandwidth, and most of the integral gathers between
3 and 100 MHz. `make noise-plot` draws it alone from a run of the noise bench, and `make plots` with the others
(commit 08ce57a for this one, the circuit of a2eb973).

### Layout

![The drawn macro round the core, and a close view of the input pair](layout.png)

The core is drawn whole in Magic from the kit's device generators (layout/sardrv_core.tcl): four device
rows with routing channels, the input pair in common centroid, and Cc beside Mz; the PD buffer with its
poly resistor RD and its MIM CD at the left, and the charge-cancelling dummy MDM on INP with its
drivers after the pair. The core cell measures 245.02 x 125.39 um (30,721 um^2) and the macro
(layout/sardriverbuffer.tcl) places it 2 um inside a 249.5 x 129.5 um cell (32,310 um^2), both from
their signoff runs in `make test` on commit a2eb973. The macro joins the core to six pins on metal5 at
the cell's left edge, each a straight wire from a via stack at the core's port label, with INN tied to
OUT in metal5; doc/layout.md gives the pins' rectangles and the macro's LEF. The picture is written from
the macro's GDS by `make layout-png` (on the commit named in doc/layout.md).

## Blind window

A 20 mV supply edge (the CPU's ripple, 1 ns edges) that falls just before the sampling gate opens
leaves its recovery on Cs. The blind window is the largest lead of such an edge before the opening at
which some acquisition still errs by more than 0.9 mV; an edge further ahead is safe. It is a recorded
sweep, not a row: `make blind-window` on commit a2eb973, the blind bench on the extracted core at every
corner, duty-cycled acquisitions at 1.0, 1.15 and 1.3 V, both edge signs, leads from 1000 ns down to
0.5 ns, integrated at reltol 1e-6 (doc/blind-window.md, with the whole table and its plot).

| corner | blind window | set by | every sample in the band from |
|---|---|---|---|
| tt | 12 ns | rising edge, 1.15 V, +1.300 mV | 14.9 ns |
| ss_cold | 14.9 ns | falling edge, 1.0 V, -0.906 mV (within 0.05 mV of the band) | 15 ns |
| ss_hot | 17 ns | falling edge, 1.0 V, -0.919 mV (within 0.05 mV of the band) | 20 ns |
| ff_hot | 10 ns | rising edge, 1.3 V, +2.832 mV | 12 ns |

An edge 20 ns or more before the opening leaves at most 0.56 mV at every corner, and one 50 ns or more
before it at most 0.020 mV; the worst, up to 13.3 mV, comes with the edge a few ns before the opening.
The sweep does not say what happens between two swept leads, and the error rings with the lead, so
20 ns is the safe figure at every corner.

## Long SAR record

The model carries what is too long for the transistors: `make -j4 sar-record` on commit 38afbd1 runs 5000
duty-cycled acquisitions at every corner on the behavioural model (cards from commit a2eb973), each as the
SAR uses the macro (PD falls, 1 us later a 250 ns track onto Cs holding the previous sample, the gate
opens, PD rises 50 ns later), at levels drawn uniformly from 1.0 to 1.3 V and sleeps from 0.5 to 1.5 us,
with the 20 mV, 100 kHz ripple running, so that the openings fall at every phase of it. Each sample is
read 20 ns after the opening against long-track references of its level and ripple half
(doc/sar-record.md, with the distribution). "Clear" samples have no supply edge within 50 ns before
the opening nor between the opening and the reading: 4913 of the 5000.

| corner | median abs error (mV) | 99th percentile (mV) | worst clear (mV) | worst (mV), edge lead | beyond 0.9 mV |
|---|---|---|---|---|---|
| tt | 0.0011 | 0.074 | 0.0065 | 10.7, 5 ns | 6, all with the edge 3 to 11 ns before the opening |
| ss_cold | 0.0019 | 0.072 | 0.0056 | 10.3, 3 ns | 7, edge 3 to 14 ns before |
| ss_hot | 0.0011 | 0.080 | 0.0084 | 10.3, 5 ns | 10, edge 3 to 16 ns before |
| ff_hot | 0.0021 | 0.064 | 0.018 | 10.6, 5 ns | 6, edge 3 to 11 ns before |

Every acquisition beyond 0.9 mV on the model had a supply edge 3 to 16 ns before the opening: within
the blind window that the transistor sweep found at tt, ss_cold and ss_hot, and at ff_hot three at
11 ns, between the sweep's 10 ns (the window there) and 12 ns (inside the band on the core). The first
500 acquisitions of the same sequence run on the extracted core at tt as a cross-check: worst clear
error 0.0055 mV on the core against 0.0038 mV on the model, worst overall 0.55 mV against 0.22 mV, none
beyond 0.9 mV on either. Each sample is read 20 ns after the opening, before PD rises, so the record
leaves out the held sample's droop through the gate once OUT is at VSS (see "SAR interface").

## Behavioural model

model/sardriverbuffer.va (Verilog-A, OpenVAF) models the macro at its pins: the pair saturating at its
tail current, the mirror's lag, Mz with its gate GZ and the servo's state, Cc, M6 and M7, the bias node
NB and its start on the reference, the supply's feedthrough through M6's gate drive, the offset, the
power-down state (OUT to VSS, VZ to VDD), and the supply and IBIAS currents. The model bench takes its parameters at each corner from simulations of the extracted
core and writes one card a corner (model/cards/, `make model-cards` on commit a2eb973); doc/model.md
gives the equations, the extraction and the parameters. PD reaches the model's switches through a
delay node with the PD buffer's rise and fall delays, read from the core; the core's sleep hold (MO2)
and MZC have no element in it. From `make test` on commit a2eb973:

| corner | settling, core (ns) | settling, model (ns) | model against core | PSRR at 100 kHz, core / model (dB) | wake-up, core / model (us) |
|---|---|---|---|---|---|
| tt | 63.6 | 63.0 | 1.0 % | 49.4 / 50.0 | 0.217 / 0.226 |
| ss_cold | 61.4 | 66.7 | 8.6 % | 46.1 / 50.1 | 0.238 / 0.258 |
| ss_hot | 70.0 | 69.1 | 1.4 % | 47.1 / 48.3 | 0.221 / 0.219 |
| ff_hot | 61.7 | 62.7 | 1.6 % | 48.4 / 48.9 | 0.198 / 0.221 |

The PSRR spectra from 1 kHz to 100 MHz (`make psrr-spectra` on commit 9671564 with the cards of a2eb973,
doc/psrr-spectra.md)
agree within 1.0 dB from 100 kHz up at every corner, except ss_cold at 100 kHz (4 dB). Below 100 kHz
they agree within 2.2 dB except at ss_cold, where the model reads up to 7 dB high: its low-frequency
supply gain is fitted at IN = 1.15 V and the core's worst level there is 1.3 V.

## Limits of these figures

- The extraction is capacitance only, with no wire resistance. Magic does not extract the junctions of
  Mz's and Mzr's isolated p-wells to their deep n-wells; doc/design-notes.md ("What the extraction leaves out")
  gives their estimated effect (about 1 deg of phase margin).
- The input offset and the servo offset are from 50 fixed-seed mismatch samples at tt. The phase margin,
  Rz gm6 and PSRR rows with samples use 30 or 50 such samples.
- The noise is an estimate from .noise at one operating point (IN = 1.15 V, switch closed), because
  ngspice has no periodic noise analysis and its devices are silent in transient; the noise that the
  gate's opening samples onto Cs has not been simulated.
- The macro holds no logic and has no clock pin, so there is no timing, Liberty or digital flow.

## Regenerating

| command | writes |
|---|---|
| `make datasheet RUN=FOLDER RUN_COMMIT=C` | the generated blocks above, from the whole signoff run in FOLDER made on commit C (default: build/signoff/sardriverbuffer and HEAD), plus the op bench on the schematic at every corner |
| `make plots` | doc/loop_gain.png, doc/step.png, doc/psrr.png, doc/wake.png, doc/noise.png |
| `make noise-plot` | doc/noise.png alone |
| `make layout-png` | doc/layout.png (needs KLayout's Python module) |
