# sardriverbuffer

sardriverbuffer is the unity-gain input driver of a microcontroller's 10-bit SAR ADC on SKY130
(sky130A, 1.8 V devices). It buffers an analog input of 1.0 to 1.3 V onto the SAR's 2 pF sampling
capacitor, through the SAR's transmission gate, to within 0.9 mV (half an LSB) in 250 ns. It sits next
to the CPU's switching logic, runs from 1.62 to 1.98 V, and has a power-down pin so that firmware can
duty-cycle it between conversions, in any order of PD and the SAR's gate.

The amplifier is a Miller two-stage: an NMOS pair with a PMOS mirror, a wide common-source PMOS second
stage, and Cc with a nulling resistor Rz. Rz is a triode nfet_01v8 (Mz) whose gate comes from a scaled
replica of the second stage, so that Rz follows 1/gm6 over process, supply and temperature; a small
servo holds the replica's gate node (V1R) at V1 itself. The core, sardrv_core, is drawn whole in one
Magic script, and every figure of the specification is judged on its extracted netlist. The
[datasheet](doc/datasheet.md) gives the pins, the SAR interface's timing, the electrical
characteristics at every corner and the main curves; the design notes are in
[doc/design-notes.md](doc/design-notes.md).

```
                 VDD ─────┬───────────────┬─────────────────┬──────────────┐
                          │               │                 │              │
 IBIAS ──►┌──────────────┐│ NB,PB ┌───────┴──────┐   V1   ┌─┴────────────┐ │
 PD ─────►│ sardrv_bias  ├┼──────►│ sardrv_pair  ├───────►│ sardrv_stage2├─┴─► OUT ─► gate ─► Cs 2 pF
          │ mirrors, PD  ││PDX,   │ M1/M2, M3/M4 │        │ M6 PMOS CS,  │          (the SAR's)
          │ delay (RD CD,││PDXB   │ tail M5, MDM │        │ M7 NMOS sink │
          │ Schmitt)     ││       │ dummy on INP │        │              │
          └──────────────┘│       └──▲────────▲──┘        └──────▲───────┘
                      IN ─┼──────────┘INP     │INN = OUT         │
                          │        ┌──────────┴──────────────────┴──┐
                          │        │ sardrv_comp: V1─Mz─VZ─Cc─OUT;  │
                          │        │ replica M6R/M7RA/M7RB, servo   │
                          │        │ MSA/MSB, MLA/MLB, CH → GZ, Mzr │
                          │        └────────────────────────────────┘
                          └── sardrv_clamp: in PD, V1 and VZ to VDD, OUT to VSS (never to IN); MO2
                              holds OUT at wake until M6 conducts (WH); MZC keeps VZ near V1 as OUT rises
```

## Pins

| pin | range | function | with PD high |
|---|---|---|---|
| VDD | 1.62 to 1.98 V | supply | no branch conducts; 67.6 nA at ff_hot |
| VSS | 0 V | ground and substrate | |
| IN | 1.0 to 1.3 V | non-inverting input: the gates of M2 and of the dummy MDM, and nothing else | no DC; at most 0.032 pC moves through it over PD's fall and 0.028 pC over its rise |
| OUT | follows IN | drives the SAR's gate and Cs | held at VSS by MO, and by MO2 once it is down |
| PD | 0 or VDD | high = power down; its rise acts 14.7 to 24.5 ns late and its fall 5.2 to 14.9 ns late over the corners and crossings, so PD may rise up to 10 ns before the SAR's gate opens | |
| IBIAS | 10 uA in | reference current from the MCU | no path to VSS: the pin rises to its source's compliance |

The drawn macro is 249.5 x 129.5 um with its six pins on metal5 at its left edge; the core's ports are
VDD VSS INP INN OUT PD IBIAS, and the macro ties INN to OUT (doc/layout.md has the floorplan, the pin
rectangles and the LEF).

## Results

Every figure is from ngspice with the kit's device models, on commit a2eb973:

- extracted: `make test` (`signoff run` of every configuration; CI runs the same), every bench on the
  core extracted from the drawn layout (Magic, capacitance only), and the model bench. The verdicts:
  signoff/sardriverbuffer.toml SIGNOFF OPEN, with the two charge rows of the SAR interface pending
  (below); signoff/sardriverbuffer_crossings.toml, signoff/sardrv_core.toml and
  signoff/sardriverbuffer_macro.toml SIGNOFF PASS;
- schematic: `signoff sim signoff/sardriverbuffer.toml loop step psrr offset wake source supply acquire
  comp pdfloat servo noise transfer skew gate --schematic -j 5` on a clone of that commit, the same
  benches on cells/sardrv_core.spice (the leaves with junction areas, no wire loads: it is also the LVS schematic,
  and the extracted column stands where estimated wire loads would).

"Worst" is over the four locked corners (tt, ss_cold, ss_hot, ff_hot) and the levels each bench uses.
Only SIGNOFF PASS is signed off.

| row | limit | schematic: worst (where) | extracted: worst (where) | status |
|---|---|---|---|---|
| Unity-gain bandwidth, switch closed | at least 20 MHz | 27.2 MHz (ss_hot) | 25.4 MHz (ss_hot) | met |
| Phase margin, switch closed | at least 55 deg | 69.5 deg (ff_hot) | 63.3 deg (ff_hot) | met |
| Phase margin, switch open | at least 55 deg | 83.0 deg (tt) | 76.3 deg (ff_hot) | met |
| Settling of a 0.3 V step to 0.9 mV at Cs | at most 250 ns | 64.6 ns (ss_hot) | 70.0 ns (ss_hot) | met |
| PSRR at 100 kHz | at least 36 dB | 46.2 dB (ss_cold) | 46.1 dB (ss_cold) | met |
| Offset sigma, 50 fixed-seed samples at tt | at most 2.5 mV | 1.67 mV | 1.39 mV, fingers merged | met |
| Wake-up to 0.9 mV | at most 1 us | 0.208 us (ss_cold) | 0.238 us (ss_cold) | met |
| Active supply current, tt | at most 400 uA | 283 uA | 283 uA | met |
| Acquisition error, typical corner | at most 0.9 mV | 0.013 mV | 0.011 mV | met |
| Acquisition error, every corner | at most 0.9 mV | 0.37 mV (ff_hot) | 0.35 mV (ff_hot) | met |
| Model settling against transistors | at most 15 % | not run | 8.6 % (ss_cold) | met |
| Stretch: power-down current, ff_hot | at most 100 nA | 67.6 nA | 67.6 nA | met |
| Stretch: PSRR at 1 MHz | at least 20 dB | 30.1 dB (ss_hot) | 29.5 dB (ss_hot) | met |
| Own: Rz gm6, every corner and level | 1.05 to 3 | 1.40 to 1.68 | 1.40 to 1.68 | met |
| Own: Rz gm6, each of 50 mismatch samples at tt | 1.05 to 3 | at least 1.25 | at least 1.29 | met |
| Own: servo offset V1 - V1R, sigma of 50 samples at tt | at most 2.5 mV | 1.72 mV | 1.54 mV | met |
| Own: servo overshoot, 100 nA step into H | at most 10 % | 0.39 % (ff_hot) | 0.57 % (ff_hot) | met |
| Own: V1R - VDD after PD falls | at most 0.3 V | 0.044 V (ff_hot) | 0.029 V (ss_cold) | met |
| Own: servo tail node ST after PD falls | at least -0.3 V | 0.96 V (ss_cold) | 1.18 V (ss_cold) | met |
| Own: phase margin, each of 30 mismatch samples at tt | at least 55 deg | 68.1 deg | 62.7 deg | met |
| Own: PSRR at 100 kHz, each of 30 mismatch samples at tt | at least 36 dB | 49.5 dB | 49.3 dB | met |
| Own: nodes floating in power-down (24 nodes) | 0 | 0 | 0 | met |
| Own: IN's deviation from its source (10 kohm, 100 pF at IN) over PD's fall and 2 us after | at most 0.9 mV | 0.26 mV (ss_cold) | 0.31 mV (ss_cold) | met |
| Own: IN's deviation from its source over PD's rise and 2 us after | at most 0.9 mV | 0.26 mV (ss_cold) | 0.27 mV (ss_cold) | met |
| Own: wake-up to 0.9 mV with IN on that source | at most 1 us | 0.207 us (ss_cold) | 0.236 us (ss_cold) | met |
| Own: the model's settling, step bench | at most 250 ns | not run | 69.1 ns (ss_hot), model | met |
| Own: the model's PSRR at 100 kHz | at least 36 dB | not run | 48.3 dB (ss_hot), model | met |
| Own: the model's wake-up to 0.9 mV | at most 1 us | not run | 0.258 us (ss_cold), model | met |
| Own: output noise on Cs, 1 kHz to 1 GHz (.noise estimate) | at most 300 uV rms | 156 uV (ff_hot) | 156 uV (ff_hot) | met |
| Own: static transfer, deviation from the best straight line | at most 0.9 mV | 0.056 mV (ss_cold) | 0.055 mV (ss_cold) | met |
| Own: PD rising 10 ns before to 5 ns after the gate opens (skew) | at most 0.9 mV | 0.24 mV (ff_hot) | 0.098 mV (ff_hot) | met |
| Own: any node beyond a rail, the gate closing 200 ns before to 300 ns after PD's fall | at most 0.3 V | 0.15 V (ss_hot) | 0.12 V (ff_hot) | met |
| Own: Cs within 0.9 mV after PD's fall, the same cases | at most 1 us | 0.34 us (ff_hot) | 0.34 us (tt) | met |
| Own: charge into IN over PD's fall | at most 0.015 pC | 0.027 pC (ss_cold) | 0.032 pC (ss_cold) | pending |
| Own: charge into IN over PD's rise | at most 0.015 pC | 0.026 pC (ss_cold) | 0.028 pC (ss_cold) | pending |

The two charge rows are missed after four recorded attempts (doc/failures.md) and stand in
signoff/pending with these figures: the dummy on INP halves the charge that M2 moves at each PD edge,
but its charge follows IN where M2's does not, and the two do not move at the same moment. IN's own
deviation on the 100 pF filter stays within 0.31 mV. On the schematic PD's delay is about a third shorter than drawn
(11 ns at ff_hot, against 14.7 ns), so the skew row reads 0.24 mV there. The model rows are the behavioural model's own
figures, with the card that the model bench writes at that corner from the extracted core. The
mismatch samples take each device as one multi-finger instance, in both columns: the schematic draws
it so, and the extracted netlist has its fingers merged (`make extract`). The kit's mismatch grows as
an instance narrows, so the drawn fingers written one instance each spread wider. The planted
circuit faults are caught (Mzr's body on VSS by rz_gm6; the tail drawn at the least finger width by the
model's PSRR row), and so are the layout faults (Mz and Mzr in one p-well, and INN left open, both by
LVS).

At the crossings that the specification's ranges allow (signoff/sardriverbuffer_crossings.toml: fs and
sf hot and cold, ff hot at 1.62 V, passives against transistors), extracted, on the same commit:

| row at the crossings | limit | worst (where) | status |
|---|---|---|---|
| Unity-gain bandwidth | at least 20 MHz | 27.4 MHz (ff_hot_slow_passives) | met |
| Phase margin, switch closed / open | at least 55 deg | 62.4 / 73.5 deg (ss_hot_fast_passives) | met |
| Rz gm6; each of 50 mismatch samples at sf_hot | 1.05 to 3 | 1.34 to 2.69; at least 1.25 | met |
| Window: tail node; M2's and M1's margins | at least 0.15 V; at least 0 | 0.177 V (fs_cold); 0.042 and 0.037 V (sf_cold) | met |
| Settling, both signs | at most 250 ns | 68.3 ns (ff_hot_slow_passives) | met |
| Acquisition error | at most 0.9 mV | 0.74 mV (fs_hot) | met |

The acquisition error at fs_hot is the SAR's gate leaking the held sample in the 500 ns that the acquire
bench reads after PD's rise (doc/hold.md). The skew and gate benches, run once at the crossings through `signoff sim` on the same commit (no row there), read at most 0.086 mV (fs_hot), 0.14 V (ff_hot_slow_passives) and 0.35 us (sf_hot).

## The SAR interface

The SAR's controller may order its gate and PD as it likes within these bounds (datasheet, "SAR
interface"; doc/design-notes.md for the circuits). The figures are with the fixture's gate,
nfet_01v8_lvt 10/0.15 in two fingers and pfet_01v8_lvt 20/0.35 in four, and 2 pF:

| moment | what the macro allows | figure, extracted |
|---|---|---|
| PD's rise against the gate's opening | PD up to 10 ns before the opening, or any time after it | Cs moves at most 0.098 mV (ff_hot) |
| the gate's closing against PD's fall | any time from 200 ns before to 300 ns after it | no node beyond a rail by more than 0.12 V; Cs within 0.9 mV 0.34 us after PD's fall |
| IN's charge at each PD edge | | at most 0.032 pC (pending against 0.015 pC) |
| the held sample after PD's rise | the SAR's gate leaks Cs, stated, not fixed | up to 1.76 mV/us at fs_hot, 1.07 mV/us at ff_hot; within 0.9 mV for at least 0.67 us (doc/hold.md) |

doc/sar_timing.png shows both orders at tt, from the skew and gate benches.

## Running it

The project needs the `signoff` command (the project's sign-off, installed on the machine; its last
line is the verdict, and only SIGNOFF PASS is signed off), xschem, Magic and ngspice on PATH, the
sky130A kit under $PDK_ROOT, OpenVAF, Python 3 with numpy and pytest, and matplotlib with pillow for the
plots (requirements.txt; `make setup` installs them), and KLayout's Python module ($PYTHON_EXE) for the
layout picture. Two commands do everything on a fresh clone:

    make acquire    # netlists, layout and extraction, the model, then the acquisition sequence at tt on the extracted core; prints err_mv
    make test       # netlists, layout and extraction, the measurement tests, then signoff run on every configuration

CI runs `bash .ci/run` on a clean clone: it installs make and patch from Debian where missing and the
Python packages from PyPI, then runs these two commands in this order, read from this block. One bench at
one corner is `signoff sim signoff/sardriverbuffer.toml BENCH --corner tt` (add `--schematic` for the
schematic). The records and pictures are make targets, each committed with the page it writes:

| target | writes |
|---|---|
| `make layout`, `make extract`, `make layout-png` | build/layout (core, macro, LEF), build/extracted/sardrv_core.spice, doc/layout.png |
| `make model`, `make model-cards` | build/model/sardriverbuffer.osdi; model/cards/CORNER.spice from the model bench on the extracted core |
| `make op-table` | doc/operating-points.md, every transistor's region at ss_cold and ff_hot (schematic) |
| `make hold-record` | doc/hold.md, the held sample's droop at every corner and crossing |
| `make blind-window` | doc/blind-window.md and .png, how close to the opening a supply edge may fall |
| `make -j5 sar-record`, `make psrr-spectra` | doc/sar-record.md (5000 acquisitions a corner on the model), doc/psrr-spectra.md |
| `make plots`, `make noise-plot` | the datasheet's curves, doc/*.png (after `make psrr-spectra`) |
| `make datasheet RUN=FOLDER RUN_COMMIT=C` | the datasheet's generated tables from a whole signoff run |

The macro holds no logic and has no clock pin, so there is no OpenROAD flow, no Liberty and no timing.

## Sources

    cells/sardrv_bias.sch      IBIAS diode, NB and PB mirrors, PD delay (RD, CD, Schmitt trigger) and switches
    cells/sardrv_pair.sch      NMOS pair, PMOS mirror, tail, PD switches, the charge-cancelling dummy MDM
    cells/sardrv_stage2.sch    M6 (common-source PMOS) and M7 (sink)
    cells/sardrv_comp.sch      Cc, Mz, Mzr, the replica M6R/M7RA/M7RB, its servo and CH, PD switches
    cells/sardrv_clamp.sch     V1 and VZ pull-ups, OUT's pull-down and sleep hold (MO, MO2), MZC for the wake-up
    cells/sardrv_core.spice    sardrv_core, the five leaves composed (the LVS schematic, no wire loads)
    cells/sardriverbuffer.spice  the macro: sardrv_core with INN tied to OUT
    layout/sardrv_core.tcl     the whole core in Magic, from the kit's generators, with straight wires
    layout/sardriverbuffer.tcl  the macro: a via stack at each port label, one straight metal5 wire to the edge
    layout/extract.tcl         Magic's extraction for simulation (flat, capacitance only)
    layout/merge_fingers.py    writes each merged device as one multi-finger instance
    layout/png.py              doc/layout.png from the GDS
    benches/fixture.spice      rippled supply with pin meters, IBIAS source, IN and PD drive, the SAR's gate and Cs
    benches/*.spice            one deck a figure group (doc/benches.md)
    benches/*_sequence.py      write the acquire and blind benches' source sequences
    meas/                      the measurements in Python: settling, wake-up, PSRR, acquisition error, PD skew,
                               excursions beyond the rails, the hold droop, noise spots, static transfer, regions
    model/sardriverbuffer.va   the behavioural model (Verilog-A, OpenVAF)
    model/bench.py, fit.py     the model bench: parameters from block simulations of the core, the card, the comparison
    model/cards/               one card a corner (generated by make model-cards)
    records/                   the long SAR record and the PSRR spectra (command benches), and their pages
    tests/                     pytest cases for meas/ and the model's fits, the broken input files, the planted faults
    signoff/                   the locked limits, the four configurations, and the pending list
    doc/datasheet.md           pins, SAR interface, conditions, electrical characteristics, sizing, curves
    doc/design-notes.md        the SAR interface's circuits, wake-up, power-down, the nulling resistor, differences from the plan
    doc/layout.md              the drawn core and macro, their sign-off, the pins' rectangles
    doc/benches.md             what each bench does and prints
    doc/design_review.rst      every review finding, its fix and the test or run that covers it
    doc/failures.md            design failures met, with cause and fix
    doc/model.md               the model's equations, extraction, parameters, comparison and attempts
    doc/*.md (generated)       operating points, hold, blind window, SAR record, PSRR spectra, each by its make target
    doc/plots.py, datasheet_tables.py  the datasheet's curves and tables

The five schematics were first placed by a throwaway script from the draft netlist; they have been
edited as schematics since, and no script regenerates them.

## Open items

signoff/pending holds two kinds of row. The rail-to-rail input stage for full-scale sampling
(sardriverbuffer_rr), which the specification names as later work, is not built. The two charge rows of
the SAR interface (source_charge_fall and source_charge_rise) are missed after four recorded attempts,
0.032 and 0.028 pC against 0.015 pC. Known and left as they are:

- No row judges the systematic offset: OUT - IN is 0.93 to 1.50 mV at tt and 2.39 to 3.19 mV at ff_hot over IN from 1.3 to 1.0 V (extracted, the transfer bench, datasheet).
- The SAR's gate leaks the held sample once OUT is at VSS (doc/hold.md); the fixture's gate is the
  reference, and a real SAR's own gate sets the figure.
- With IBIAS absent after a sleep, the sleep hold never ends (M6 never conducts): MO2 keeps OUT at VSS
  and VDD draws 131 nA at ff_hot (schematic, a one-off run); with PD low from the start OUT drifts.
- At ff_hot the rising step ends on a plateau of 0.8 to 0.9 mV between 30 and 40 ns, just inside the
  band; MPR, the Ir source, is in triode at ff_hot, as the plan's review foresaw.
- The blind window is 12, 14.9, 17 and 10 ns at tt, ss_cold, ss_hot and ff_hot; at ss_cold and ss_hot the error that sets it
  lies within 0.02 mV of the band (doc/blind-window.md).
- The model has no element for MZC nor for the sleep hold (MO2 until M6 conducts); its rising edge
  settles 4 to 15 ns later than the core's, and at ss_cold below 100 kHz its PSRR reads up to 7 dB
  high (doc/model.md).
- The long SAR record's cross-check on the transistors runs at tt only; the noise figure is an
  estimate from .noise with the switch closed.
