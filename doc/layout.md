# Layout

The core, sardrv_core, is drawn whole by one Magic script (layout/sardrv_core.tcl) from the kit's device
generators, with straight wires between them; the macro, sardriverbuffer, is a second script
(layout/sardriverbuffer.tcl) round it. `make layout` runs both; `make extract` writes the netlist that
every bench of signoff/sardriverbuffer.toml simulates; `make layout-png` draws doc/layout.png.

![layout](layout.png)

## The drawn core

The drawn core (doc/layout.png, inside the drawn macro; written from the GDS by layout/png.py) has four device rows with a
routing channel below, between and above them, metal4 spines joining a net's tracks across channels,
and Cc beside Mz:

| row (bottom to top) | devices |
|---|---|
| 1, NMOS | PD buffer (MI1, the Schmitt trigger's MT4, MT3 and MT6, MI3), PD switches, NB diode MB and MBN, tail M5, sink M7, replica sink M7RA/M7RB, servo mirror MLA/MLB in halves (A B B A), H and HD switches, OUT's pull-down MO, the wake clamp MZC, then OUT's hold MO2 and its control MG3, MG2, MD2 and MD3 |
| 2, NMOS | dummies, input pair M1/M2 in halves (A B B A) between the dummies, the charge-cancelling dummy MDM on INP (eight 1/1 fingers) and its drivers MSD1 (a PMOS in its own n-well) and MSD2, Mzr and Mz each in its own isolated p-well (deep n-well with its ring on VDD) |
| 3, PMOS | PD buffer (MI2, MI6 with its NMOS MI5 beside it, the Schmitt trigger's MT1, MT2 and MT5, MI4), PB diode MBP, Ir source MPR, servo tail MST, PD switches, mirror M3/M4 as one interdigitated device (drains N1, V1, N1, ...), MS5, then MD1, MG1 and MSX (the Schmitt trigger's SX to VSS in PD, an NMOS in its own guard ring) |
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
(figure sardrv_core.area_um2 of `signoff run signoff/sardrv_core.toml` on commit a2eb973, as on commit
20d73e0 before MSX), against 30,476 um^2 on commit eb8aec8: SD's track makes the channel below the pair
1 um taller. The pair's row, which ends with Mz, sets the width. MSX, added last, stands at the right
end of row 3, because a device inserted among the PD buffer's moved the mirror M3/M4, and its terminals
ran into the pair's across channel 2; SX's track crosses channel 3 to it.

## The drawn macro

sardriverbuffer is a Magic cell of its own round the drawn core (layout/sardriverbuffer.tcl, which
`make layout` runs after the core's script). It is 249.5 x 129.5 um, 32,310 um^2 (figure
sardriverbuffer.area_um2 of `signoff run signoff/sardriverbuffer_macro.toml` on commit a2eb973, the same as on commit 20d73e0), with
the core 2 um inside its left and bottom edges (the size is rounded up to 0.5 um). doc/layout.png shows
it, from `make layout-png` on commit 08ce57a (the layout of commit a2eb973), with a close view of the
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

The wires as the script draws them on commit a2eb973 (um from the cell's lower left corner; build/layout/macro.log).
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
the wrapper and the core's netlist together as its LVS schematic. On commit a2eb973 it gives SIGNOFF PASS
in about two minutes (`signoff run signoff/sardriverbuffer_macro.toml`, as in CI):

| check | result |
|---|---|
| drc | no violation |
| lvs | 63 devices and 6 ports match |
| pex | 2,192 fF of wiring (the core alone, signoff/sardrv_core.toml on the same commit: 2,183 fF, 63 devices and 7 ports matched by lvs, its row the loop's UGB, 32.2 MHz at tt, and its planted layout fault, Mz and Mzr in one p-well, caught by lvs) |
| lef | size 249.5 x 129.5 um, six pins, no metal outside a pin or an obstruction |
| settle at tt, extracted macro (at most 250 ns) | 63.4 ns |
| planted fault: INN left open (tests/faults/macro_inn_open.patch) | caught by lvs |

The settle row runs on signoff's own extraction of the macro, one instance a finger, which takes about
110 to 160 s at tt. The models configurations keep listing sardrv_core alone, since a listed parent hides its
child's layout; the macro's script places the core's cell and does not change it.
