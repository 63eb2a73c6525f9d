# sardriverbuffer

sardriverbuffer is the unity-gain input driver of a microcontroller's 10-bit SAR ADC on SKY130
(sky130A, 1.8 V devices). It buffers an analog input of 1.0 to 1.3 V onto the SAR's 2 pF sampling
capacitor, through the SAR's transmission gate, to within 0.9 mV (half an LSB) in 250 ns. It sits next
to the CPU's switching logic, runs from 1.62 to 1.98 V, and has a power-down pin so that firmware can
duty-cycle it between conversions.

The amplifier is a Miller two-stage: an NMOS pair with a low-threshold PMOS mirror, a wide common-source
PMOS second stage, and Cc with a nulling resistor Rz. Rz is a triode nfet_01v8 (Mz) whose gate comes from
a scaled replica of the second stage, so that Rz follows 1/gm6 over process, supply and temperature. A
small servo holds the replica's gate node (V1R) at V1 itself, which takes the short-channel M6's drain
voltage out of Rz (see "The nulling resistor" below).

```
                 VDD ─────┬───────────────┬─────────────────┬──────────────┐
                          │               │                 │              │
 IBIAS ──►┌──────────────┐│ NB,PB ┌───────┴──────┐   V1   ┌─┴────────────┐ │
 PD ─────►│ sardrv_bias  ├┼──────►│ sardrv_pair  ├───────►│ sardrv_stage2├─┴─► OUT ─► gate ─► Cs 2 pF
          │ mirror, PD   ││PDX,   │ M1/M2, M3/M4 │        │ M6 PMOS CS,  │          (the SAR's)
          └──────────────┘│PDXB   │ tail M5      │        │ M7 NMOS sink │
                          │       └──▲────────▲──┘        └──────▲───────┘
                      IN ─┼──────────┘INP     │INN = OUT         │
                          │        ┌──────────┴──────────────────┴─┐
                          │        │ sardrv_comp: V1─Mz─VZ─Cc─OUT; │
                          │        │ replica M6R/M7R + servo → Mz's│
                          │        │ gate through Mzr              │
                          │        └───────────────────────────────┘
                          └── sardrv_clamp: in PD, V1 and VZ to VDD (slowly), OUT to IN
```

## Results

All figures below come from `signoff run` on the schematic netlists of the five leaf cells (xschem,
kit device models, junction areas, estimated wire loads), run on 2026-12-25 on commit 1ef04ef. None is
from an extracted layout yet: the layout is not drawn (see signoff/pending). "Worst" is the worst value
over the four locked corners and the input levels the bench uses.

| row | limit | worst | where | status |
|---|---|---|---|---|
| Unity-gain bandwidth, switch closed | at least 20 MHz | 24.4 MHz | ss_hot | met (schematic) |
| Phase margin, switch closed | at least 55 deg | 66.2 deg | ff_hot | met (schematic) |
| Phase margin, switch open | at least 55 deg | 79.3 deg | tt | met (schematic) |
| Settling of a 0.3 V step to 0.9 mV at Cs | at most 250 ns | 49.7 ns | ss_hot | met (schematic) |
| PSRR at 100 kHz | at least 36 dB | 40.0 dB | ss_hot | met (schematic) |
| Offset sigma, 50 fixed-seed samples at tt | at most 2.5 mV | 1.63 mV | tt | met (schematic) |
| Wake-up to 0.9 mV | at most 1 us | 0.27 us | ss_cold | met (schematic) |
| Active supply current | at most 400 uA | 236 uA | tt | met (schematic) |
| Acquisition error, typical corner | at most 0.9 mV | 0.062 mV | tt | met (schematic) |
| Acquisition error, every corner | at most 0.9 mV | 0.22 mV | ss_hot | met (schematic) |
| Model settling against transistors | at most 15 % | none | | pending: the model is not built |
| Stretch: power-down current | at most 100 nA | 10.5 nA | ff_hot | met (schematic) |
| Stretch: PSRR at 1 MHz | at least 20 dB | 28.2 dB | ss_hot | met (schematic) |
| Own row: Rz gm6, every corner and input level | 1.05 to 3 | 1.27 to 1.51 | ss_hot, ff_hot | met (schematic) |
| Own row: nodes floating in power-down | 0 | 0 | every corner | met (schematic) |

The same run leaves the whole table, with every value, in build/signoff/sardriverbuffer/spec/.
The crossings of the corners that the specification's ranges allow run in a configuration of their own
(signoff/sardriverbuffer_crossings.toml: the kit's fs and sf hot and cold, fast and hot at 1.62 V, and
passives against transistors), on the same commit:

| row at the crossings | limit | worst | where | status |
|---|---|---|---|---|
| Unity-gain bandwidth | at least 20 MHz | 25.6 MHz | sf_hot | met (schematic) |
| Phase margin, switch closed | at least 55 deg | 65.8 deg | ss_hot_fast_passives | met (schematic) |
| Phase margin, switch open | at least 55 deg | 77.8 deg | ss_hot_fast_passives | met (schematic) |
| Rz gm6 | 1.05 to 3 | 1.22 to 2.40 | sf_hot, fs_hot_high | met (schematic) |

The configuration's last line is SIGNOFF OPEN, because the model row and the unbuilt parts stand in
signoff/pending. Only SIGNOFF PASS is signed off.

## Pins

| pin | range | function | with PD high |
|---|---|---|---|
| VDD | 1.62 to 1.98 V | supply | no branch conducts; 31.6 nA at ff_hot (supply bench, extracted, commit 03429ad) |
| VSS | 0 V | ground and substrate | |
| IN | 1.0 to 1.3 V | non-inverting input, a MOS gate | tied to OUT by the clamp gate |
| OUT | follows IN | drives the SAR's gate and Cs | held at IN |
| PD | 0 or VDD | high = power down | |
| IBIAS | 10 uA in | reference current from the MCU | no path to VSS: the pin rises to its source's compliance |

OUT moves by up to 0.27 V during the first 85 to 145 ns after PD falls (see "Wake-up" below), so the
SAR must not sample during the wake-up time. The acquire bench keeps its gate open for 1 us after PD
falls.

## Wake-up

When PD falls, the bias, the first stage and the servo start from their power-down levels, and Cc's
inner plate has to come down from VDD to V1, about 0.75 V. Three parts of sardrv_clamp and the servo's
CH shape the wake-up.

- The output hold gate (MT1/MT2) stays closed until HX falls, 85 to 145 ns after PD (ff_hot to
  ss_cold), and MZ1/MZ2 tie VZ to V1 until then. Cc's charge moves while OUT is held at IN, and the loop
  reaches its operating point before it has to hold OUT alone. HX comes from DL, which MD1 pulls to VDD
  as soon as PD rises and MD2 discharges with 1.25 uA from NB after PD falls, so the delay starts with
  the bias, and the gate closes within a few ns of PD rising.
- A kick (MK1 to MK4) charges NB's 3 pF of mirror gates through a source follower until NB is within a
  few mV of its level: NB reaches 90 % in 11 to 30 ns instead of about 110 ns on IBIAS alone. MK2 pulls
  BK up only while the hold gate is closed, so nothing conducts once awake, and MK3 cuts the kick in PD.
- The servo starts with V1R about 50 mV high and pulls it down as H rises, and Mz's gate charge then
  moves OUT. CH at 26 x 26 um slows that move to at most 0.56 mV (2.4 mV with 13 x 13 um at ss_cold).

The hold works through IN's source: OUT is held only as well as IN is. With the bench's 1 kohm source,
Cc's charge and M7's current still move OUT by 0.19 to 0.27 V. Two trades set the sizes. A hold gate
twice as wide moved OUT by 0.17 to 0.18 V at tt and 0.17 to 0.19 V at ss_cold, against 0.20 to 0.22 V
and 0.20 to 0.24 V, but made the wake-up 15 ns longer, because the loop sees the gate and IN's source as
its load until the gate opens (wake deck on the extracted core of commit 03429ad with the gate's widths
doubled, run with the sign-off's ngspice start-up file). A kick four times stronger (MK4 at 2/0.5, commit
c7dfc27) woke in 0.072 to 0.137 us but let NB overshoot by up to 58 mV at ff_hot, and M7 then pulled
OUT by up to 0.45 V.

| corner | wake_us before | wake_us now | out_excursion_v before | out_excursion_v now |
|---|---|---|---|---|
| tt | 0.279 | 0.117 | 0.97 to 1.01 | 0.20 to 0.22 |
| ss_cold | 0.313 | 0.155 | 1.01 to 1.23 | 0.20 to 0.24 |
| ss_hot | 0.290 | 0.142 | 0.87 | 0.19 to 0.21 |
| ff_hot | 0.225 | 0.098 | 0.77 | 0.24 to 0.27 |

Both columns are from `signoff sim` of the wake bench on the extracted core: "before" on commit 6dd4c93,
"now" on commit 03429ad. The range is over the two falling edges of PD (IN = 1.0 and 1.3 V).

## Power-down

In PD every internal node is held by a named device, and the pdfloat bench shows it: from starts at VSS
and at VDD, no node ends more than 10 mV apart after 2 us.

| node | held by | to |
|---|---|---|
| PDXB, PDX | the PD buffer, MI1 to MI4 | VSS, VDD |
| NB | MS2 | VSS |
| PB | MS3 (MSP opens the PB diode) | VSS |
| IBIAS | MS1 opens the path; the pin is held by the reference's own source | its compliance |
| N1 (mirror) | MS4 | VDD |
| T (tail) | MS5, weak | VDD |
| V1 | MS8, weak | VDD |
| VZ | MS9, weak, and MZ1/MZ2 to V1 | VDD |
| GZ | MS6 | VDD |
| V1R | MS7 | VDD |
| H, HD (servo) | MS10, MS11 | VSS |
| ST (servo tail) | MS12 | VDD |
| OUT | MT1/MT2, the hold gate, until HX falls after wake | IN |
| DL (hold delay) | MD1 | VDD |
| HXB, HX | the inverters MD4 to MD7 | VSS, VDD |
| BK, BS (NB kick) | MK2, and MK4 to NB | VDD, VSS |

The V1, VZ and tail pull-ups are weak (0.42/4) on purpose: V1 rises over about a microsecond, so Cc
does not kick OUT on PD entry. With switches of 1/0.15 OUT rose to 1.51 V at ss_cold against 1.37 V
with the weak ones (a one-off schematic run of the PD entry, IN = 1.3 V, not kept).

## The nulling resistor

Rz is Mz's channel at Vds = 0. Its gate, GZ, sits one Mzr diode above V1R, where Mzr is Mz's copy at the
same length carrying Ir = 5 uA from PB. M6R is 8 of M6's 64 fingers and M7R its sink, so V1R = VDD - Vsg6
and Mz sees Mzr's gate drive. Both Mz and Mzr sit in weak inversion, which keeps GZ below VDD at the hot
fast-PMOS corners; there Rz = n UT / (Ir Wz/Wzr) and gm6 is close to I6/(n UT), so Rz gm6 depends on the
ratio of two currents from one mirror and of two widths.

Weak inversion makes Rz exponential in any error between V1R and V1. M6 is short (0.18 um) for the V1
window, and its drain sits at OUT while M6R's drain sits at its own gate, so the two differ by up to
30 mV across corners and input levels, which moved Rz gm6 over a factor of 3 to 4 (exploratory schematic
runs before the servo, not kept). The servo (a 5 uA
low-threshold PMOS pair comparing V1 and V1R, driving M7R's gate) removes that: V1R now follows V1 to
within 2 mV (the comp bench's v1_minus_v1r_v at ss_cold and ff_hot, `signoff sim` on commit 1ef04ef), and Rz gm6 stays between 1.22 and 2.40 over every corner and crossing. Where Mz's gate
runs out of headroom (MPR leaves saturation at ff_hot and fs_hot), GZ rises towards VDD and Rz moves to
the larger, safe side, as the plan intended.

Mz and Mzr each have their own isolated p-well with the body tied to the source (V1 and V1R). Mz's
well junction to the deep n-well is an estimated 128 fF on V1 in sardrv_core, because the kit's pw2dn
diode model, at these areas, gives ngspice a false DC current of tens of microamps.

## Differences from the plan

The "before" figures in this table come from exploratory schematic runs made while designing, which
were not kept; the "after" figures are from the signoff run above (48 dB is psrr at ss_cold in its
values).

| plan | here | why |
|---|---|---|
| sardrv_comp ports VDD VSS V1 OUT NB PB PDX PDXB | VZ added as the ninth port | sardrv_clamp pulls VZ up in PD, and VZ is inside sardrv_comp |
| replica sets Mz's gate directly | a servo holds V1R at V1 | the short M6's drain voltage put V1R up to 30 mV off V1 |
| M6 about 60 um at Vov 0.1 V, I6 165 uA | 384/0.18 at 120 uA | Vsg6 below 1.0 V at ss_cold for the V1 window at IN = 1.3 V |
| tail 60 uA, pair W L 30 um^2 | tail 80 uA, pair 20/0.5 in 0.5 um fingers | a lower tail node at IN = 1.3 V, ss_cold (PSRR there was 27 dB) |
| mirror W L 20 um^2 at Vov 0.2 V | 16/1.5 at Vov 0.29 to 0.43 V | Vsg3 close to Vsg6, so M1 and M2 see equal Vds: PSRR 48 dB at ss_cold |
| PD switches at minimum size | V1, VZ, tail pull-ups weak; PD buffer at L = 0.5 | no kick on PD entry; the 0.15 um inverter leaked 97 nA at ff_hot |

## What the macro does not have

The macro has no clock pin and no logic: PD acts through inverters and switches, so the sign-off's logic,
Liberty and timing items have nothing to act on. No block is self-biased: every current comes from
IBIAS, so there is no start-up circuit, and power-up is shown by the acquire bench's 1 us VDD ramp.

## Running it

The project needs the `signoff` command (the project's sign-off, installed on the machine; its last
line is the verdict, and only SIGNOFF PASS is signed off), xschem and ngspice on PATH, the sky130A kit
under $PDK_ROOT, and Python 3 with numpy and pytest (requirements.txt; `make setup` installs them).

Two commands do everything on a fresh machine:

    make acquire    # netlists, Python packages, then the acquisition sequence at tt; prints err_mv
    make test       # netlists, Python packages, the measurement tests, then signoff run on every configuration

CI runs `bash .ci/run`, which installs make and patch from Debian where missing, the Python packages
from PyPI, and then runs `make test`. While designing, one bench at one corner is
`signoff sim signoff/sardriverbuffer.toml BENCH --corner tt`.

## Sources

    cells/sardrv_bias.sch      IBIAS diode, NB and PB mirrors, PD buffer and switches
    cells/sardrv_pair.sch      NMOS pair, low-threshold PMOS mirror, tail, PD switches
    cells/sardrv_stage2.sch    M6 (common-source PMOS) and M7 (sink)
    cells/sardrv_comp.sch      Cc, Mz, Mzr, the replica M6R/M7R, its servo, PD switches
    cells/sardrv_clamp.sch     V1 and VZ pull-ups, the OUT-to-IN hold gate and its release delay, the NB kick
    cells/sardriverbuffer.spice  sardrv_core (the five blocks, estimated wire loads) and the macro
    benches/fixture.spice      rippled supply with pin meters, IBIAS source, IN and PD drive, the SAR's gate and Cs
    benches/*.spice            one deck a figure group (table below)
    benches/acquire_sequence.py  writes acquire_sequence.spice, the acquisition sequence's sources
    meas/                      settling, wake-up, PSRR and acquisition error from the decks' waveforms
    tests/                     pytest cases for meas/, the broken input files, and the planted fault
    signoff/                   the locked limits, the two configurations, and the pending list
    docs/failures.md           design failures met, with cause and fix
    docs/review.md             the plan review's findings R1 to R13 and what answers each
    doc/design_review.rst      the second review of the plan, and the review of the servo

The five schematics were first placed by a throwaway script from the draft netlist; they have been
edited as schematics since, and no script regenerates them.

| bench | figures | what it does |
|---|---|---|
| loop | ugb_mhz, pm_deg, pm_open_deg, gain margins | loop gain by Middlebrook's voltage and current injections at INN, switch closed and open, IN at 1.0, 1.15, 1.3 V, VDD at its corner less half the ripple |
| step | settle_ns, gate_ohm | IN steps 1.0 to 1.3 V and back; the last exit from 0.9 mV at Cs after the input edge; the gate's resistance at each level |
| psrr | psrr_100k_db, psrr_1m_db | AC on the supply at three input levels |
| offset | vos_mv | OUT - IN at 1.15 V, one value a mismatch sample |
| wake | wake_us, out_excursion_v | PD falls after 2.5 and 3 us of sleep, IN at 1.0 and 1.3 V, switch open |
| supply | iq_ua, ipd_na | pin currents averaged over whole ripple periods, active and in PD |
| acquire | err_mv, err_track_mv, err_pd_mv | power-up ramp, then three levels, each a long-track reference and six duty-cycled acquisitions; three track windows hold a ripple edge 200, 100 and 50 ns before the gate opens; Cs is also read across each PD rise |
| comp | rz_gm6, rz_ohm, gm6_ms, window margins | Rz from a DC test current through Mz, gm6 from a copy of stage 2 at the macro's own V1, OUT and NB |
| pdfloat | nodes_floating | every internal node after 2 us of PD from two starts |

Step, wake and supply place the ripple edges for ripple_hz = 100 kHz, the value of every locked corner.

## Open items

signoff/pending lists what is not built yet: the Verilog-A model with its row and fault, the drawn and
extracted core with its fault, the datasheet, and the blind-window sweep.
