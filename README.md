# sardriverbuffer

sardriverbuffer is the unity-gain input driver of a microcontroller's 10-bit SAR ADC on SKY130
(sky130A, 1.8 V devices). It buffers an analog input of 1.0 to 1.3 V onto the SAR's 2 pF sampling
capacitor, through the SAR's transmission gate, to within 0.9 mV (half an LSB) in 250 ns. It sits next
to the CPU's switching logic, runs from 1.62 to 1.98 V, and has a power-down pin so that firmware can
duty-cycle it between conversions.

The amplifier is a Miller two-stage: an NMOS pair with a PMOS mirror, a wide common-source PMOS second
stage, and Cc with a nulling resistor Rz. Rz is a triode nfet_01v8 (Mz) whose gate comes from a scaled
replica of the second stage, so that Rz follows 1/gm6 over process, supply and temperature. A small servo
holds the replica's gate node (V1R) at V1 itself, which takes the short-channel M6's drain voltage out of
Rz (see "The nulling resistor" below). The core, sardrv_core, is drawn whole (layout/sardrv_core.tcl),
and every figure of the specification is judged on its extracted netlist.

The [datasheet](doc/datasheet.md) gives the pins, the operating conditions, the electrical
characteristics at every corner with their limits, the sizing relations, and the main curves (loop
gain, step, PSRR, wake-up, output noise and the layout).

```
                 VDD ─────┬───────────────┬─────────────────┬──────────────┐
                          │               │                 │              │
 IBIAS ──►┌──────────────┐│ NB,PB ┌───────┴──────┐   V1   ┌─┴────────────┐ │
 PD ─────►│ sardrv_bias  ├┼──────►│ sardrv_pair  ├───────►│ sardrv_stage2├─┴─► OUT ─► gate ─► Cs 2 pF
          │ mirrors, PD  ││PDX,   │ M1/M2, M3/M4 │        │ M6 PMOS CS,  │          (the SAR's)
          │ buffer       ││PDXB   │ tail M5      │        │ M7 NMOS sink │
          └──────────────┘│       └──▲────────▲──┘        └──────▲───────┘
                      IN ─┼──────────┘INP     │INN = OUT         │
                          │        ┌──────────┴──────────────────┴──┐
                          │        │ sardrv_comp: V1─Mz─VZ─Cc─OUT;  │
                          │        │ replica M6R/M7RA/M7RB, servo   │
                          │        │ MSA/MSB, MLA/MLB, CH → GZ, Mzr │
                          │        └────────────────────────────────┘
                          └── sardrv_clamp: in PD, V1 and VZ to VDD, OUT to VSS (never to IN); MO2
                              holds OUT at wake until M6 conducts; MZC keeps VZ near V1 as OUT rises
```

The drawn core (doc/layout.png, inside the drawn macro; written from the GDS by layout/png.py) has four device rows with a
routing channel below, between and above them, metal4 spines joining a net's tracks across channels,
and Cc beside Mz:

| row (bottom to top) | devices |
|---|---|
| 1, NMOS | PD buffer (MI1, the Schmitt trigger's MT4, MT3 and MT6, MI3), PD switches, NB diode MB and MBN, tail M5, sink M7, replica sink M7RA/M7RB, servo mirror MLA/MLB in halves (A B B A), H and HD switches, OUT's pull-down MO, the wake clamp MZC, then OUT's hold MO2 and its control MG3, MG2, MD2 and MD3 |
| 2, NMOS | dummies, input pair M1/M2 in halves (A B B A) between the dummies, the charge-cancelling dummy MDM on INP (eight 1/1 fingers) and its drivers MSD1 (a PMOS in its own n-well) and MSD2, Mzr and Mz each in its own isolated p-well (deep n-well with its ring on VDD) |
| 3, PMOS | PD buffer (MI2, MI6 with its NMOS MI5 beside it, the Schmitt trigger's MT1, MT2 and MT5, MI4), PB diode MBP, Ir source MPR, servo tail MST, PD switches, mirror M3/M4 as one interdigitated device (drains N1, V1, N1, ...), MS5, then MD1 and MG1 |
| 4, PMOS | the PD buffer's RD (res_high_po, 0.35 x 42 um in one straight segment along the row) and CD (13 x 13 um MIM), M6 in two halves with the replica M6R between them, V1 and VZ pull-ups, servo pair MSA/MSB in halves (A B B A), CH (26 x 26 um MIM) |
| beside rows 2 to 4 | Cc, 36 x 36 um MIM, top plate VZ, bottom plate OUT, above Mz |

INP is kept away from V1 in the channel above the pair: INP's track lies at the bottom of that channel
with the VSS track above it, M2's drains (V1) go down into the channel below the pair, and INN's track
lies at the top, 4 um above INP's. That channel takes no other net but N1 and VDD, and no spine but
VSS's crosses INP's track; the script stops where either would happen. The channel below the pair has
VDD on its top track, between V1's track and the pair's gates. INP's wiring capacitance in Magic's
extraction (`make extract`, build/extracted/sardrv_core.spice), every coupling over 0.3 fF:

| INP to | commit eb8aec8 | commit 20d73e0 (MDM drawn) |
|---|---|---|
| VSS | 25.74 fF | 39.65 fF |
| V1 | 2.58 fF | 2.69 fF |
| T | 2.68 fF | 2.59 fF |
| N1 | 0.38 fF | 1.45 fF |
| SD | none | 1.34 fF |
| VDD | 0.60 fF | 0.83 fF |
| total | 32.1 fF | 48.8 fF |

What is left to T and V1 lies inside M2, between its drain and source contacts and its gate. Since
MDM's gate is on INP, INP's track runs on from M2B's gate over M2B, M1B and DUMR to MDM's gate contact,
on MDM's left: beside VSS's track all the way, which adds 14 fF to VSS, and across the metal2 of M1B's
N1 terminals, which adds 1.07 fF to N1. The 1.34 fF to SD is MDM's own by its size (0.15 fF a stripe,
where M2 has 0.11 fF to T and V1): every other SD terminal and SD's one track lie in the channel below
the pair. No net of the PD buffer or of OUT's hold couples to INP by more than 0.04 fF (PDX and WH); PD,
PDR, PDA, PDS, SX, SY and G not at all.

The PD buffer sits at the left of rows 1, 3 and 4. PD's rise moves PD, PDR and PDA at once, some 20 ns
before PDX and PDXB, so their wiring stays off the bias lines and the loop: RD lies with its PDR end
above MI1, PDR's spine stands at the cell's left edge beside PD's, MI5 sits in row 3 so that PDA keeps to
one channel with no spine, and the script keeps a free pitch between these nets' spines and any other
but the PD buffer's and the supplies'. No other net's track runs along a track of theirs within two
tracks: a spine that would stretch one there goes elsewhere, and the script stops if one does. In the
extraction of commit 20d73e0 none of the three couples to a net outside the PD buffer and the supplies
by more than 0.14 fF (PDA to PB, 0.13 fF, and to GZ, 0.11 fF).

MDM, MSD1 and MSD2 stand in the room after DUMR, left of Mzr's fixed place. MDM has its own guard ring
0.6 um from DUMR's (abutted, the two rings' contacts clash, since MDM's fingers are twice as wide).
SD, which swings the whole supply at each PD edge, has one track in the channel below the pair and no
spine: MDM's source and drain stripes and the drains of MSD1 and MSD2 all go down to it. MSD1's gate
(T) and MSD2's gate (PDX) go down too, and PDX keeps its track among the PD buffer's lines at the bottom
of that channel, away from the tail node's. The spines that crossed the channel above the pair where
INP's track now runs moved right of MDM (V1, VDD, PDX, GZ, WH, T) or between CH and Cc (V1R, H, VZ,
HD); PDXB's stands among the PD buffer's spines. V1R, H and VZ carry 16, 17 and 14 fF more wiring than
on commit eb8aec8, and PDX 11 fF more. M6A keeps its place in row 4 with CD 3 um smaller.

Every port and every probed inner net (V1, VZ, V1R, GZ, H, HD, ST, T, N1, NB, PB, PDX, PDXB, PBD, PDA,
PDR, PDS, SX, SY, G, WH, SD) is labelled on metal in the top cell; in the extracted netlist those inside
a leaf carry the leaf's instance name (xbias_pdr, xbias_sx, xbias_sy, xpair_sd and so on), as the
benches' hierarchical names (xdut.xbias.pdr) need. The port labels mark where the macro's via stacks land
(the core's script decides where they go): VDD and VSS at the left end of a supply track, INP at the
left end of its track, INN on a short metal4 spine 2.4 um left of OUT's spine, OUT on its spine at INN's
height, and PD and IBIAS at the top of their spines. The cell is 245.02 x 125.39 um, 30,721 um^2
(signoff run of signoff/sardrv_core.toml on commit 20d73e0: figure sardrv_core.area_um2), against
30,476 um^2 on commit eb8aec8: SD's track makes the channel below the pair 1 um taller. The pair's row,
which ends with Mz, sets the width.

## The drawn macro

sardriverbuffer is a Magic cell of its own round the drawn core (layout/sardriverbuffer.tcl, which
`make layout` runs after the core's script). It is 249.5 x 129.5 um, 32,310 um^2 (figure
sardriverbuffer.area_um2 of `signoff run signoff/sardriverbuffer_macro.toml` on commit 20d73e0), with
the core 2 um inside its left and bottom edges (the size is rounded up to 0.5 um). doc/layout.png shows
it, from `make layout-png` on commit 87c5a3b (the layout of commit 20d73e0), with a close view of the
pair, MDM, MSD1 and MSD2.

- The core uses metal1 to metal4 and no metal5, so the macro's wiring is all metal5 over it. Each pin
  drops a via stack at the core's label of its port: via3 and via4 on a metal3 track, or via4 on a
  metal4 spine. Each pin is one straight metal5 wire from its stack west to the cell's left edge, written
  out in the script's pin table. The script reads the labels' places, the core's size and the core's
  metal (from Magic's LEF of the core). It does not search for a way. It stops, and `make layout`
  fails, where a label is missing, a stack's metal4 pad is closer than the rules allow to the core's
  other metal4, or two wires come closer than 1.6 um.
- INN is tied to OUT: OUT's wire starts at OUT's stack and runs over INN's stack 2.4 um away, so the
  tie is that stretch of the wire. West of INN it runs over INN's own track to the edge.
- VDD and VSS are 3.0 um metal5 straps from a via stack at the left end of a supply track to the left
  edge. SkyWater gives no current density rule for sky130; by the estimated rule of thumb in open_pdks'
  sky130 layer table (2.3 mA/um on metal5, 1.5 mA/um on metal3 and metal4), 3.0 um of metal5 carries
  6.9 mA, above the few mA at wake, and the core's 0.5 um metal3 tracks that the stacks land on carry
  0.75 mA each, 2.5 times the 0.3 mA active.
- A metal5 blockage covers the whole cell: the LEF obstructs metal5 everywhere but at the pins, and the
  GDS carries the kit's metal5 fill drop (117/4), so no metal5 fill lands over the core.

The wires as the script draws them on commit 20d73e0 (um from the cell's lower left corner; build/layout/macro.log).
Every stack above the channel below the pair sits 1 um higher than on commit eb8aec8:

| pin | via stack (core port, kind, centre) | metal5 wire (x1 y1 x2 y2) |
|---|---|---|
| VDD | VDD, via3 and via4 on metal3, (7.565, 91.690) | 0.000 90.190 9.065 93.190 |
| VSS | VSS, via3 and via4 on metal3, (2.565, 2.300) | 0.000 0.800 4.065 3.800 |
| IN | INP, via3 and via4 on metal3, (40.930, 55.500) | 0.000 54.700 41.730 56.300 |
| OUT | OUT, via4 on metal4, (155.300, 59.500); over INN's, via4 on metal4, (152.900, 59.500) | 0.000 58.700 156.100 60.300 |
| PD | PD, via4 on metal4, (2.900, 72.690) | 0.000 71.890 3.700 73.490 |
| IBIAS | IBIAS, via4 on metal4, (25.700, 24.400) | 0.000 23.600 26.500 25.200 |

Pins, every one on met5 at the cell's left edge; rectangles in um from the cell's lower left corner, as the LEF
gives them:

| pin | side | LEF rectangle (x1 y1 x2 y2) | direction, use |
|---|---|---|---|
| VDD | left | 0.000 90.190 6.975 93.190 | inout, power |
| VSS | left | 0.000 0.800 3.000 3.800 | inout, ground |
| IN | left | 0.000 54.700 40.340 56.300 | input, analog |
| OUT | left | 0.000 58.700 152.310 60.300 | output, analog |
| PD | left | 0.000 71.890 2.310 73.490 | input, signal |
| IBIAS | left | 0.000 23.600 25.110 25.200 | input, analog |

The LEF abstract (Magic's `lef write -hide`: the pins, and obstructions over the rest on every layer) is
build/layout/sardriverbuffer.lef. `make layout` writes it with the macro's .mag and .gds; like them it is
built, not committed.

signoff/sardriverbuffer_macro.toml (kind analog, tt, ss_cold and ff_hot) lists sardriverbuffer alone, with
the wrapper and the core's netlist together as its LVS schematic. On commit 20d73e0 it gives SIGNOFF PASS
in about two minutes (`signoff run signoff/sardriverbuffer_macro.toml`, as in CI):

| check | result |
|---|---|
| drc | no violation |
| lvs | 62 devices and 6 ports match |
| pex | 2,167 fF of wiring (the core alone, signoff/sardrv_core.toml on the same commit: 2,157 fF) |
| lef | size 249.5 x 129.5 um, six pins, no metal outside a pin or an obstruction |
| settle at tt, extracted macro (at most 250 ns) | 63.4 ns |
| planted fault: INN left open (tests/faults/macro_inn_open.patch) | caught by lvs |

The settle row runs on signoff's own extraction of the macro, one instance a finger, which takes about
110 to 160 s at tt. The models configurations keep listing sardrv_core alone, since a listed parent hides its
child's layout; the macro's script places the core's cell and does not change it.

## Results

Every figure below comes from runs on commit 0db1d40, 2026-12-25 (the circuit and layout of commit
dbefe74, with OUT pulled to VSS in power-down and MZC; the later commits changed the model's cards and
the documents only). Commit 3b031fe then redrew INP's wiring in the core (see "The drawn core"); on it
only the two layout configurations and the source bench at tt have been run (see "The drawn macro" and
the open items). Commit 6a44da7 then changed the circuit (PD's rise delayed in the PD buffer, OUT held at
VSS by MO2 until M6 conducts) and commit eb8aec8 drew it; on eb8aec8 only the two layout configurations,
the benches at tt below ("At tt on commit eb8aec8") and the model bench at tt, ss_cold and ff_hot
have been run. Commit 20d73e0 drew the dummy on INP (commit ab74e09) and CD at 13 um (commit fcf5b9a);
on it only the two layout configurations and the benches named in "At tt on the present circuit" have
been run. Neither is the whole extracted column that follows, which is the circuit before 6a44da7:

- extracted: `signoff run signoff/sardriverbuffer.toml`, every bench on the core extracted from the
  drawn layout (Magic, capacitance only, `make extract`), the kit's device models, and the model bench:
  SIGNOFF PASS;
- schematic: `signoff sim signoff/sardriverbuffer.toml loop step psrr offset wake source supply acquire
  comp pdfloat servo noise transfer --schematic -j 6`, the same benches on cells/sardrv_core.spice (the
  five leaves with junction areas). The specification asks for schematics to be simulated with
  estimated wire loads; this netlist carries none, because it is also the LVS schematic, and the
  extracted column, with the drawn wiring, stands where the estimates did. The difference between the
  two columns is the wiring's share. The rows that the specification places on the schematic (offset
  sigma, active supply current) are met in both. The model bench was not run on the schematic.

"Worst" is the worst value over the four locked corners and the input levels each bench uses.

| row | limit | schematic: worst (where) | extracted: worst (where) | status |
|---|---|---|---|---|
| Unity-gain bandwidth, switch closed | at least 20 MHz | 27.2 MHz (ss_hot) | 25.5 MHz (ss_hot) | met |
| Phase margin, switch closed | at least 55 deg | 69.7 deg (ff_hot) | 64.1 deg (ff_hot) | met |
| Phase margin, switch open | at least 55 deg | 83.2 deg (tt) | 77.3 deg (ff_hot) | met |
| Settling of a 0.3 V step to 0.9 mV at Cs | at most 250 ns | 64.5 ns (ss_hot) | 69.7 ns (ss_hot) | met |
| PSRR at 100 kHz | at least 36 dB | 46.2 dB (ss_cold) | 46.1 dB (ss_cold) | met |
| Offset sigma, 50 fixed-seed samples at tt | at most 2.5 mV | 1.86 mV | 1.69 mV | met |
| Wake-up to 0.9 mV | at most 1 us | 0.205 us (ss_cold) | 0.225 us (ss_cold) | met |
| Active supply current, tt | at most 400 uA | 283 uA | 283 uA | met |
| Acquisition error, typical corner | at most 0.9 mV | 0.016 mV | 0.012 mV | met |
| Acquisition error, every corner | at most 0.9 mV | 0.27 mV (ff_hot) | 0.26 mV (ff_hot) | met |
| Model settling against transistors | at most 15 % | not run | 8.6 % (ss_cold; 1.2, 1.7, 1.4 % at tt, ss_hot, ff_hot) | met |
| Stretch: power-down current, ff_hot | at most 100 nA | 66.2 nA | 66.3 nA | met |
| Stretch: PSRR at 1 MHz | at least 20 dB | 30.1 dB (ss_hot) | 29.5 dB (ss_hot) | met |
| Own: Rz gm6, every corner and input level | 1.05 to 3 | 1.40 to 1.68 | 1.40 to 1.68 | met |
| Own: Rz gm6, each of 50 mismatch samples at tt | 1.05 to 3 | at least 1.25 | at least 1.20 | met |
| Own: servo offset V1 - V1R, sigma of 50 samples at tt | at most 2.5 mV | 1.91 mV | 1.97 mV | met |
| Own: servo overshoot, 100 nA step into H | at most 10 % | 0.39 % (ff_hot) | 0.57 % (ff_hot) | met |
| Own: V1R - VDD after PD falls | at most 0.3 V | 0.053 V (ff_hot) | 0.036 V (ff_hot) | met |
| Own: servo tail node ST after PD falls | at least -0.3 V | 0.81 V (ss_cold) | 0.99 V (ss_cold) | met |
| Own: phase margin, each of 30 mismatch samples at tt | at least 55 deg | 67.9 deg | 62.8 deg | met |
| Own: PSRR at 100 kHz, each of 30 mismatch samples at tt | at least 36 dB | 49.6 dB | 49.2 dB | met |
| Own: nodes floating in power-down | 0 | 0 | 0 | met |
| Own: IN's deviation from its source (10 kohm, 100 pF at IN) over PD's fall and 2 us after (W2) | at most 0.9 mV | 0.48 mV (ss_hot) | 0.59 mV (ss_hot) | met |
| Own: IN's deviation from its source over PD's rise and 2 us after (W3) | at most 0.9 mV | 0.37 mV (ff_hot) | 0.42 mV (ff_hot) | met |
| Own: wake-up to 0.9 mV with IN on that source | at most 1 us | 0.208 us (ss_cold) | 0.232 us (ss_cold) | met |
| Own: the model's settling, step bench | at most 250 ns | not run | 68.6 ns (ss_hot), model | met |
| Own: the model's PSRR at 100 kHz | at least 36 dB | not run | 48.3 dB (ss_hot), model | met |
| Own: the model's wake-up to 0.9 mV | at most 1 us | not run | 0.238 us (ss_cold), model | met |
| Own: output noise on Cs, 1 kHz to 1 GHz (.noise estimate) | at most 300 uV rms | 156 uV (ff_hot) | 157 uV (ff_hot) | met |
| Own: static transfer, deviation from the best straight line | at most 0.9 mV | 0.056 mV (ss_cold) | 0.055 mV (ss_cold) | met |

The extracted run's verdict is SIGNOFF PASS: every row met at every corner, and both planted faults of
this configuration caught (Mzr's body on VSS by rz_gm6, 0.17 at tt; the tail drawn at the least finger
width by the model's PSRR row, 30.0 dB at ss_hot). Only SIGNOFF PASS is signed off. The three "model"
rows are the behavioural model's own figures on the benches' sources, with the card that the model bench
writes at that corner from the extracted core. The runs leave every value in
build/signoff/sardriverbuffer/spec/ (extracted) and in the folder given to `--out` (schematic).

The schematic's mismatch samples and the extracted netlist's draw the same seeds over different device
lists (the extracted netlist has no device names and merges fingers), so their samples differ; the
offset sigma moved from 1.51 to 1.69 mV on the extracted core when MO and MZC entered the netlist and
the hold's devices left it.

The wake bench also prints OUT's largest excursion after PD falls (1.01 to 1.31 V, extracted: OUT now
starts from VSS, so the excursion is IN itself) and its largest error after its first entry into the
0.9 mV band (at most 0.897 mV, extracted: once in, OUT stays in), with no row; see "Wake-up" below.

The blind window, how close to the gate's opening a 20 mV supply edge may fall and still leave the
sample within 0.9 mV, is a recorded sweep with no row (doc/blind-window.md, `make blind-window` on commit
8f95976, the same circuit, the blind bench on the extracted core at each corner): 12 ns at tt, 15 ns at
ss_cold, 17 ns at ss_hot and 10 ns at ff_hot, over both edge signs and IN at 1.0, 1.15 and 1.3 V. At
ss_cold and ss_hot the error that sets it is within 0.02 mV of the band.

The crossings of the corners that the specification's ranges allow run in a configuration of their own
(signoff/sardriverbuffer_crossings.toml: the kit's fs and sf hot and cold, fast and hot at 1.62 V, and
passives against transistors), the same way, on commit 0db1d40 (`signoff run`, SIGNOFF PASS, and
`signoff sim ... loop comp step acquire --schematic -j 6`):

| row at the crossings | limit | schematic: worst (where) | extracted: worst (where) | status |
|---|---|---|---|---|
| Unity-gain bandwidth | at least 20 MHz | 29.5 MHz (ff_hot_slow_passives) | 27.5 MHz (ff_hot_slow_passives) | met |
| Phase margin, switch closed | at least 55 deg | 68.7 deg (ss_hot_fast_passives) | 62.8 deg (ss_hot_fast_passives) | met |
| Phase margin, switch open | at least 55 deg | 81.1 deg (ss_hot_fast_passives) | 74.6 deg (ss_hot_fast_passives) | met |
| Rz gm6 | 1.05 to 3 | 1.35 to 2.69 | 1.34 to 2.69 | met |
| Rz gm6, each of 50 mismatch samples at sf_hot | 1.05 to 3 | at least 1.21 | at least 1.17 | met |
| Window: tail node | at least 0.15 V | 0.177 V (fs_cold) | 0.177 V (fs_cold) | met |
| Window: M2's margin over Vds 0.1 V | at least 0 | 0.042 V (sf_cold) | 0.042 V (sf_cold) | met |
| Window: M1's margin over Vds 0.1 V | at least 0 | 0.037 V (sf_cold) | 0.037 V (sf_cold) | met |
| Settling, both signs | at most 250 ns | 62.6 ns (ff_hot_slow_passives) | 67.9 ns (ff_hot_slow_passives) | met |
| Acquisition error | at most 0.9 mV | 0.78 mV (fs_hot) | 0.75 mV (fs_hot) | met |

The crossings' acquisition error is now set at fs_hot (1.62 V, 85 C) by the sample at IN = 1.3 V read
500 ns after PD rises: with OUT parked at VSS, the SAR's open gate leaks Cs by 0.68 mV in those 500 ns
(see "Power-down"). With the hold it was 0.19 mV, set at sf_cold by the track.

signoff/sardrv_core.toml runs DRC, LVS and extraction on the drawn core at tt, ss_cold and ff_hot, with
one row on the core alone (its loop's UGB, 32.2 MHz at tt): SIGNOFF PASS on commit 0db1d40 (42 devices
and 7 ports match, 1,821 fF of wiring), on commit 3b031fe (42 devices and 7 ports, 1,835 fF, UGB
32.2 MHz at tt), on commit eb8aec8 (59 devices and 7 ports, 2,098 fF, UGB 32.2 MHz at tt) and on commit
20d73e0 (62 devices and 7 ports, 2,157 fF, UGB 32.2 MHz at tt), with the planted layout fault (Mz and
Mzr drawn in one p-well) caught by LVS. The planted circuit fault (Mzr's body on VSS, in the schematic
and the layout) is caught by the rz_gm6 row of signoff/sardriverbuffer.toml (on the layout of commit
20d73e0, rz_gm6 reads 0.17 at tt with the fault planted: `signoff sim ... comp --corner tt` on a
patched copy, not a signoff run).

### At tt on the present circuit

On commit 20d73e0 (the circuit of commit fcf5b9a, drawn), `signoff sim signoff/sardriverbuffer.toml
source skew gate pdfloat wake --corner tt --samples 0 -j 2`, on the extracted core and with
`--schematic`. The other benches and corners have not been run on this circuit, but for the source
bench at four corners, the model bench at tt, ss_cold and ff_hot (below) and the skew bench at ff_hot
(0.097 mV, extracted), none of them with `--schematic`.

| row | limit | schematic, tt | extracted, tt | status at tt |
|---|---|---|---|---|
| Wake-up to 0.9 mV | at most 1 us | 0.192 us | 0.216 us | met |
| Own: nodes floating in power-down (now with PDR, SX, SY, G, WH and SD) | 0 | 0 | 0 | met |
| Own: IN's deviation over PD's fall (W2) | at most 0.9 mV | 0.20 mV | 0.24 mV | met |
| Own: IN's deviation over PD's rise (W3) | at most 0.9 mV | 0.21 mV | 0.23 mV | met |
| Own: wake-up with IN on the filter | at most 1 us | 0.191 us | 0.214 us | met |
| Own: V1R - VDD after PD falls | at most 0.3 V | 0.037 V | 0.030 V | met |
| Own: servo tail node ST after PD falls | at least -0.3 V | 1.26 V | 1.41 V | met |
| Own: Cs's error, PD rising 10 ns before to 5 ns after the opening (H2) | at most 0.9 mV | 0.024 mV | 0.013 mV | met |
| Own: excursion beyond a rail, the gate closing near PD's fall (H3) | at most 0.3 V | 0.127 V | 0.104 V | met |
| Own: Cs settled after PD's fall, the gate closing near it (H3) | at most 1 us | 0.328 us | 0.341 us | met |
| Own: charge into IN over PD's fall (W4) | at most 0.015 pC | 0.020 pC | 0.025 pC | missed |
| Own: charge into IN over PD's rise (W4) | at most 0.015 pC | 0.021 pC | 0.023 pC | missed |

The charges at each input level, tt:

| figure | IN = 1.0 V | 1.15 V | 1.3 V |
|---|---|---|---|
| in_fall_charge_pc, schematic | 0.0205 | 0.0134 | 0.0170 |
| in_fall_charge_pc, extracted | 0.0251 | 0.0179 | 0.0215 |
| in_rise_charge_pc, schematic | 0.0101 | 0.0077 | 0.0211 |
| in_rise_charge_pc, extracted | 0.0148 | 0.0087 | 0.0232 |

On the extracted core of commit eb8aec8, without MDM, they were 0.059 and 0.047 pC. The extracted core
reads 0.001 to 0.005 pC more than the schematic; INP's new wiring to N1 and SD ("The drawn core") may
make part of that, and the shares were not separated. The source bench at the four corners on the extracted core (`signoff
sim signoff/sardriverbuffer.toml source --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2`, commit
20d73e0), at IN = 1.0, 1.15 and 1.3 V:

| corner | in_fall_charge_pc | in_rise_charge_pc | in_fall_dev_mv, worst | in_rise_dev_mv, worst | wake_us on the filter |
|---|---|---|---|---|---|
| tt | 0.0251, 0.0179, 0.0215 | 0.0148, 0.0087, 0.0232 | 0.24 | 0.23 | 0.214 |
| ss_cold | 0.0264, 0.0281, 0.0320 | 0.0175, 0.0176, 0.0276 | 0.32 | 0.28 | 0.234 |
| ss_hot | 0.0264, 0.0223, 0.0286 | 0.0156, 0.0104, 0.0225 | 0.28 | 0.22 | 0.218 |
| ff_hot | 0.0225, 0.0182, 0.0192 | 0.0181, 0.0078, 0.0161 | 0.22 | 0.18 | 0.196 |

The worst, 0.032 pC over PD's fall at ss_cold and IN = 1.3 V, compares with 0.027 pC on the schematic
(commit ab74e09, "The SAR interface").

The model bench reads the drawn PD buffer's delays from the core's PDX (`signoff sim
signoff/sardriverbuffer.toml model --corner C --samples 0`, commit 20d73e0, extracted): PD's rise
reaches PDX 18.2, 24.3 and 14.6 ns late at tt, ss_cold and ff_hot, and its fall 6.4, 10.5 and 4.8 ns,
against 23.9, 31.5 and 19.1 ns on the rise with CD at 16 um (commit eb8aec8, below).

### At tt on commit eb8aec8

On commit eb8aec8 (the circuit of commit 6a44da7), `signoff sim signoff/sardriverbuffer.toml skew gate
source wake loop acquire pdfloat supply --corner tt --samples 0 -j 2`, on the extracted core and with
`--schematic`. Only tt was run; the other corners, the other benches and the crossings have not been
run on this circuit.

| row | limit | schematic, tt | extracted, tt | status at tt |
|---|---|---|---|---|
| Unity-gain bandwidth, switch closed | at least 20 MHz | 34.7 MHz | 32.1 MHz | met |
| Phase margin, switch closed | at least 55 deg | 70.1 deg | 64.6 deg | met |
| Phase margin, switch open | at least 55 deg | 83.0 deg | 76.7 deg | met |
| Wake-up to 0.9 mV | at most 1 us | 0.193 us | 0.218 us | met |
| Active supply current | at most 400 uA | 283 uA | 283 uA | met |
| Power-down current (judged at ff_hot) | at most 100 nA | 0.24 nA | 0.24 nA | met at tt |
| Acquisition error, typical corner | at most 0.9 mV | 0.015 mV | 0.011 mV | met |
| Own: nodes floating in power-down | 0 | 0 | 0 | met |
| Own: IN's deviation over PD's fall (W2) | at most 0.9 mV | 0.50 mV | 0.56 mV | met |
| Own: IN's deviation over PD's rise (W3) | at most 0.9 mV | 0.33 mV | 0.37 mV | met |
| Own: wake-up with IN on the filter | at most 1 us | 0.188 us | 0.212 us | met |
| Own: V1R - VDD after PD falls | at most 0.3 V | 0.038 V | 0.034 V | met |
| Own: servo tail node ST after PD falls | at least -0.3 V | 1.26 V | 1.41 V | met |
| Own: Cs's error, PD rising 10 ns before to 5 ns after the opening (H2) | at most 0.9 mV | 0.018 mV | 0.014 mV | met |
| Own: excursion beyond a rail, the gate closing near PD's fall (H3) | at most 0.3 V | 0.124 V | 0.104 V | met |
| Own: Cs settled after PD's fall, the gate closing near it (H3) | at most 1 us | 0.328 us | 0.341 us | met |
| Own: charge into IN over PD's fall (W4) | at most 0.015 pC | 0.052 pC | 0.059 pC | missed |
| Own: charge into IN over PD's rise (W4) | at most 0.015 pC | 0.041 pC | 0.047 pC | missed |

The model bench reads the PD buffer's delays from the core's PDX (`signoff sim
signoff/sardriverbuffer.toml model --corner C`, commit eb8aec8):

| corner | pdx_rise_ns, extracted | pdx_fall_ns, extracted | pdx_rise_ns, schematic | pdx_fall_ns, schematic |
|---|---|---|---|---|
| tt | 23.9 | 6.9 | 19.2 | 4.3 |
| ss_cold | 31.5 | 11.7 | 25.1 | 7.2 |
| ff_hot | 19.1 | 5.1 | not run | not run |

The drawn PD buffer is slower than its schematic: Magic extracts RD as the kit's
sky130_fd_pr__res_high_po_0p35 (l = 42), whose model gives about 48 kohm at tt, where the schematic's
sky130_fd_pr__res_high_po with W = 0.35 gives about 43 kohm; PDA carries 50 fF of wiring besides CD's
0.52 pF (about 20 fF of it between CD's plates, which Magic adds beside the MIM device, as it does for
Cc and CH); and PDXB and PDX carry
93 and 70 fF of wiring to their switches across the cell. At ss_cold the rise comes 31.5 ns late, beyond
the 15 to 25 ns the circuit aims at.

### What the extraction leaves out

The extraction is capacitance only (wire resistance is not extracted), and Magic does not extract the
junctions of Mz's and Mzr's isolated p-wells to their deep n-wells: by the kit's pw2dn area and
perimeter terms at 0.9 V of reverse bias, about 135 fF from V1 to VDD and 30 fF from V1R to VDD. Neither
is in the schematic. With both added to the extracted netlist as capacitors (a one-off run of loop, psrr,
step and wake at tt, ss_hot and ff_hot on commit 6dd4c93, not kept), the phase margin fell by about 1 deg
(62.3 deg at ff_hot), the UGB by under 1 %, and no row moved by more than that.

### Operating points

doc/operating-points.md (generated by `make op-table`) lists every transistor's bias and region at
ss_cold and ff_hot, IN = 1.0 and 1.3 V, on the schematic. Every amplifying device is saturated. M6, M6R,
M3/M4 and Mzr sit in weak inversion by design (low Vsg6 for the V1 window; Mzr for GZ's headroom). At
ff_hot MPR, the Ir source, is in triode (Vds 0.06 to 0.07 V): GZ has run out of headroom there, as the
plan's review foresaw (R2), and Rz moves to the larger, safe side (Rz gm6 1.68 at ff_hot).
The devices that the SAR-interface fixes added (PD buffer, hold, MDM) sit at the rails while awake and
carry no current there; the op bench runs awake only, so their power-down and transition states are
described under "Power-down" and "The SAR interface" instead.

## The SAR interface: PD's timing, the gate's closing, IN's charge

After the fifth review the leaf schematics changed in three places (H2, H3 and W4 in
doc/design_review.rst): commit 6a44da7 delays PD's rise inside the macro and holds OUT, GZ and the tail
node through the start of the wake-up, and commit ab74e09 adds a charge-cancelling dummy on INP. The
layout followed in commits eb8aec8 and 20d73e0; its figures at tt are in "At tt on the present
circuit". Every figure in this section is from the schematic. sardrv_clamp gained the output WH, and
sardrv_pair and sardrv_comp the input WH; cells/sardrv_core.spice composes them.

The figures come from `signoff sim signoff/sardriverbuffer.toml loop step psrr wake source supply acquire
comp pdfloat servo noise transfer --schematic --samples 0 -j 2` on commit ab74e09 against the same
command on commit a41a247, from `signoff sim signoff/sardriverbuffer.toml skew gate source --schematic
--samples 0 -j 2` (and the crossings' skew and gate) on commit 9846d3e against the same benches on a copy
of commit a41a247, and from scratch decks on the bench fixture that sweep more times than the benches
(not kept).

PD's rise reaches the core through RD and CD (high_po 0.35 x 42 um, MIM 16 x 16 um) and a Schmitt
trigger, and its fall through MI2 directly. The delay depends on no current, so IBIAS does not set it.
Measured from the pin's 50 % to the internal edge's 50 % (scratch deck on the fixture, commit 6a44da7;
the PD buffer has not changed since):

| corner | PDXB falls after PD rises (ns) | PDX rises (ns) | PDXB rises after PD falls (ns) | PDX falls (ns) |
|---|---|---|---|---|
| tt | 18.7 | 19.0 | 3.8 | 4.0 |
| ss_cold | 24.3 | 24.9 | 6.5 | 6.9 |
| ss_hot | 23.9 | 24.4 | 5.4 | 5.8 |
| ff_hot | 14.7 | 15.0 | 2.8 | 3.0 |
| fs_hot | 16.8 | 17.3 | 4.5 | 4.9 |
| fs_hot_high | 17.3 | 17.6 | 3.0 | 3.2 |
| fs_cold | 16.7 | 16.9 | 2.8 | 3.0 |
| sf_hot | 21.3 | 21.9 | 5.1 | 5.4 |
| sf_cold | 21.7 | 22.2 | 6.4 | 6.7 |
| ff_hot_low | 18.5 | 19.0 | 4.5 | 4.8 |
| ff_hot_slow_passives | 23.4 | 23.7 | 3.1 | 3.3 |
| ss_hot_fast_passives | 15.5 | 16.0 | 4.7 | 5.2 |

Before, both edges took 0.4 to 1.6 ns. RD spans 35 to 50 kohm and CD 0.46 to 0.59 pF over the corners and
crossings (0.05 %/K for RD; RD makes its thermal noise in .noise, 26 nV/sqrt(Hz) for 41 kohm in a scratch
deck, though none of it reaches the signal path), and the first inverter's lvt pfet keeps its threshold
at 0.45 to 0.55 VDD, so the delay follows the RC. A 20 mV supply edge anywhere in the RC ramp moves it by
0.3 ns and never toggles PDXB twice. PD may therefore rise up to 10 ns before the gate opens. The skew
row (PD from 10 ns before to 5 ns after the opening, Cs read 250 ns after it, at most 0.9 mV) reads
0.021, 0.018, 0.024 and 0.100 mV at tt, ss_cold, ss_hot and ff_hot, where the delay is shortest, and at
most 0.109 mV at the crossings (fs_hot); before, 136.3, 119.4, 42.3 and 153.7 mV. A scratch deck that
reads Cs 20 ns after the opening finds 0.12 mV with PD 14 ns early at ff_hot.

In sleep, once MO has taken OUT below about 0.3 V, G rises and MO2 (32/0.15, about 50 ohm) holds OUT at
VSS. After PD's fall G floats high until MD1, a 1/48 copy of M6 on V1, sees M6 conduct; that raises WH,
which releases MO2 and lets go of GZ (MS6) and the tail node (MS5). Until then Mz stays on while V1
falls, so VZ comes down with V1, and the tail node does not rise above VDD while NB comes up. Cs's charge
landing on OUT, with the gate closing at any time, then moves no node far outside the rails (largest
excursion beyond a rail, V1, VZ, T, N1, V1R, GZ and OUT; gate closing 200 ns before PD's fall up to
300 ns after it in steps of 5 to 50 ns, Cs 0.3 V below IN and 0.3 V above it):

| corner | gate_excursion, before, after (V) | gate_settle, after (us) | scratch, before: -200, 0, +50, +300 ns | scratch, after, any closing time | scratch: Cs's error 1 us after PD falls |
|---|---|---|---|---|---|
| tt | 0.897, 0.124 | 0.328 | VZ 0.73, VZ 0.73, VZ 0.82, T 0.39 V | 0.13 V (T) | 0.001 mV |
| ss_cold | 0.888, 0.116 | 0.329 | VZ 0.68, VZ 0.69, VZ 0.83, T 0.38 V | 0.19 V (GZ) | 0.000 mV |
| ss_hot | 0.873, 0.127 | 0.333 | VZ 0.71, VZ 0.71, VZ 0.81, T 0.33 V | 0.15 V (T) | 0.003 mV |
| ff_hot | 0.895, 0.144 | 0.336 | VZ 0.72, VZ 0.72, VZ 0.80, T 0.39 V | 0.20 V (GZ) | 0.012 mV |

The gate bench closes the gate 200 ns before, at and 300 ns after PD's fall with Cs 0.3 V from IN, both
signs; the scratch deck adds 5, 20, 50, 100, 130, 160 and 200 ns after it (its "before" columns with Cs
0.3 V below IN). At the crossings gate_excursion reads at most 0.156 V (ff_hot_slow_passives) and
gate_settle at most 0.345 us. The tail node's 0.33 to 0.47 V came from every wake-up, gate or no gate: it
floated at VDD while NB rose. In the scratch deck Cs settles within 0.9 mV of its final value 0.16 to
0.34 us after PD's fall (0.32 to 0.34 us when the gate closes 300 ns after it).

MDM, an 8/1 nfet on INP whose source and drain sit at VSS in sleep and at VDD awake (SD, which follows the
tail node inverted), gives back at each PD edge most of what M2 takes. Per edge, on the source bench, the
worst of IN = 1.0, 1.15 and 1.3 V:

| corner | charge over PD's fall (pC), before, after | over PD's rise (pC), before, after | IN's deviation over the fall, rise (mV), after | wake_us, 1 kohm, before, after | wake_us on the filter, before, after | iq_ua, after | ipd_na, before, after |
|---|---|---|---|---|---|---|---|
| tt | 0.048, 0.020 | 0.041, 0.021 | 0.20, 0.21 | 0.197, 0.193 | 0.201, 0.192 | 283.3 | 0.21, 0.24 |
| ss_cold | 0.048, 0.027 | 0.040, 0.026 | 0.26, 0.26 | 0.205, 0.208 | 0.208, 0.207 | 286.3 | 0.03, 0.05 |
| ss_hot | 0.050, 0.024 | 0.043, 0.021 | 0.24, 0.20 | 0.202, 0.197 | 0.205, 0.197 | 284.2 | 1.9, 1.9 |
| ff_hot | 0.049, 0.023 | 0.043, 0.018 | 0.23, 0.18 | 0.198, 0.175 | 0.200, 0.175 | 279.8 | 66.2, 67.6 |

That is half of what M2 moves, not the 0.015 pC of the rows source_charge_fall and source_charge_rise:
they stay pending (signoff/pending) with 0.027 pC, and doc/failures.md records the three attempts. The
budget, at tt and IN = 1.15 V, from M2's intrinsic gate charge (BSIM's qg) and the charge into the pin,
schematic of commit 6a44da7:

| term | charge per edge | how it was found | what takes it |
|---|---|---|---|
| M2's channel and depletion charge | 27.7 fC (25.8 to 29.0 fC over the corners and levels) | M2's qg before and after each edge | MDM |
| M2's overlap with the tail node | 8.6 fC | pin charge less qg while the tail node moves 1.46 V | MDM |
| M2's overlap with V1 | 4.5 fC, M2's own (the drawn wiring from V1 to INP, about 9 fF, adds 7 fC) | pin charge less qg while V1 moves 0.77 V | MDM in part; the layout is to shield INP from V1 |
| the wake-up's overshoot | 10 to 11 fC for about 20 ns | qg during the wake-up | nothing yet |
| MDM's own charge | 31, 39 and 46 fC at IN = 1.0, 1.15 and 1.3 V | pin charge with and without MDM | |
| what remains | 13 to 27 fC per edge | source bench | |

MDM's charge follows IN - Vt where M2's hardly depends on IN, and at ss_cold V1 rises so slowly at PD
entry that M2 keeps part of its channel for 300 to 500 ns after SD has fallen; these set the 0.027 pC.

The new and changed devices, for the layout (sizes in um; all nf fingers of equal width):

| leaf | device | model | W / L, nf | drain, gate, source, body (or terminals) | role |
|---|---|---|---|---|---|
| sardrv_bias | MI2 (was 2/0.5) | pfet_01v8 | 8 / 0.5, 2 | PDA, PD, VDD, VDD | PD's fall charges CD directly |
| sardrv_bias | MI1 (drain moved) | nfet_01v8 | 1 / 0.5, 1 | PDR, PD, VSS, VSS | PD's rise discharges CD through RD |
| sardrv_bias | RD | res_high_po | 0.35 / 42, one straight segment | PDA, PDR, body VSS | the delay's R, 43 kohm at tt |
| sardrv_bias | CD | cap_mim_m3_1 | 16 x 16 | top PDA, bottom VSS | the delay's C, 0.52 pF |
| sardrv_bias | MI6 | pfet_01v8_lvt | 2 / 0.5, 1 | PDS, PDA, VDD, VDD | threshold of PDA at half VDD |
| sardrv_bias | MI5 | nfet_01v8 | 1 / 0.5, 1 | PDS, PDA, VSS, VSS | the same inverter's nfet |
| sardrv_bias | MT1, MT2 | pfet_01v8 | 4 / 0.5, 1 each | SX, PDS, VDD, VDD; PDXB, PDS, SX, VDD | Schmitt trigger, pull-up stack |
| sardrv_bias | MT3, MT4 | nfet_01v8 | 2 / 0.5, 1 each | PDXB, PDS, SY, VSS; SY, PDS, VSS, VSS | Schmitt trigger, pull-down stack |
| sardrv_bias | MT5 | pfet_01v8 | 1 / 0.5, 1 | VSS, PDXB, SX, VDD | Schmitt trigger feedback |
| sardrv_bias | MT6 | nfet_01v8 | 0.5 / 0.5, 1 | VDD, PDXB, SY, VSS | Schmitt trigger feedback |
| sardrv_bias | MI4, MI3 | unchanged | 2 / 0.5, 1 / 0.5 | PDX, PDXB (input now the Schmitt trigger's output) | PDXB to PDX |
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

The worst value of every other row of signoff/sardriverbuffer.toml on the schematic at the four corners
moved by under 0.4 %, except these: the wake-up rose from 0.205 to 0.208 us (ss_cold) and the
power-down current from 66.2 to 67.6 nA (ff_hot); the acquisition error rose from 0.27 to 0.36 mV at
ff_hot (its reading 500 ns after PD's rise: OUT now reaches VSS sooner, where the SAR's gate leaks Cs);
and V1R's largest rise above VDD fell from 0.053 to 0.045 V, ST's lowest point rose from 0.81 to 0.96 V,
and IN's deviations on the source bench fell from 0.48 and 0.37 mV to 0.26 mV.
At the crossings (`signoff sim signoff/sardriverbuffer_crossings.toml loop comp step acquire --schematic
--samples 0`, same two commits) every row is met; the phase margin at ss_hot_fast_passives fell from
68.7 to 68.5 deg, and the acquisition error at fs_hot rose from 0.78 to 0.79 mV, at ff_hot_low from 0.34
to 0.45 mV and at sf_hot from 0.08 to 0.19 mV, for the reason above.

## Pins

| pin | range | function | with PD high |
|---|---|---|---|
| VDD | 1.62 to 1.98 V | supply | no branch conducts; 66 nA at ff_hot (results above; 67.6 nA on the schematic after the SAR-interface fixes) |
| VSS | 0 V | ground and substrate | |
| IN | 1.0 to 1.3 V | non-inverting input: the gates of M2 and of the dummy MDM, and nothing else, awake or not | draws no DC; over PD's fall it takes at most 0.032 pC and over PD's rise 0.028 pC on the extracted core of commit 20d73e0, with MDM (0.061 and 0.053 pC on commit dbefe74, without it), 0.027 pC either way on the schematic |
| OUT | follows IN | drives the SAR's gate and Cs | held at VSS by MO, and by MO2 once it is down; slews to IN in about 0.2 us when PD falls |
| PD | 0 or VDD | high = power down; its rise acts 14.7 to 24.3 ns late, its fall 2.8 to 6.5 ns late, so PD may rise up to 10 ns before the SAR's gate opens | |
| IBIAS | 10 uA in | reference current from the MCU | no path to VSS: the pin rises to its source's compliance |

The drawn core, sardrv_core, has the ports VDD VSS INP INN OUT PD IBIAS; the macro sardriverbuffer
(cells/sardriverbuffer.spice) ties INN to OUT, in metal5 in its drawn cell. Where each pin sits on the
macro's edge is under "The drawn macro".

## Wake-up

In power-down OUT sits at VSS, V1 and VZ at VDD, and the bias, the first stage and the servo are off.
PD's fall reaches PDX and PDXB 2.8 to 6.5 ns later, and every switch driven by them opens. NB comes up
on IBIAS alone. MO2 keeps OUT at VSS, MS6 keeps GZ at VDD and MS5 keeps the tail node at VDD until M6
conducts (WH, from MD1 on V1): with M1's gate (OUT) at VSS, M2 takes the whole tail, V1 falls, and VZ
comes down with it through Mz, whose gate is still at VDD. When M6 carries some tens of uA, WH rises,
MO2 lets go, and the loop slews OUT up to IN, so OUT's excursion after PD falls is IN itself (1.0 to
1.3 V). Without the hold VZ stayed near VDD until OUT had risen, and Cs's charge arriving through a
closing gate in that time lifted VZ 0.8 V above VDD (see "The SAR interface").

Mz, in weak inversion, carries at most about 100 uA, less than Cc's current while OUT rises from VSS.
MZC, a low-threshold NMOS diode from VZ to V1, takes the rest once VZ is a threshold above V1. Without
it VZ followed OUT up to 1.4 V above VDD and forward-biased MS9's drain junction (doc/failures.md); with
it VZ stays within 0.14 V of VDD and OUT overshoots IN by at most 55 mV (the wake deck with VZ probed,
schematic, a one-off run not kept). While awake MZC carries nothing, because VZ - V1 is tens of mV, so
Rz is Mz alone.

The servo starts from H at VSS, with V1R above its level, and pulls V1R down as H rises. CH, 26 x 26 um, slows the
move that Mz's gate charge then makes on OUT, and the servo trims Rz for some hundreds of ns after PD
falls. No row judges that directly; the acquire rows, whose first sample follows each wake, are met.

Nothing but M2's gate touches IN on the extracted core of commit dbefe74; the schematic, and the core
drawn since commit 20d73e0, add MDM's gate (see "The SAR interface"). The source bench drives IN through 10 kohm with 100 pF to VSS, an MCU
pin's anti-alias filter, with its source steady: IN moves at most 0.59 mV from its source over PD's fall
and the 2 us after it, and 0.42 mV over PD's rise. That is 0.05 to 0.06 pC, the charge of M2's channel
and of its overlap with V1 and the tail node. Before, the hold gate tied OUT to IN in power-down and for
85 to 145 ns after PD fell, and IN's source carried M7's current and Cc's charge (W2 and W3 in
doc/design_review.rst).

| corner | wake_us, 1 kohm | wake_us on the filter | IN after PD falls (mV, pC) | IN after PD rises (mV, pC) | before: IN after the fall, after the rise (mV), wake on the filter (us) |
|---|---|---|---|---|---|
| tt | 0.216 | 0.225 | 0.58, 0.060 | 0.39, 0.052 | 63 to 69, 29, 2.23 |
| ss_cold | 0.225 | 0.232 | 0.59, 0.061 | 0.32, 0.052 | 50 to 86, 25, 2.26 |
| ss_hot | 0.221 | 0.227 | 0.59, 0.061 | 0.36, 0.053 | 51 to 68, 49 to 51, 2.23 |
| ff_hot | 0.218 | 0.221 | 0.58, 0.059 | 0.42, 0.052 | 51 to 52, 33 to 34, 2.20 |

The new columns are from the signoff run named under Results, on the extracted core; each is the worst
of the three input levels (1.0, 1.15 and 1.3 V). "Before" is the same source bench on the extracted core
of commit f95d759 (`signoff sim`, not a signoff run); its wake figure is the last exit from 0.9 mV within
the bench's 2.4 us window, while OUT still followed IN's recovery. At the crossings of
signoff/sardriverbuffer_crossings.toml the same three benches (source, wake, pdfloat), run once outside
CI through `signoff sim` on commit dbefe74, read IN within 0.60 mV over either edge, wake-ups of 0.21 to
0.28 us and no floating node.

The wake-up is longer than with the hold (0.098 to 0.155 us before) because OUT now slews from VSS and
NB rises on IBIAS alone; the acquire bench closes the SAR's gate 1 us after PD falls.

## Power-down

In PD every internal node is held by a named device, and the pdfloat bench shows it: from starts at VSS
and at VDD, no node ends more than 10 mV apart after 2 us. The nodes that the SAR-interface fixes added
(PDA, PDR, PDS, SX, SY, G, WH, SD) are not among the bench's; a scratch copy of it with them added ends
them within 0.43 mV of each other at every corner (schematic, commit ab74e09, not kept).

| node | held by | to |
|---|---|---|
| PDXB, PDX | the PD buffer: MI1 and RD, MI2, MI5 and MI6, the Schmitt trigger MT1 to MT6, MI3 and MI4 | VSS, VDD |
| PDA, PDR (the delay's RC node) | MI1, through RD for PDA | VSS |
| PDS, SX, SY (the Schmitt trigger's input and inner nodes) | MI6; MT5 and MT1's leakage; MT3 and MT4 | VDD; about 0.7 V; VSS |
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
2 ns before and 500 ns after each PD rise, 0.26 mV at ff_hot and at most 0.011 mV at the other corners.
At the crossings the worst is fs_hot (1.62 V, 85 C) at IN = 1.3 V: Cs falls 0.68 mV in the 500 ns, and
at 1.0 and 1.15 V under 0.01 mV; at fs_hot with 1.98 V it stays within 0.002 mV at every level (the
acquire bench's waveforms in the crossings run on commit 0db1d40). That dependence on VDD and on the
held level is the one of the gate's low-threshold PMOS, whose Vsg is then Cs - VDD = -0.31 V; the
device currents were not probed. A parked level other than the sample itself would not remove it:
once OUT is below Cs the PMOS's Vsg is set by Cs and VDD alone, and its subthreshold current hardly
depends on Vds above a few UT. The hold at IN kept Vds near 0, at the cost of W2 and W3.
A SAR that converts for longer than the bench's 500 ns at a low supply and a high temperature sees
that droop grow with the time (about 1.4 mV/us in this case, 1.5 LSB a microsecond).
M6's off current now flows to VSS through MO, so the power-down current at ff_hot is 66 nA (31.6 nA
with OUT held at IN).

V1's pull-up is weak on purpose: V1, and VZ with it through Mz, rise over about a microsecond, so that Cc
never lifts OUT while MO takes it down. MO2, strong enough to hold OUT against the mA that the SAR's gate
carries when it closes onto Cs, turns on only once MO has taken OUT below about 0.3 V, so it does not
hasten PD entry much; it does bring OUT to VSS about 200 ns sooner, which raised the acquire bench's
reading across PD's rise at ff_hot from 0.27 to 0.36 mV (schematic), and the hold bench's droop 1 us
after PD's rise at ff_hot from 0.80 to 0.90 mV, 2 us after it from 1.87 to 1.97 mV, at the same rate of
1.07 mV/us (`signoff sim signoff/sardriverbuffer.toml hold --schematic --corner ff_hot` on commit
3a6cda6, against the same bench on a copy of commit a41a247; doc/hold.md is of the circuit before). MS9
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
an NMOS mirror 8/4, and CH, a 13 x 13 um MIM at its output H as its dominant pole) drives the servo part
of the replica's sink (M7RB) beside a fixed part on NB (M7RA). Its offset, 1.97 mV sigma over 50
samples at tt (extracted, the runs named under Results), keeps Rz gm6 at or above 1.20 in every sample
at tt and 1.17 at the sf_hot crossing. Where Mz's gate runs out of headroom (ff_hot and fs_hot: MPR in triode), GZ rises towards VDD
and Rz moves to the larger, safe side, as the plan intended.

Mz and Mzr each have their own isolated p-well with the body tied to the source (V1 and V1R), drawn
with a deep n-well each.

## Differences from the plan

The "before" figures in this table come from exploratory schematic runs made while designing, which
were not kept; the "after" figures are from the runs named under Results.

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
| internal PD edge about 20 ns late on the rise, an RC with hysteresis | RD CD and a Schmitt trigger, 14.7 to 24.3 ns; the first inverter's pfet is lvt | a pfet_01v8 inverter's threshold fell to 0.26 VDD at ss_cold and stretched the delay to 53 ns |
| the clamps release in an order, or VZ gets a clamp | MO2 holds OUT until M6 conducts, and MS6 and MS5 hold GZ and the tail node as long; no VZ clamp | VZ stays with V1 through Mz when GZ is held; a clamp on VZ cannot hold 0.3 V above VDD without a switch, and a switch must let VZ follow V1 down at wake |
| a dummy on INP, about 5 fC residual, at most 15 fC per edge | MDM 8/1, 13 to 27 fC per edge | its charge follows IN - Vt, and M2 overshoots at the wake-up (doc/failures.md) |

## What the macro does not have

The macro has no clock pin and no logic: PD acts through inverters and switches, so the sign-off's logic,
Liberty and timing items have nothing to act on, and there is no OpenROAD flow. No block is self-biased: every current comes from
IBIAS, so there is no start-up circuit, and power-up is shown by the acquire bench's 1 us VDD ramp.
Its input range is 1.0 to 1.3 V: the rail-to-rail input stage that the specification names as later
work is not built (signoff/pending, sardriverbuffer_rr).

## Behavioural model

model/sardriverbuffer.va is a Verilog-A model of the macro (OpenVAF, `make model`), with one card a
corner in model/cards/, written by the model bench from simulations of the extracted core at that corner
(`make model-cards`). It reads like its equations: the pair saturating at the tail current, the mirror's
lag, Mz (the Rz that tracks 1/gm6) in the EKV interpolation with its gate GZ, its gate capacitance and the
servo (its output H reset in PD, V1R from the replica's current share), Cc, M6 in the EKV interpolation,
M7's sink, the bias node NB and its couplings, the supply's feedthrough through M6's gate drive, the
offset, the power-down state (OUT to VSS, VZ to VDD, NB's start on the reference alone) and the supply
and IBIAS currents; the core's MZC has no element in it. Its settling on the step bench is within 1.2,
8.6, 1.7 and 1.4 % of the core's at tt, ss_cold, ss_hot and ff_hot (row: at most 15 %; the signoff run
on commit 0db1d40, with the cards of `make model-cards` on commit 5ad5c3c); its rising edge, not the
worse one, settles 4 to 15 ns later than the core's. doc/model.md has the equations, how each parameter
is extracted, the parameters at each corner, the comparison, the attempts and the planted fault that
the model's own PSRR row catches.

Two long records run on the model (figures from the model unless named), both with the cards of 5ad5c3c:

- The long SAR record (`make -j5 sar-record` on commit 0db1d40, doc/sar-record.md): 5000 duty-cycled
  acquisitions a corner at random levels from 1.0 to 1.3 V with the ripple running. The median error is
  0.0013, 0.0020, 0.0011 and 0.0022 mV at tt, ss_cold, ss_hot and ff_hot. With no supply edge from 50 ns
  before the opening to the reading, the worst is 0.0067, 0.0057, 0.010 and 0.017 mV. Six to ten
  samples a corner exceed 0.9 mV (up to 10.6 mV), every one with an edge 3 to 16 ns before its opening,
  within the transistors' blind window except three at ff_hot with the edge 11 ns before it, where the
  transistor sweep has a point at 10 ns (in the window) and at 12 ns (clear). The first 500 on the
  extracted core at tt: worst 0.49 mV (model 0.19 mV), worst clear sample 0.0055 mV (model 0.0038 mV),
  none beyond 0.9 mV. The model reads its samples 20 ns after the opening, before PD's rise leaves OUT
  at VSS, so the record does not carry the held sample's droop through the gate (see "Power-down").
- PSRR spectra from 1 kHz to 100 MHz (`make psrr-spectra` on commit cb1baba, doc/psrr-spectra.md), model
  beside the extracted core: within 1.0 dB from 100 kHz up except ss_cold at 100 kHz (4 dB); below
  100 kHz within 2.2 dB except ss_cold, where the model reads up to 7 dB high (its low-frequency supply
  gain is fitted at IN = 1.15 V, and the core's worst level there is 1.3 V).

## Running it

The project needs the `signoff` command (the project's sign-off, installed on the machine; its last
line is the verdict, and only SIGNOFF PASS is signed off), xschem, Magic and ngspice on PATH, the
sky130A kit under $PDK_ROOT, OpenVAF (the model; every signoff run loads its .osdi), Python 3 with
numpy and pytest, and matplotlib with pillow for the plots (requirements.txt; `make setup` installs
them), and, for the layout picture only, KLayout's Python module ($PYTHON_EXE).

Two commands do everything on a fresh machine:

    make acquire    # netlists, Python packages, then the acquisition sequence at tt; prints err_mv
    make test       # netlists, layout and extraction, the measurement tests, then signoff run on every configuration

CI runs `bash .ci/run`, which installs make and patch from Debian where missing, the Python packages
from PyPI, and then runs `make test`. While designing, one bench at one corner is
`signoff sim signoff/sardriverbuffer.toml BENCH --corner tt` (add `--schematic` for the schematic).
Other targets:

| target | what it does | writes |
|---|---|---|
| `make layout` | draws the core in Magic (layout/sardrv_core.tcl), then the macro round it (layout/sardriverbuffer.tcl) | build/layout/sardrv_core.mag and .gds; sardriverbuffer.mag, .gds and .lef (the macro's LEF abstract); sardrv_core.lef (the core's, which the macro's script reads) |
| `make extract` | Magic's extraction, fingers merged (layout/merge_fingers.py) | build/extracted/sardrv_core.spice |
| `make layout-png` | the layout picture from the macro's GDS (KLayout's Python module) | doc/layout.png |
| `make op-table` | the op bench on the schematic at ss_cold and ff_hot | doc/operating-points.md |
| `make model` | compiles the Verilog-A model with OpenVAF | build/model/sardriverbuffer.osdi |
| `make model-cards` | the model bench at every corner on the extracted core | model/cards/CORNER.spice |
| `make sar-record` | the long SAR record on the model at every corner (records/sar.py, 5000 acquisitions each) and its first 500 on the extracted core at tt; about 5 minutes under `make -j5` | doc/sar-record.md |
| `make psrr-spectra` | PSRR from 1 kHz to 100 MHz, model and extracted core, every corner (records/psrr.py) | doc/psrr-spectra.md |
| `make blind-window` | the blind bench at every corner on the extracted core, about 10 minutes on one thread | doc/blind-window.md and .png |
| `make hold-record` | the hold bench at every corner and crossing on the extracted core, about 30 s under two runs at a time | doc/hold.md |
| `make plots` | loop, step, psrr, wake and noise at every corner through `signoff sim`, drawn by doc/plots.py with the model's PSRR from `make psrr-spectra` | doc/loop_gain.png, step.png, psrr.png, wake.png, noise.png |
| `make noise-plot` | the noise bench at every corner, drawn by doc/plots.py alone (seconds) | doc/noise.png |
| `make datasheet RUN=FOLDER RUN_COMMIT=C` | the datasheet's generated tables (doc/datasheet_tables.py) from the whole signoff run in FOLDER made on commit C, with the op bench on the schematic at every corner | the marked blocks of doc/datasheet.md |

The macro holds no logic and has no clock pin, so there is no OpenROAD flow, no Liberty and no timing.

## Sources

    cells/sardrv_bias.sch      IBIAS diode, NB and PB mirrors, PD buffer and switches
    cells/sardrv_pair.sch      NMOS pair, PMOS mirror, tail, PD switches
    cells/sardrv_stage2.sch    M6 (common-source PMOS) and M7 (sink)
    cells/sardrv_comp.sch      Cc, Mz, Mzr, the replica M6R/M7RA/M7RB, its servo and CH, PD switches
    cells/sardrv_clamp.sch     V1 and VZ pull-ups and OUT's pull-down for PD, and MZC for the wake-up
    cells/sardrv_core.spice    sardrv_core, the five leaves composed (the LVS schematic, no wire loads)
    cells/sardriverbuffer.spice  the macro: sardrv_core with INN tied to OUT
    layout/sardrv_core.tcl     the whole core in Magic, from the kit's generators, with straight wires
    layout/sardriverbuffer.tcl  the macro round the core: INN tied to OUT, supply straps, pins on metal5, LEF
    layout/extract.tcl         Magic's extraction for simulation (flat, capacitance only, fingers merged)
    layout/merge_fingers.py    writes each merged device as one multi-finger instance
    layout/png.py              doc/layout.png from the GDS
    benches/fixture.spice      rippled supply with pin meters, IBIAS source, IN and PD drive, the SAR's gate and Cs
    benches/*.spice            one deck a figure group (table below)
    benches/acquire_sequence.py  writes acquire_sequence.spice, the acquisition sequence's sources
    benches/blind_sequence.py  writes blind_sequence.spice, the blind-window sweep's sources
    meas/                      settling, wake-up, PSRR, acquisition error, PD skew, excursions beyond the rails, the hold droop, noise spots, static transfer and the region table from the decks' output
    model/sardriverbuffer.va   the behavioural model (Verilog-A, OpenVAF)
    model/bench.py             the model bench: parameters from block simulations of the core, the card, the comparison
    model/fit.py               the fits that turn those simulations into parameters
    model/plot.py              doc/model_step.png and doc/model_wake.png from a model bench run
    model/cards/               one card a corner (generated by make model-cards)
    records/sar.py             the long SAR record (command bench sar_record; sar_check on the core)
    records/psrr.py            PSRR spectra of the model and the core (command bench psrr_spectra)
    records/report.py          writes doc/sar-record.md and doc/psrr-spectra.md from those runs
    tests/                     pytest cases for meas/, the broken input files, and the planted faults
    signoff/                   the locked limits, the four configurations, and the pending list
    signoff/sardriverbuffer_macro.toml  the drawn macro: drc, lvs, pex, lef, settling at tt, its fault
    tests/faults/macro_inn_open.patch   planted fault: the macro leaves INN open
    doc/design_review.rst      every review finding, its fix and the test or run that covers it
    doc/failures.md            design failures met, with cause and fix
    doc/operating-points.md    every transistor's bias and region (generated by make op-table)
    doc/slow-settling.md       the acquisition error in the ripple's high half: the runs that explain it
    doc/blind-window.md        the blind window at every corner, with doc/blind-window.png (generated by make blind-window)
    doc/hold.md                the held sample's droop through the SAR's gate at every corner and crossing (generated by make hold-record)
    doc/model.md               the model's equations, extraction, parameters, comparison and attempts
    doc/sar-record.md          the long SAR record on the model (generated by make sar-record)
    doc/psrr-spectra.md        PSRR spectra, model beside core (generated by make psrr-spectra)
    doc/layout.png             the drawn macro round the core, and a close view of the input pair
    doc/datasheet.md           pins, conditions, electrical characteristics, sizing relations, curves
    doc/datasheet_tables.py    writes the datasheet's generated tables from a signoff run (make datasheet)
    doc/plots.py               writes doc/loop_gain.png, step.png, psrr.png, wake.png and noise.png (make plots, make noise-plot)

The five schematics were first placed by a throwaway script from the draft netlist; they have been
edited as schematics since, and no script regenerates them.

| bench | figures | what it does |
|---|---|---|
| loop | ugb_mhz, pm_deg, pm_open_deg, gain margins | loop gain by Middlebrook's voltage and current injections at INN, switch closed and open, IN at 1.0, 1.15, 1.3 V, VDD at its corner less half the ripple; writes each case's magnitude and phase (loop_LEVEL_closed.txt, loop_LEVEL_open.txt) for the plots |
| step | settle_ns, gate_ohm | IN steps 1.0 to 1.3 V and back; the last exit from 0.9 mV at Cs after the input edge; the gate's resistance at each level |
| psrr | psrr_100k_db, psrr_1m_db | AC on the supply at three input levels |
| offset | vos_mv | OUT - IN at 1.15 V, one value a mismatch sample |
| wake | wake_us, v1r_over_vdd_v, st_min_v, out_excursion_v, err_after_entry_mv | PD falls after 2.5 and 3 us of sleep, IN at 1.0 and 1.3 V, switch open |
| supply | iq_ua, ipd_na | pin currents averaged over whole ripple periods, active and in PD |
| source | in_fall_dev_mv, in_rise_dev_mv, in_fall_charge_pc, in_rise_charge_pc, in_fall_peak_ua, in_rise_peak_ua, wake_us | IN through 10 kohm with 100 pF to VSS (an MCU pin's filter), its source steady at 1.0, 1.15 and 1.3 V, one run a level; PD falls after 2.5 us of sleep and rises after 5 us awake, with no ripple edge from 2.5 to 4.9 us nor from 7.5 to 9.5 us; IN's largest deviation from its source, the largest charge into the pin counted from the edge, and the pin's peak current, over each edge and the 2 us after it (2.4 us for the fall); the wake-up on that source, by meas.settle as the wake bench's |
| acquire | err_mv, err_track_mv, err_pd_mv | power-up ramp, then three levels, each a long-track reference and six duty-cycled acquisitions; three track windows hold a ripple edge 200, 100 and 50 ns before the gate opens; Cs is also read across each PD rise |
| comp | rz_gm6, rz_ohm, gm6_ms, window margins, servo_offset_mv | Rz from a DC test current through Mz, gm6 from a schematic copy of stage 2 at the macro's own V1, OUT and NB; in a mismatch sample the copy's M6 draws its own mismatch, so the sample's gm6 is the copy's at the macro's bias, not the macro's M6 itself; the part of the Rz gm6 spread that this adds was not measured |
| pdfloat | nodes_floating | every internal node after 2 us of PD from two starts |
| servo | servo_overshoot_pct, servo_drift_pct | a 100 nA step into H, both edges, read as V1R's overshoot past its level 0.8 to 1 us after the edge; servo_drift_pct is that level's move over the 0.2 us before (at most 2.2 %, ff_hot, a signoff sim of the servo bench after commit 8117da0), so a slow tail reads as overshoot, on the safe side |
| op | (region table) | every transistor's bias, gm, gds, cgg, cgs and the capacitors' values at IN = 1.0 and 1.3 V, for doc/operating-points.md and the datasheet's sizing relations |
| acquire_flat | err_flat_mv (no row) | the acquire sequence with the ripple set to zero: wake-up, level change and track alone (doc/slow-settling.md) |
| blind | blind_window_ns, blind_window_rise_ns, blind_window_fall_ns (no row; `make blind-window`) | duty-cycled acquisitions at 1.0, 1.3 and 1.15 V, one in each half period of the ripple, whose edge leads the gate's opening by 1000 ns down to 0.5 ns, both signs, against references whose edge fell in the sleep; the largest lead at which a sample errs by more than 0.9 mV (doc/blind-window.md). No row uses it, so `signoff run` does not run it |
| model | settle_err_pct, model_settle_ns, settle_ns, model_psrr_100k_db, model_wake_us, parameters | command bench (model/bench.py): the model's parameters from simulations of the core, then the step deck on the core and on the model, the psrr and wake decks on the model (doc/model.md) |
| sar_record, sar_check | sar_max_mv, sar_p99_mv, sar_p50_mv, sar_rms_mv, sar_clear_max_mv, sar_over_count (no row; `make sar-record`) | command benches (records/sar.py): references at seven levels in each ripple half, then 5000 duty-cycled acquisitions at random levels from 1.0 to 1.3 V with random sleeps, on the model (sar_record) or their first 500 on the core (sar_check); each sample against its level's and ripple half's reference (doc/sar-record.md). No row uses them |
| psrr_spectra | model_psrr_*_db, core_psrr_*_db at 1 kHz to 100 MHz (no row; `make psrr-spectra`) | command bench (records/psrr.py): the psrr deck on the model and on the core, worst of three levels at each decade (doc/psrr-spectra.md). No row uses it |
| noise | out_noise_uv, noise_1k_nv, noise_1m_nv, noise_10m_nv | .noise at Cs, switch closed, PD low, IN at 1.15 V through 1 kohm, on Sparse 1.3 (ngspice refuses .noise with KLU; meas.noise fails the run if its log names another solver); the kit's devices and the bench's resistors make noise. out_noise_uv is ngspice's integral from 1 kHz to 1 GHz, an estimate of the tracking noise (no periodic noise analysis); the densities in nV/sqrt(Hz), and noise.txt for the plot |
| transfer | line_dev_mv, gain_error_pct, vos_1000_mv, vos_1150_mv, vos_1300_mv | DC sweep of IN from 1.0 to 1.3 V in 31 points, switch closed, PD low, VDD at its corner less half the ripple; meas.transfer fits OUT against IN by least squares: the largest deviation from that line, the slope's error and OUT - IN at 1.0, 1.15 and 1.3 V |
| ripple_hold | track_shift_mv, held_shift_mv, pedestal_shift_mv, late_drift_mv, recover_100uv_ns, recover_10uv_ns (no row) | awake, IN held at each level, one rising and one falling ripple edge tracked for 2.5 us and then sampled: the buffer's supply shift at Cs and the gate's pedestal shift, apart (doc/slow-settling.md) |
| skew | skew_err_mv | PD rises 10, 5, 2 and 1 ns before, at, and 1, 5 and 50 ns after the gate opens, IN at 1.0 and 1.3 V, each case its own run from the operating point in PD (a long sleep) with Cs at the other level, 1 us of wake and 250 ns of track; meas.skew reads Cs 250 ns after the opening against the case with PD 50 ns after, one magnitude a case (H2) |
| gate | gate_excursion_v, gate_settle_us | Cs holding a sample 0.3 V from IN (both signs) from the operating point in PD, the gate closing 200 ns before, at and 300 ns after PD's fall; meas.rails: the largest excursion of V1, VZ, T, N1, V1R, GZ and OUT beyond a rail, one a case, with the node and the case in a comment line; meas.settle: PD's fall to Cs's last exit from 0.9 mV of its final value (H3) |
| hold | early_* and late_*: drops 0.5, 1 and 2 us after PD's rise, the drop 1 us after the opening, the droop rate (no row; `make hold-record`) | PD raised 50 ns after the opening (early) or 1 us after it (late), IN at 1.0, 1.15 and 1.3 V; meas.hold refers Cs to its value 20 ns after the opening; doc/hold.md at every corner and crossing (H1) |

Step, wake, source, supply, ripple_hold, skew, gate and hold place the ripple edges for ripple_hz = 100 kHz, the value of every locked corner.

## Open items

signoff/pending holds the rail-to-rail input stage for full-scale sampling (sardriverbuffer_rr), which
the specification names as later work and which is not built yet, and four own rows of the SAR interface
that the present circuit misses: skew (PD rising before the gate opens, H2), gate_excursion (the gate
closing onto a sleeping OUT, H3), and source_charge_fall and source_charge_rise (the pair's charge at IN
over each PD edge, W4). Their figures, runs and causes are in doc/failures.md. The fixes are in the
schematics (see "The SAR interface"), and commit 20d73e0 draws them: on the extracted core skew and
gate_excursion are met at tt (skew also at ff_hot, 0.097 mV), and the charge rows read 0.025 and 0.023
pC at tt and 0.032 and 0.028 pC at ss_cold ("At tt on the present circuit"). The whole
signoff/sardriverbuffer.toml has not been run on that commit. The hold bench has no row: doc/hold.md
states the held sample's droop through the SAR's gate (H1). The two layout configurations reach SIGNOFF
PASS on commit 20d73e0 ("The drawn core", "The drawn macro"). Known and left as they are:
- The drawn PD buffer delays PD's rise by 14.6 ns at ff_hot on the extracted core of commit 20d73e0
  (18.2 ns at tt, 24.3 ns at ss_cold), just under the 15 to 25 ns it aims at. The skew row, which it
  serves, reads 0.097 mV there (extracted, `signoff sim ... skew --corner ff_hot`, commit 20d73e0).
- Most extracted figures in this README are of earlier circuits, as each names: on the drawn SAR
  interface only the runs in "At tt on the present circuit" and the two layout configurations have been
  made. The new devices are listed in "The SAR interface" and in the leaf schematics with their sizes.
- No row judges the systematic offset: 0.93 to 1.50 mV at tt and 2.39 to 3.19 mV at ff_hot over IN from
  1.3 to 1.0 V (extracted, the transfer bench in the signoff run on commit 0db1d40, doc/datasheet.md);
  systematic plus 3 sigma is 6.32 mV at tt and IN = 1.15 V, where the mismatch samples run.
- With OUT parked at VSS, the SAR's open gate leaks the held sample: about 1.1 mV/us at ff_hot through
  its NMOS, and 0.68 mV in 500 ns at the fs_hot crossing (1.62 V) at IN = 1.3 V, apparently through its
  low-threshold PMOS (see "Power-down"). The acquire rows, which read 500 ns after PD's rise, are met
  (0.26 mV at ff_hot, 0.75 mV at fs_hot); a longer conversion at those corners sees more.
- The power-down current at ff_hot is 66 nA, within the stretch row's 100 nA: M6's off current now
  leaves through MO (31.6 nA with the hold).
- The tail node T rises 0.33 to 0.39 V above VDD at wake (0.43 to 0.59 V with the hold; the wake deck
  with T probed, a one-off run not kept), which forward-biases the drain junction of its PMOS pull-up
  MS5 by as much; how long it lasts was not recorded, and no row judges it.
- IN moves 0.57 to 0.59 mV over PD's fall on the extracted core against 0.45 to 0.48 mV on the
  schematic: the drawn wiring added 8.7 fF from V1 to INP on commit 0db1d40, and V1 falls 0.8 V at
  wake. With INP's track moved away from V1's (commit 3b031fe) that capacitance is 2.75 fF, the rest
  inside M2. The source bench at tt (`signoff sim signoff/sardriverbuffer.toml source --corner tt`)
  then gives these figures on the extracted core, at IN = 1.0, 1.15 and 1.3 V:

  | figure at tt | commit a41a247 | commit 3b031fe |
  |---|---|---|
  | charge into IN over PD's fall | 0.0602, 0.0603, 0.0601 pC | 0.0553, 0.0553, 0.0552 pC |
  | charge into IN over PD's rise | 0.0524, 0.0517, 0.0510 pC | 0.0477, 0.0470, 0.0462 pC |
  | IN's deviation over PD's fall | 0.58 mV | 0.53 mV |
  | IN's deviation over PD's rise | 0.37 to 0.39 mV | 0.35 to 0.37 mV |

  The other corners have not been run on commit 3b031fe.
- At ff_hot the core's rising step ends on a plateau of 0.8 to 0.9 mV between 30 and 40 ns, just
  inside the band; the fall sets the settle figure there. MPR, the Ir source, is in triode at ff_hot
  (see "Operating points"), as the plan's review foresaw.
- The blind window is 15 ns at ss_cold and 17 ns at ss_hot, where the error that sets it lies within
  0.02 mV of the band (doc/blind-window.md).
- The model: its rising edge settles 4 to 15 ns later than the core's; its linearised servo is about a
  third faster than the core's; it has no element for MZC; at ss_cold below 100 kHz its PSRR reads up
  to 7 dB high (doc/model.md). The model carries the input offset but not the servo's own offset.
- The long SAR record's cross-check on the transistors runs at tt only (its first 500 acquisitions).
- The noise figure is an estimate from .noise at IN = 1.15 V with the switch closed; the noise that the
  gate's opening samples has not been simulated (doc/datasheet.md, "Noise").
