# Design failures

Each entry is a failure met while designing, with its cause and the fix. Where an entry names a bench,
a corner and a commit, the figure is from that run; the other figures are from exploratory simulations
made while designing each fix (kit models, tt unless a corner is named), which were not kept. In the
entries up to "Bench decks that read nothing", the figures after each fix (48 dB and 40 dB of PSRR,
Rz gm6 1.22 to 2.40, 10.5 nA) are from the signoff run on commit 1ef04ef, on the schematic.

## M6 at 0.15 um made Rz leave its range by a factor of 15

The first M6 followed the plan (72/0.15, Vov about 0.1 V). Rz gm6 came out between 1 and 15 over the
corners and input levels, and the phase margin fell to 44 deg at ff_hot, IN = 1.0 V. At 0.15 um the
pfet's intrinsic gain is about 5, so V1 (M6's gate, drain at OUT) sat up to 100 mV away from V1R (the
diode-connected replica). Fix: L = 0.18 um, where the intrinsic gain is 15 to 20, and the servo below.

## The V1 window closed at ss_cold, IN = 1.3 V

With the pair at W/L = 400 and M6 at 180 uA, M2's Vds was 63 mV at ss_cold, IN = 1.3 V, VDD = 1.61 V:
the tail node sat at 0.50 V and V1 at 0.565 V. Standard-threshold M6 needs Vsg6 below about 1.0 V there.
Fix: M6 384/0.18 at 120 uA (Vsg6 0.97 V at ss_cold), tail 80 uA, and the pair at 20/0.5 in 0.5 um
fingers, whose narrow-channel threshold lowers the tail node by about 30 mV.

## PSRR at 100 kHz was 27 dB at ss_cold, IN = 1.3 V

M2 at Vds = 0.12 V had gds2 = 33 uS against gm2 = 0.65 mS, and with a fixed tail node the supply moves
M2's Vds: the input-referred supply error is about gds2/gm2. M1's Vds was 0.27 V, so the mirror did not
cancel it. Fix: the window fix above, and the mirror resized (lvt 16/1.5) so that Vsg3 is close to Vsg6
at every corner. N1 then sits at V1, M1 and M2 see the same Vds, and their gds changes cancel in the
mirror: 48 dB at ss_cold, 40 dB at ss_hot.

## Mz was six times too narrow

The first Mz (20/0.5, against Mzr 10/0.5) gave Rz gm6 = 8.6. In weak inversion Mz's conductance at
Vds = 0 is about (Wz/Wzr) Ir / (n UT), so the width ratio had to be about 12. Fix: Mz 240/0.5, Mzr
20/0.5.

## The replica sink was sized with the wrong ratio

The first sizing script counted M6R's fingers twice, and M7R came out at 13 units instead of 4. V1R sat
90 mV below V1 and Rz gm6 read 50 to 190. The first corner sweep showed it; the sink was recounted.

## A stronger Mzr made the spread worse

To make Rz less than exponential in the V1R error, Mzr was tried at 2/0.5 and 1/0.5 (moderate
inversion). The spread of Rz gm6 grew from 4 to 6 to 10, because GZ then ran into VDD at every hot
corner. Mzr went back to weak inversion.

## The replica's drain voltage still moved Rz by a factor of 3 to 4

With M6 at 0.18 um, V1 - V1R still ranged from -35 mV (sf cold, IN = 1.3 V) to +30 mV (ff hot,
IN = 1.0 V), because M6's drain sits at OUT and M6R's at its own gate. With Mzr in weak inversion that is
a factor of 3 to 4 in Rz, and Rz gm6 fell to 0.97 at the sf cold crossing. No sizing of Mz could fit
both ends into 1.05 to 3. Fix: a servo (lvt PMOS pair, 5 uA, mirror load) that drives M7R's gate so
that V1R equals V1. V1 - V1R is now 1 to 2 mV and Rz gm6 is 1.22 to 2.40 over every corner and
crossing.

## The kit's pw2dn diode puts a false current into V1

Mz's isolated p-well junction was first drawn as the kit's sky130_fd_pr__model__parasitic__diode_pw2dn
(area in um^2). Its series resistance divided by the area leaves about 2.5e-12 ohm, and ngspice then
finds a false DC current of about 61 uA into V1: OUT sat at 1.33 V for IN = 1.15 V. Fix: the junction is
an estimated 128 fF load on V1 in sardrv_core.

## The PD buffer leaked 97 nA at ff_hot

In PD the input inverter's pfet (2/0.15) sees Vgs = 0 and the whole supply, and leaked 97 nA at ff_hot;
the servo's lvt pair, pulled to VDD at the tail and to VSS at the drains, leaked 19 nA more. Power-down
current was 125 nA against the 100 nA stretch limit. Fix: the PD buffer at L = 0.5 um, and the servo's
tail node pulled to VSS in PD so that its pair has no Vds: 10.5 nA at ff_hot.

## The loop bench connected the core's ports in the wrong order

The first loop deck passed OUT and INN swapped to sardrv_core, and read a flat loop gain of -6 dB. Fix:
the ports in the core's order.

## The IBIAS switch was not a switch at ss_cold

MS1 (2/0.15, gate at VDD) carried the 10 uA reference at Vgs = 0.93 V, right at its threshold at
ss_cold, with 0.38 V across it. Fix: 8/0.15, 13 mV across it.

## The planted fault stopped failing once the servo was in

The first planted fault drew M6R with one finger instead of four, so that the replica ran at four times
M6's current density and Rz gm6 went to 9 to 19. With the servo, M7R's current follows whatever M6R needs
to sit at V1, so that slip no longer moves Rz. Fix: the fault now leaves Mzr's body on VSS, the default
for an nfet, which the servo cannot correct (Rz gm6 0.15 at tt, 0.46 at ff_hot).

## Bench decks that read nothing

Four first decks printed empty figures: `gt` is a comparison keyword in ngspice's control language and
cannot name a vector; `$level.txt` reads a variable named level.txt; `alterparam` takes a number, not an
expression in braces; and a netlist `.meas` result is not a vector in the control block. Fix: other
names, file names without the variable, a 0/1 parameter multiplied by vdd, and the measures in the
control block. signoff reported each as a run with no value, so none passed silently.

## Neighbouring PMOS wells closer than the n-well spacing

The first drawn core placed each PMOS with its own generated n-well, 0.6 um from the next one. KLayout
and Magic both flagged nwell.2a (1.27 um) between every pair of neighbours, and Magic hvi.5 as well.
Fix: where two neighbouring PMOS share a body net, layout/sardrv_core.tcl paints n-well across the gap,
so that the row is one well; the servo pair, whose body is ST, keeps its own well 2.5 um away.

## Two terminals of one net landing side by side in a channel

Where the tail M5 (drains going up) sits under the input pair (sources going down), drains and sources
of net T reached the same channel track 0.1 to 0.4 um apart, each with its own via2: three m2.2 and one
via2.2 errors. Fix: a terminal closer than 0.7 um to a via of its own net shares that via through an m2
jog on the track.

## A metal4 drop counted as a metal2 terminal

Cc's plates come down to channel 1 in metal4, but the first script listed OUT as arriving from above
there, which put OUT's track above T's; the script's own check then stopped on an M7 drain running into
a pair source at x = 79.4 um. Fix: the metal4 drops get their tracks after the metal2 terminals are
sorted, since metal4 crosses metal2 freely.

## The drawn servo fell behind the schematic

LVS of the drawn core against the leaf netlists of the day failed on sizes alone: the servo pair had
grown to 32/2 (four fingers) and its mirror to 8/4 (two fingers) while the layout still held 8/1 and 2/2.
Fix: the size table at the top of layout/sardrv_core.tcl follows the netlists, and the pair and mirror
are drawn as common-centroid units (A B B A) of two fingers and one finger.

## The servo's own offset pushed Rz gm6 below 1.05

Rz changes by a factor e for each 51 mV of V1 - V1R, so the servo's input offset reaches Rz directly.
With a pair of 8/1 and a mirror of 2/2 the offset (V1 - V1R at IN = 1.15 V) had a sigma of 5.1 mV, and
Rz gm6 fell to 1.02 at tt and 1.00 at the sf_hot crossing in 50 fixed-seed samples (comp bench,
`signoff sim --samples 50`, schematic, with the pair and stage 2 of commit 7265cc5). Fix: the servo pair
at 32/2 and the mirror at 8/4, each a separate instance: sigma 1.86 mV, and the lowest Rz gm6 over the
samples is 1.24 at tt and 1.20 at sf_hot.

## The larger servo pair made its loop ring

The 64 um^2 pair puts about 0.5 pF of gate on V1R, and the 8/4 mirror's pole fell to about 15 MHz, both
close to the servo's crossover. A 100 nA step into H then overshot by 47 to 54 % in V1R (servo bench,
tt). Fix: a 13 x 13 um MIM (about 0.37 pF) from H to VSS as the servo's dominant pole: 2.5 to 3.1 % at
tt and at most 2.9 % at the four corners. A MIM rather than a MOS capacitor, because H sits near an nfet
threshold and a MOS capacitor there would be in depletion at some corners.

## The servo started last and drove V1R above VDD at wake

ST was held at VSS in power-down. When PD fell, V1 dropped by 0.75 V through MSA's gate capacitance
while the pair was still off and dragged ST to -0.5 V (-0.59 V at ss_cold); when the servo's tail then
charged ST, MSB's gate capacitance lifted V1R 0.43 V above VDD, forward-biasing the replica's drain
junctions, and the late V1R swing kicked OUT through Mz's gate (wake bench, tt, ss_cold, ss_hot, ff_hot).
Fix: ST is held at VDD in power-down, so at wake it only falls, following V1 down, and the replica's sink
is split into a fixed part on NB (M7RA, 12.5 uA) and a servo part (M7RB), so that V1R comes down with V1
as soon as NB rises and the servo only trims. V1R - VDD is now at most 0.043 V and ST at least 0.78 V
after PD falls at every corner. The cost is leakage of the larger pair with its tail at VDD and its
drains at VSS: power-down current at ff_hot went from 10.5 nA to 31 nA (supply bench), under the
100 nA stretch limit.

## PB came up last at wake

PB was pulled to VDD in power-down and then discharged by the 5 uA of MBN into the gates of MBP, MPR
and MST (about 0.8 pF): it reached its level only about 140 ns after PD fell, after V1 had already
settled. Until then the replica had no Ir and the servo no tail current, GZ followed V1R down, Mz was off
and VZ floated with OUT; when Ir arrived Mz turned on and VZ dumped Cc's charge into V1, which pulled OUT
down a second time at about 170 ns (wake bench waveform, tt). Fix: PB is held at VSS in power-down with
the PB diode's drain opened by a switch (MSP), so that MBP, MPR and MST sit fully on with no Vds, and at
wake PB rises to its level within about 10 ns.

## Removing the servo's systematic offset lowered Rz gm6

The first servo left V1 about 1 to 2 mV above V1R, which raised Rz by 3 to 4 %. With the resized servo
and the split sink the residual is below 0.2 mV at tt, so Rz gm6 at the sf_hot crossing fell to 1.20 and
the mismatch samples there to 1.04. Fix: Mz at 216 um instead of 240 um, which raises Rz by 11 %: Rz gm6
is 1.35 at sf_hot (1.20 in the worst mismatch sample) and at most 2.69 at fs_hot_high, against 3.

## Cc's inner plate cannot be held near OUT in power-down

OUT still falls by about 1 V when PD falls with the SAR's gate open (0.98 to 1.29 V of excursion over the
corners, wake bench). In power-down V1 and VZ sit at VDD and Cc holds VDD - IN; at wake V1 and VZ fall to
about 1.05 V, and OUT, with little capacitance besides Cc, follows VZ until M6 conducts. Holding VZ near
OUT in power-down would leave little charge to move, but Mz's isolated p-well is tied to V1, which must
be at VDD in power-down to keep M6 off, so VZ at IN would forward-bias that well's junction by VDD - IN
(0.3 to 1 V). Moving Mz's gate to its own switched node held at VSS does not help either: by estimate, at wake that
node must be charged from GZ by Ir (5 uA into about 1 pF of gate), which would leave Cc disconnected for
about 300 ns. The excursion is not reduced. The wake-up time moved from 0.233 us to 0.232 us at tt and from 0.268 us to
0.259 us at ss_cold (wake bench, schematic).

## No room for the VSS spine

The first drawn core kept its twenty spines (the metal4 verticals that join a net's tracks in several
channels) in a 25 um field at the left edge. Moving each spine next to its own terminals took 17 um off
the width, but the first try stopped with no room for VSS: it kept every extended track 1.8 um from both
MIM boxes, and the only VSS track in the channel under CH is CH's own bottom-plate drop, under CH.
Fix: only Cc, which stands beside two channels, limits how far a track may be extended (capm.11,
1.34 um from unrelated metal3); a MIM that sits in a row is 1.25 um beyond the channel's top track by
its box, and its capacitor edge lies further in.

## The drawn pair fell behind the schematic

The first signoff run of the drawn core failed LVS on five devices: M1 to M5 were drawn at an earlier
pair (16/0.5, mirror 208/0.2, tail of 22 units) while the schematic had moved on to the window fix (pair
24/1 in 0.5 um fingers, mirror 368/0.22, tail of 26 units). Fix: the device table of
layout/sardrv_core.tcl follows the schematic, and the pair's row was shifted 0.3 um so that a V1R
terminal of the row below no longer runs into a tail-node terminal in the channel between them. DRC
and LVS pass (signoff run of signoff/sardrv_core.toml on commit cd4e810).

## Cc did not reach VDD within 2 us of power-down at ss_cold

After Mz was resized, pdfloat found VZ 12.9 mV apart between its two starts after 2 us of PD at
ss_cold (schematic, signoff run on commit 07d5666), against 10 mV. VZ's pull-up MS9 was 0.42/4, weak so that Cc does not
kick OUT on PD entry; with Cc at 2.6 pF its time constant at ss_cold was about 0.5 us. Fix: MS9 at
0.42/2. pdfloat is 0 at every corner, and the acquire bench's PD-entry reading (err_pd_mv) stays
below 1 uV at ff_hot, where the pull-up is strongest (signoff sim of pdfloat and acquire, schematic,
commit cd4e810).

## The per-finger extracted netlist was ten times slower

Magic's extraction writes every finger as its own transistor: about 600 instances against 45 in the
schematic. The whole spec of signoff/sardriverbuffer.toml took 624 s on 8 cores (the clean baseline
of a faults run, on the tree of commit cd4e810 with the configurations moved to the drawn core), with the wake and
servo transients at 320 s and 271 s each. Fix: `make extract` runs Magic's own extraction of the same
layout with ext2spice merging parallel fingers, and layout/merge_fingers.py writes each merged device as
one multi-finger instance (total w and nf, as in the schematic, so that the kit's mismatch, which scales
with the instance's w l, is right). The capacitances are the same as in the per-finger netlist; the loop
bench at tt reads the same to 0.04 deg (signoff sim of loop at tt on both netlists, before commit
6dd4c93). The whole spec took 51 s in the signoff run on commit 6dd4c93.

## A leaf netlist included in a bench wired the gm6 copy to the bench's OUT

The comp bench measures gm6 on a copy of stage 2. Once the core came from the extraction, the copy's
subcircuit was no longer in the run, and the first fix included the leaf's xschem netlist directly.
xschem writes a leaf's .subckt line as a comment, so its devices landed at the bench's top level, on
the bench's own OUT and on a floating V1: the servo read 719 mV of offset and Rz gm6 went negative
(comp bench at tt, schematic, on the tree between commits cd4e810 and 6dd4c93). Fix: the bench wraps the include in a subcircuit of its own
(stage2_copy).

## Probe names changed under extraction

The extracted netlist is flat, so the wake bench's probe xdut.xcomp.v1r is renamed xdut.xcomp_v1r in the
deck, and the column that the measurement script asked for by name was missing (the run stopped with an
error, as it must). Fix: the deck writes the inner nets under short vector names (v1r, st, h, v1, vz),
which are the same on the schematic and on the extracted core.

## Samples in the high half of the ripple read up to 0.22 mV low at ss_hot

At 7265cc5 the acquire bench read its ss_hot samples 0.04 to 0.22 mV below their references (err_mv
0.22 mV, schematic). It looked like a slow tail after each level change. It was the ripple's level,
not a tail. Every reference is taken in the low half of the 100 kHz ripple, and the errors appear only
in samples taken in the high half, 20 mV higher. With the ripple off, the same sequence reads 0.0036 mV
(acquire_flat), and from 0.3 to 2.4 us after a ripple edge Cs moves by less than 0.03 uV (ripple_hold):
there is no component slower than the loop's, about 10 ns. Two shifts added up. The buffer's own was
-8.2 mV/V at IN = 1.3 V, because the lvt mirror did not make M1's and M2's output conductances cancel.
The fixture gate's pedestal moves by about -2.5 mV/V, because its pfet's n-well is on VDD. Fix: the
pair and mirror of 07d5666 (Vsg3 = Vsg6), which make the buffer's shift +2.0 to +2.9 mV/V at ss_hot.
The two shifts now nearly cancel, and acquire reads 0.017 mV at ss_hot (extracted). The runs, both
shares and the tt comparison are in slow-settling.md.

## Holding OUT at IN after wake did not shorten the wake-up

The first try kept the output hold gate (MT1/MT2, widened to 8/0.5 and 16/0.35) closed until about
200 ns after PD falls, from a delay (DL) that NB discharges, and tied VZ to V1 meanwhile (MZ1/MZ2), so
that Cc's charge moves while OUT is held. OUT's largest excursion after PD falls went from 0.77 to 1.23 V
down to 0.13 to 0.24 V, but the wake-up time did not move: 0.292, 0.315, 0.301 and 0.211 us at tt,
ss_cold, ss_hot and ff_hot against 0.279, 0.313, 0.290 and 0.225 us before (wake bench, extracted, on
the commit that added the delay and on the one before it). Two causes remained. NB rose on IBIAS's
10 uA alone into about 3 pF of mirror gates and reached 90 % of its level only about 110 ns after PD
fell, so everything else started late. And the servo, starting after NB with V1R about 50 mV high,
pulled V1R and with it Mz's gate down, and the gate's charge moved OUT by 1.5 mV at tt and 3.0 mV at
ss_cold some 80 to 100 ns after the release (the next entry). Fix: a kick that charges NB through a source follower until NB is within
a few mV of its level (MK1 to MK4, 11 to 30 ns to 90 %), and CH at 26 x 26 um.

## The servo's start moved OUT by more than 0.9 mV

After wake the servo's H rises from VSS at the rate its tail current allows, so V1R falls by about
50 mV over some 50 ns. GZ follows V1R, and the charge of Mz's gate reaches V1, which the input pair can
only take with an input error of about I/gm1. With the NB kick and CH at 13 x 13 um, OUT moved by
1.3 mV at tt and 2.4 mV at ss_cold some 100 ns after it had settled, and that set the wake-up time. A
larger CH slows the servo and the move with it: 0.67 and 0.92 mV with 20 x 20 um, 0.41 and 0.56 mV with
26 x 26 um (wake deck on the extracted core, IN = 1.3 V, tt and ss_cold, with the sign-off's ngspice
start-up file; the 26 x 26 figures from `signoff sim`). The servo's overshoot fell to below 0.6 % (servo bench, tt, ss_hot
and ff_hot) and the step bench moved by less than 1 ns.

## Exploratory decks run without the kit's compatibility mode

Decks copied from a sign-off run and started with plain `ngspice -b` gave 0.135 us of wake-up at
ss_cold where `signoff sim` gave 0.339 us on the same netlist: the servo's move above peaked at 0.67 mV
in one and 0.92 mV in the other. signoff runs ngspice with a start-up file that sets ngbehavior=hsa for
the kit's models, and plain runs miss it. Fix: exploratory runs use the same start-up file
(SPICE_USERINIT_DIR), and the figures here and in the README come from `signoff sim` or from decks run
that way.

## A strong NB kick let NB overshoot and pulled OUT down further

The first kick had MK4 at 2/0.5. NB reached 90 % of its level in 9 to 23 ns and the wake-up took 0.072
to 0.137 us, but at ff_hot NB overshot its level by 58 mV before MK1 pulled BK down, M7 sank more than
its current from OUT while M6 was still off, and OUT moved by 0.38 to 0.45 V at ff_hot (wake bench,
extracted, commit c7dfc27). Fix: MK4 at 0.5/0.5. NB overshoots by at most 6 mV, OUT moves by at most
0.27 V, and the wake-up takes 0.098 to 0.155 us (commit 03429ad).

## M6R sat beside M6, not among its fingers

The first drawn core placed the replica M6R at one end of M6's row, so a gradient along the row would
reach M6R and M6 differently, and V1R would leave V1 by a threshold step the servo must absorb. Fix: M6
is drawn in two halves of 32 fingers with M6R between them. DRC and LVS pass, and the loop at tt moved
by 0.4 deg (signoff sim of loop at tt on commit 7f6f0c2, extracted).

## The circuit fault stopped building after the wake devices were drawn

The planted fault that moves Mzr's body to VSS also takes Mzr out of its deep n-well in the layout
script. Once the hold delay and the NB kick added terminals to the channel below, the fault's copy of
the script stopped with a VSS terminal running into Mz's VZ terminal (signoff run on commit de224c8:
the fault's build failed, which is no catch). Fix: the patch moves Mzr 1 um further right, clear of
that terminal; the fault is caught again by the rz_gm6 row (signoff run on commit b534458).

## The blind window followed the simulator's tolerance

The first runs of the blind bench used the default tolerances, as the acquire bench does. At tt the
blind window read 20 ns, with errors of -1.09 mV at 20 ns and -1.44 mV at 17 ns. The edge's recovery
rings through the band 10 to 25 ns after the edge with about a millivolt at Cs, and reltol = 1e-3 lets
each step err by a millivolt on a node near 1 V, so the ringing came out too large. The same deck at
reltol 1e-4 read 17 ns, and at 1e-5 and 1e-6 12 ns, with the errors at 17 ns at -0.68 and -0.63 mV
(signoff sim of blind at tt, extracted, on the uncommitted deck of this change; the reltol 1e-4 run was
the same deck run by ngspice directly). Fix: the deck runs at reltol 1e-6; there the trapezoidal and
Gear methods agree within 0.04 mV at tt (same runs), and doc/blind-window.md marks a window set by an
error within 0.05 mV of the band. The acquire bench keeps the default: at its closest edge, 50 ns before
an opening, the default and the 1e-6 runs of the blind bench agree within 0.01 mV at tt.

## The first model settled a quarter faster than the core

The first model (two poles, Rz and Cc, a tanh pair) matched the core's loop gain within 1 MHz and 1 deg
and still settled in 25 and 47 ns against the core's 42 and 63 ns: settle_err_pct 26.7 at tt (model
bench, extracted, uncommitted tree on 0c13eec). A 10 mV step showed a tail of 0.4 % of the step with a
17 ns time constant in the core, absent from the model. Cause: NB, the bias node of M5 and M7, is kicked
by the step through M7's and M5's gate-drain capacitances and recovers through MB's diode into 2.5 pF
of mirror gates, and M7 and the tail follow it. Fix: an NB node in the model with its couplings from
OUT and from the tail node, M7 and the tail current on it, and NB's other paths into V1 (doc/model.md,
attempts 1 to 3): 11.4 % at tt.

## A fitted pole of zero stopped the model's operating point

With the planted fault applied, the loop fit drove the mirror's lag tau_m to 0, and the model refused
the card (its range excluded 0): every model deck stopped in OSDI setup and the bench exited non-zero
(model bench at tt on the patched core, commit 622a7b5). Cause: the parameter's range, not the fit: a
mirror with no lag is a valid model. Fix: tau_m's range includes 0.

## The tail fault with fewer fingers did not build

The first version of the planted model fault gave M5 2 fingers in place of 26. The layout script then
stopped with V1R's terminal running into T's in the first channel, because the shorter device moved
every terminal to its right (`make extract` on the patched scratch clone). A fault that does not build
is no catch. Fix: the fault keeps the 26 fingers and narrows each to the kit's least width, 0.42 um,
which leaves every terminal where it was.

## The model's fall settled 12 ns early at ff_hot: Rz was linear

With Rz a linear resistor the model settled the falling 0.3 V edge at ff_hot in 49.9 ns against the
core's 61.9 (settle_err_pct 19.3, model bench, extracted, commit 0fa102f). Cause: Mz is near its
threshold with its body on V1, and GZ sits within 70 mV of VDD, so V1's 260 mV rise on the falling edge
takes Mz's gate drive away; the core's VZ follows V1 by 70 mV where the linear Rz let it follow by
230 mV, and Mz's 0.6 pF of gate capacitance kicks GZ when V1 comes back. Fix: Mz in the EKV
interpolation, GZ a node with the gate's capacitances, its conductance and its share of the servo, all
from simulations of the core (doc/model.md, attempt 4): 0.3 % at ff_hot, 2.8 to 7.1 % at the others.

## GZ's level referred to VDD sat on the supply's ripple

A first GZ node pulled GZ towards VDD - vgz_dd plus the servo's change. In the step bench VDD carries
the fixture's ripple, 20 mV above its operating point in the window, and GZ went up with it: Mz's
gate drive was 20 mV too high, Rz too low, and settle_err_pct at ff_hot went to 16.7 % (a hand-made
card, ngspice on the bench's step deck, uncommitted tree on bf8adf1). Cause: in the core GZ follows V1
through the servo at low frequency (by 0.70 at ff_hot), and VDD only through what is left. Fix: the
servo state follows V1 itself, and GZ takes the measured share k_gz of it.

## The model stopped on a singular matrix at VZ

With Mz as a MOS, the model bench's step deck on the model stopped in its first operating point with
"singular matrix: check node VZ" (model bench at ff_hot on the tree that became fc19b60). Cause: at the
solver's starting voltages Mz is off, and VZ's only other element is Cc, open at DC. Fix: 1 nS across
Mz (g_off, a millionth of its on-conductance), which keeps VZ defined while Mz is off.

## The model's wake ended on a tail of half a millivolt: the servo state started at VDD

With the servo state s following V1 (attempt 4 of doc/model.md), the model woke in 0.142 us against the
core's 0.117 at tt and ended on a tail of about 0.8 mV for most of a microsecond; on the SAR record's
first 500 acquisitions at tt its worst clear error was 0.102 mV against the core's 0.0058 (model wake
runs on commit fc19b60's cards, ngspice with every state saved). Cause: in PD V1 is pulled to VDD and s
followed it; after the wake s came back 0.75 V at its bounded rate (0.9 V/us), and GZ with it through
k_gz, so that Mz's 0.7 pF of gate capacitance carried some 0.6 uA into V1 for 0.9 us. The core does
otherwise: V1R falls onto a plateau 40 to 60 mV above V1 within 50 ns (M7RA alone), the servo's output
H ramps from 0 (reset in PD) at about 1 V/us, and V1R comes down only once H reaches M7RB's threshold,
500 to 600 ns after the wake, by 40 mV. Fix: H is the model's state, reset to 0 in PD; V1R follows from
the replica's current share, and the plateau, knee and rate are fitted to the core's own wake transient
by the model bench.

## The model's operating point failed on a singular matrix at the servo's state

With H as the state and V1R exponential in it, the wake deck's first operating point on the model
stopped with "singular matrix: check nodes ndut#S and ndut#A", gmin and source stepping failed, and the
fixture's nodes came out NaN (a hand-made card at tt, ngspice on the bench's wake deck, uncommitted
tree on 47df34f). Cause: H is an integrator, and at the solver's starting voltages V1R - V1 is far
beyond the servo pair's range (tanh flat) while V1R is flat in H below M7RB's threshold: H's row held
nothing in H's own column. Fix: H is kept as its change from h_q (the starting guess is the operating
point) and leaks towards h_q in 100 us, the servo's finite gain of some 3000; the operating point then
converges with dynamic gmin stepping, as before.

## The servo's fit refused the planted tail fault

On the patched core of tests/faults/tail_least_width.patch (7 uA of tail) the model bench stopped with
"servo wake: the window begins 12.4 mV above V1, past the plateau" (scratch clone on cba5027, model
bench at tt), so its row model_psrr_100k was not measured. Cause: the faulty core's output settles
slowly after the hold lets go, and the servo's H passes M7RB's threshold before the window opens. Fix:
such a window is printed as beginning past the plateau (dv1r0 extrapolated) and the bench goes on; the
fault's model_psrr_100k_db reads 31.7 dB (row: at least 36), caught.

## The plots measured the final value their own way

doc/plots.py drew the step and wake errors against a final value that it took as the plain mean of the
samples in the window's last 100 ns, while meas.settle and meas.wake take the time-weighted mean over
the same span; on ngspice's uneven time steps the two differ, so the plotted error curve was not quite
the one the row judges (by how much was not measured). Cause: the plot code had its own copy of the
measurement. Fix: the window check and the final value are one function, meas.wave.final_value, which
meas.settle, meas.wake and the plots call, and the benches' window, final span and band are one
constant (meas.settle.BENCH) that the model bench and the plots import; tests/test_meas.py checks it
against the command lines in signoff/sardriverbuffer.toml and signoff/sardriverbuffer_crossings.toml.

## The long records always named their commit as changed

doc/sar-record.md and doc/psrr-spectra.md said "on commit ... with uncommitted changes" even when made
on a clean checkout. Cause: the rules redirected records/report.py's output into the page itself, so
the shell emptied the page, a tracked file, before the report asked git whether the tree was clean.
Fix: the page is written under build/records/ and moved into doc/ afterwards. The pages of commit
90b9f7e were written the same way by hand from that commit's runs.

## The macro's via stacks at the core's port labels would not survive the core's next change

The first plan for the macro put a via4 stack on each port label of the core (the labels sit at the tops
of the ports' metal4 spines) and ran metal5 from there. With the OUT-to-IN hold gate taken out of a copy
of the core (layout/sardrv_core.tcl with MT1, MT2, MZ1 and MZ2 removed and one device added, not kept),
INP's and INN's labels landed 2 um apart on one column: two metal5 pads, 1.6 um wide at 1.6 um spacing,
do not fit there. Cause: a label marks one point of a port,
not where the port has room. Fix: the macro's script reads each port's metal3 and metal4 from Magic's
LEF of the core, tries a stack every 0.25 um along every track and spine of the port where its metal4 pad
clears the core's other metal4, and searches for the metal5 wire from all of them at once.

## Two via stacks of one wire crowded each other

On the same modified copy, Magic's rules in signoff's DRC found metal4 at 0.25 um and via4 at 0.25 um
between INN's stack and OUT's stack at the two ends of their 1.4 um tie. Cause: the search checked each
candidate stack against the stacks already drawn, but the two ends of one wire were chosen together.
Fix: a wire whose two stacks come closer than via4's spacing (0.42 um between pads) is searched again
without that end; DRC passed on both modified copies.

## The macro's script searched for its wires (L1)

The two fixes above made layout/sardriverbuffer.tcl a general router: a breadth-first search on a 0.5 um grid
from every place along a port's metal where a via stack fitted, which the layout plan excludes. Cause:
the core put its labels where they marked a port, not where a stack had room, and the macro made up for
it by searching. Fix (commit 3b031fe): the core's script puts each port's label where a stack fits (the
left end of a supply track or of INP's track, INN on a short spine 2.4 um left of OUT's, OUT on its spine
at INN's height), the channel above the pair holds INP at its bottom and INN at its top, 4 um apart, and
the macro draws each pin as one straight metal5 wire west from the stack at its label. It checks each
pad and wire against the rules and stops where one does not fit.

## The output hold fed the wake-up from IN and pushed charge back at PD entry (W2, W3)

The hold gate MT1/MT2 tied OUT to IN in power-down and for 85 to 145 ns after PD fell. On the source
bench (IN through 10 kohm with 100 pF to VSS, steady; `signoff sim signoff/sardriverbuffer.toml source`
on the extracted core of commit f95d759 with the bench of commit 5be850a), IN fell 50 to 86 mV after PD
fell (5.3 to 9.2 pC, up to 234 uA) and rose 25 to 51 mV after PD rose (4.4 to 7.8 pC), and OUT was
still moving with IN's recovery at the end of the bench's 2.4 us window. Cause: at wake M7 sank, and
Cc's charge moved, through the hold gate; at PD entry NB was cut first, M6 drove OUT until V1 reached
VDD, and VZ's rise to VDD pushed Cc's charge through OUT, all into IN's source. Fix: OUT goes to VSS in
power-down (MO) and nothing else in the macro connects to IN; the entries below are the attempts on the
way. After the fix, on the same bench (extracted, the signoff run on commit 0db1d40, with MZC): IN within
0.31 to 0.59 mV of its source over both edges, 0.05 to 0.06 pC, at every corner.

## Releasing the hold at PD's fall fixed the wake-up but not PD entry

Attempt: the hold gate kept for power-down only and opened the moment PD falls (no delay, no VZ-to-V1
gate, no NB kick). IN then moved 0.27 to 0.37 mV after PD fell, but still 19 to 33 mV (3.3 to 5.2 pC)
after PD rose, at every corner (schematic, exploratory runs, not kept). Cause: to turn M6 off V1 must
reach VDD, and VZ must follow it within a diode drop because Mz's body is V1, so Cc's charge changes by
about Cc (VDD - V1) = 2.2 pC at every PD entry. While OUT is tied to IN that charge comes from IN. Fix:
OUT must not be tied to IN at all.

## OUT parked at VDD made the SAR's gate leak the held sample

Attempt: OUT pulled to VDD in power-down by a PMOS (1/0.5). IN stayed within 0.42 mV over both edges,
but the acquire bench, which reads Cs across each PD rise, read 4.5 mV at tt, 8.4 mV at ss_hot and
381 mV at ff_hot (schematic, exploratory). Cause: with OUT at VDD the fixture gate's low-threshold PMOS
(20/0.35) sits at Vsg = 0 next to Cs and leaks into it, 1.2 uA at ff_hot. At VSS it is the gate's NMOS
that sits at Vgs = 0, and it leaks about 2 nA (Cs falls 1.1 mV/us at ff_hot once OUT is down). Fix:
OUT to VSS, through MO (nfet_01v8 1/0.5, gate PDX).

## VZ ended 33 mV short of VDD after 2 us of power-down

With OUT at VSS, MS9 (then 0.42/2) has to charge Cc across the whole supply from the pdfloat bench's
start at VSS; VZ ended 33 mV from its value after the start at VDD at ss_cold and ss_hot, and
nodes_floating read 1 (schematic, exploratory). Making both pull-ups fast (1/0.15) fixed that, but V1
then dragged VZ up through Mz so fast that Cc lifted OUT before MO held it, and OUT reached VSS sooner,
where the gate's NMOS leaks: the acquire bench's reading across PD's rise grew to 0.43 mV at ff_hot.
Fix: MS9 0.42/0.5 and MS8 kept weak (0.42/4): nodes_floating 0 and 0.26 mV at ff_hot.

## VZ rose 1.1 to 1.4 V above VDD at wake

With OUT starting from VSS, M6 turns fully on as V1 falls, and OUT rises faster than Mz, in weak
inversion and saturated near 100 uA, can carry Cc's current: VZ followed OUT up to VDD + 1.38 V at
ss_cold and VDD + 1.32 V at ff_hot, forward-biasing MS9's drain junction, and OUT overshot IN by
0.2 to 0.5 V (the wake deck with VZ, GZ and the tail node probed, schematic, exploratory). Fix: MZC, a
low-threshold NMOS diode from VZ to V1 that conducts only when VZ is a threshold above V1: VZ - VDD
at most 0.14 V at every corner and OUT's overshoot under 50 mV. A standard-threshold 4/0.15 still left
0.32 V at ff_hot, where V1 sits at 1.4 V and the body effect raises the diode's threshold.

## The model woke 90 ns early once the hold was gone

With the output hold removed (commit 5be850a) and the model's tau_wake fitted to NB's 63 % rise (55 ns at
tt), the model's wake read 0.137 us against the core's 0.228 us (model bench at tt, uncommitted tree on
5be850a). Cause: NB now rises on the 10 uA reference alone, a ramp from VSS, and the mirrors carry almost
nothing until NB nears MB's threshold some 100 ns after PD's fall; a first-order lag starts every stage
current at once. Fix: NB's start as a state charged by ibias0 against MB's diode (EKV, fitted to a sweep of
the reference), c_w matched to NB's 90 % point: 0.198 us.

## The model's Mz stayed on at wake and OUT slewed at the Miller rate

With the bias's start right, V1 fell when the core's did, but the model's OUT took 60 ns to rise where the
core's rose in 10 ns and overshot (model bench at tt, uncommitted tree on 5be850a). Cause: in the core,
V1's 0.8 V fall drags Mz's gate down through its 0.4 pF, and only MPR's 5 uA pulls it back, so Mz is cut
off and Cc floats up with OUT (VZ near 3 V); the model's GZ was held by a linear 75 uS. Fix: GZ's pull-up
bounded by MPR's current, Mzr's diode and MPR's current fitted to GZ's DC curve. Bounding it with the AC
fit's 75 uS instead slowed the step's fall (settle_err_pct 30 % at tt, then 14.4 % at ss_cold): the
attempts are in doc/model.md.

## OpenVAF's limexp of a node voltage destabilised the model's operating point

A term i_r (limexp(V(GZ, VDD) ...) - 1) made the model's operating point run away 35 ns into the step
deck, even with i_r = 0, while the same term with exp() or left out did not (scratch decks at tt on the
model bench's card). Cause: not established; the model's older limexp terms (Mz, M6, the servo) showed
nothing like it. Fix: the new terms use exp() and ln(1 + e^x) written as
max(x, 0) + ln(1 + e^-|x|), which cannot overflow.

## The model's operating point failed without the hold's conditioning

After the hold went, the model's operating point failed at ss_cold, ss_hot and ff_hot (singular matrix
at the bias state, then at GZ, then "timestep too small" with OUT at 62 V), while tt converged (model
bench, uncommitted trees on 5be850a). Cause: the hold had tied OUT to IN and VZ to V1 in the search's
first iterations; without it VZ hangs on Mz alone, and the bias state started where MB carries nothing.
Fix: the bias state is NB's distance below its level (0 awake, where the search starts), 1 uS across Mz
(a thousandth of its conductance), and a state A for the PD switches that starts closed, so the search
begins from the PD state.

## The planted tail fault stopped the model bench at the wake

On the patched core (7 uA of tail) the model bench stopped with "window too short" (scratch clone on
afc23fa, model bench at tt), so model_psrr_100k was not measured: a crash, no catch. Cause: from VSS the
faulty core takes 1.40 us to wake, beyond wake_t.sp's 1.4 us window, and a ripple edge at 5 us fell in a
longer run; the faulty model does not settle within the wake bench's 1.4 us window either. Fix:
wake_t.sp runs to 5.5 us with a 3.5 us window and its ripple at 10 us; a model with no wake figure prints
none (model_wake reads not measured), writes no card, and the other figures stand: model_psrr_100k_db
31.9, caught.

## PD rising just before the gate opened pulled the sample down (H2)

The skew bench (benches/skew.spice, meas/skew.py) raises PD 10, 5, 2 and 1 ns before, at, and 1, 5 and
50 ns after the gate's opening, at IN = 1.0 and 1.3 V, each case from its own wake, and reads Cs 250 ns
after the opening against the case with PD 50 ns after. The row skew (at most 0.9 mV) is missed at every
corner (`signoff sim signoff/sardriverbuffer.toml skew gate hold source --corner tt,ss_cold,ss_hot,ff_hot
--samples 0 -j 2` on commit ad43330, extracted; the schematic column from the same command with
`--corner tt --schematic`). Errors in mV, IN = 1.0 V / 1.3 V; the lag is from the gate clock's 50 % point
to PD's at the pin:

| PD before the opening | tt | ss_cold | ss_hot | ff_hot | tt, schematic |
|---|---|---|---|---|---|
| 10 ns | -115.6 / -119.6 | -74.9 / -93.2 | -23.0 / -28.4 | -129.6 / -140.6 | -130.8 / -136.3 |
| 5 ns | -47.5 / -48.5 | -7.4 / -14.5 | -2.8 / -5.6 | -71.1 / -74.2 | -79.9 / -82.6 |
| 2 ns | +7.4 / +8.8 | +2.6 / +4.9 | +1.3 / +2.5 | +10.1 / +9.9 | -20.5 / -21.0 |
| 1 ns | -0.71 / -0.78 | -0.25 / -0.49 | -0.30 / -0.50 | -1.30 / -1.10 | +1.04 / +2.08 |

At the opening and after it every case is within 0.03 mV. At the crossings (`signoff sim
signoff/sardriverbuffer_crossings.toml skew ...` on the same commit, no row) the worst is -198.2 mV at
fs_cold, PD 10 ns before, IN = 1.3 V. Cause, from the waveforms of the worst case (ff_hot, IN = 1.3 V, PD
10 ns before; the bench's deck run again with PDX, NB, V1 and VZ saved): PD's two inverters bring PDX to
VDD within about 4 ns of the pin's edge, MS2 then pulls NB from 0.58 V to 0.05 V in another 2 ns, which
cuts the tail and M7 and leaves the loop without gain, and MO pulls OUT down while M6 still conducts. The
gate is still closed, so Cs follows OUT from 1.302 V to 1.166 V by the opening. With PD 2 ns before, the
first move is PDX's edge lifting OUT by 15 mV, by MO's gate-drain capacitance presumably, just as the
gate opens, hence the positive error; on the schematic, whose PD path has no wiring, MO's pull has
already won by then. Fix: RD and CD delay PD's rise, a Schmitt trigger after them squares it, and PD's
fall charges CD directly through MI2 (commit 6a44da7). PDXB now falls 14.7 to 24.3 ns after the pin over
the four corners and eight crossings and rises 2.8 to 6.5 ns after PD's fall (a scratch deck on the
fixture, not kept). The skew row reads 0.021, 0.018, 0.024 and 0.100 mV at tt, ss_cold, ss_hot and ff_hot
on the schematic, against 136.3, 119.4, 42.3 and 153.7 mV before, and at most 0.109 mV at the crossings
(fs_hot) (`signoff sim ... skew gate --schematic --samples 0 -j 2` on commit 9846d3e for both
configurations, and on a copy of commit a41a247 with the same benches for "before").

## The gate closing onto a sleeping OUT lifted VZ 0.79 V above VDD (H3)

The gate bench (benches/gate.spice, meas/rails.py) starts each case from the operating point in PD with
Cs holding a sample 0.3 V from IN, both signs, and closes the gate 200 ns before, at or 300 ns after PD's
fall. The row gate_excursion (V1, VZ, T, N1, V1R, GZ and OUT at most 0.3 V beyond a rail) is missed at
every corner: 0.79, 0.71, 0.77 and 0.77 V at tt, ss_cold, ss_hot and ff_hot, all on VZ, with the gate
closing at or 200 ns before PD's fall (the run named above, extracted). On the schematic at tt it reads
0.90 V (VZ), and even the case closing 300 ns after PD's fall misses there: T rises 0.39 V above VDD at
the wake, for 23 ns beyond 0.3 V (0.24 V extracted), the tail node's excursion that the README then listed. The
crossings read 0.72 to 0.83 V (ff_hot_slow_passives), no row. Cause, from the waveforms of the worst case
(tt, IN = 1.0 V, Cs at 1.3 V, the gate closing at PD's fall; the deck run again with PDX, NB, VZ, GZ and
VDD's current saved): Cs's charge lands on OUT, held at VSS by MO, which jumps to 0.86 V within 1 ns. Cc
carries the step onto VZ, which rises from VDD to VDD + 0.78 V, and VDD's pin current reverses to -1.09
mA while MS9's drain junction, forward-biased, conducts. V1 rises 0.12 V above VDD with VZ. With the gate
closing 200 ns before PD's fall, MS9 and MO are still on and bring VZ, OUT and Cs back within about 20 ns
(Cs loses its sample, harmlessly, in sleep); closing at PD's fall, MS9 turns off with PDX's fall, and VZ
stays near VDD + 0.66 V for about 100 ns, until NB has risen and the pair pulls V1, and VZ with it, down
(VZ beyond 0.3 V for 115 ns). The row gate_settle is met: Cs is within 0.9 mV of its final tracked value
0.33 to 0.34 us after PD's fall at every corner, and 0.32 to 0.35 us at the crossings. Fix: MO2 (32/0.15)
holds OUT at VSS once MO has taken it below about 0.3 V, and keeps holding it after PD's fall until M6
conducts, which MD1, a copy of M6, detects on V1 (WH); MS6 holds GZ at VDD and MS5 the tail node until
then, so Mz stays on and VZ comes down with V1 (commit 6a44da7). The row gate_excursion reads 0.124,
0.116, 0.127 and 0.144 V at tt, ss_cold, ss_hot and ff_hot on the schematic, against 0.897, 0.888, 0.873
and 0.895 V before, and at most 0.156 V at the crossings (ff_hot_slow_passives); gate_settle is 0.328 to
0.336 us as before (the runs named in the entry above). A scratch deck of the fixture that closes the
gate at 12 times from 200 ns before to 300 ns after PD's fall, Cs 0.3 V below or above IN, finds no node
more than 0.20 V beyond a rail (GZ, with the gate closing as MO2 lets go) and Cs within 0.012 mV of its
final value 1 us after PD's fall, every corner (schematic of commit ab74e09, not kept).

## The input pair's charge reached IN at each PD edge (W4)

The source bench's charge figures now have rows, source_charge_fall and source_charge_rise (at most 0.015
pC at every corner and level). The deck measures the largest |q(t) - q(edge)| of the charge into the pin
over the window after each edge (2.4 us after the fall, 2 us after the rise): a peak of the running
charge, not the net charge at the window's end. Both rows are missed at every corner and level: 0.059 to
0.061 pC over the fall (worst ss_cold, IN = 1.3 V) and 0.051 to 0.053 pC over the rise (worst ss_hot, IN
= 1.0 V), extracted (the run named above); 0.048 and 0.041 pC on the schematic at tt. The same charge,
computed again from the bench's waveforms of IN and its source (the 10 kohm's current less the 100 pF's),
shows the shape. Over the fall it flows into the pin, peaks 130 to 160 ns after the edge and falls back
to a net +0.051 to +0.053 pC by the window's end. Over the rise it flows out and keeps growing to the
window's end, so peak and net are the same, -0.051 to -0.053 pC. The shares of the net and of the 0.008
pC or so that returns after the fall's peak were not separated; the plan's estimates (plan review Q4:
M2's inversion charge 16 to 20 fC, V1's move through M2's gate-drain capacitance and the V1-INP wiring 6
to 11 fC) add up to less than the 0.052 pC measured. A fix must cancel the net charge and keep the
transient's peak small as well. Fix, in part: MDM, a dummy on INP whose source and drain switch with the
tail node; the terms and the three attempts are in "IN's charge over each PD edge: three attempts (W4)"
below.

## PDR's wiring beside the bias lines undid PD's delay on the extracted core (H2)

The first drawing of the PD buffer of commit 6a44da7 (not committed) put RD's PDR end at the right of
RD, 60 um from MI1, so PDR's spine stood between the spines of PBD and PB. On its extraction PDR coupled
4.3 fF into PBD and 2.7 fF into PB, and the skew row at tt read 1.30 mV on the extracted core (PD 10 ns
before the gate's opening, IN = 1.0 V) against 0.018 mV on the schematic (`signoff sim
signoff/sardriverbuffer.toml skew --corner tt`, both). Cause: PDR falls within about a nanosecond of PD's
rise, when MI1 turns on, some 20 ns before PDX and PDXB switch; its charge on PB moved the PMOS current
sources while the SAR was still sampling. Fix (commit eb8aec8): RD's PDR end above MI1, so that PDR's
spine stands at the cell's left edge beside PD's; MI5 in row 3, so that PDA keeps to channel 3 with no
spine; and the layout script keeps a free pitch between the spines of PD, PDR and PDA and any other but
the PD buffer's and the supplies'. PD, PDR and PDA now couple to no net outside the PD buffer and the
supplies by more than 0.14 fF, and the skew row at tt reads 0.014 mV, extracted.

## Channel terminals collided when the PD buffer widened rows 1 and 3

The new devices at the left of rows 1 and 3 moved every device to their right. The script's check
stopped the layout where a metal2 terminal from one row ran into another net's from the row across the
channel (M7RA's V1R under M1B's T, MZC's VZ under Mzr's deep n-well ring, MS5's and M6A's VDD beside
INN's and ST's terminals). Fix: M7RA and Mzr stand at fixed places in their rows (the entry option at),
so that what is added to their left moves neither; MS5 sends VDD up; VDD takes the top track of
channels 1 and 3.

## The drawn PD buffer delays PD's rise by 31.5 ns at ss_cold

The model bench (`signoff sim signoff/sardriverbuffer.toml model --corner C`, commit eb8aec8) reads
pdx_rise_ns 23.9, 31.5 and 19.1 at tt, ss_cold and ff_hot on the extracted core, against 19.2 and 25.1 at
tt and ss_cold on the schematic; pdx_fall_ns 6.9, 11.7 and 5.1 against 4.3 and 7.2. The circuit aims at
15 to 25 ns on the rise and 3 to 7 ns on the fall. Cause: Magic extracts RD as the kit's
sky130_fd_pr__res_high_po_0p35 (l = 42, about 48 kohm at tt by its model), where the schematic names
sky130_fd_pr__res_high_po with W = 0.35 (about 43 kohm); PDA carries 50 fF of wiring besides CD, and PDXB
and PDX 93 and 70 fF to their switches across the cell. Fix: not in the layout; the schematic can name
the width's own model, as the extraction does, and size RD, CD and the Schmitt trigger's drive for the
drawn loads. The schematic then named RD's own model and made CD 13 um (commit fcf5b9a), and commit
20d73e0 drew CD so: pdx_rise_ns reads 18.2, 24.3 and 14.6 at tt, ss_cold and ff_hot on the extracted
core (same bench), 14.6 ns just under the aim; the skew row there reads 0.097 mV.

## The delay's threshold followed the pfet's threshold

The first PD delay had a plain pfet_01v8 inverter after the RC node. Its threshold was 0.26 VDD at
ss_cold and 0.38 VDD at ff_hot, because that pfet's threshold is large and grows in the cold, and the
delay ran from 26 to 53 ns over the corners on an RC that spans only 0.78 to 1.31 times its typical
value (scratch deck of the PD buffer alone, kit models). An inverter with a weak feedback inverter in
place of the Schmitt trigger had the same fault for the same reason: its hysteresis at the RC node was
0.26 V at ss_cold and 0.68 V at ff_hot. Fix: the first inverter's pfet is a pfet_01v8_lvt (MI6), whose
threshold is close to the nfet's, so the switching point stays at 0.45 to 0.55 VDD at every corner and
the delay stays near RC ln 2; the hysteresis sits in a six-transistor Schmitt trigger after that
inverter, where its width does not set the delay. A 20 mV supply edge placed anywhere in the RC ramp
moves the delay by 0.3 ns and never toggles PDXB twice (the same deck).

## A strong OUT clamp on PDX alone left the wake-up open

Attempt: MO at 32/0.15 on PDX. Closing 200 ns before PD's fall or at it then left VZ within 0.11 V of
VDD, but closing 20 to 50 ns after it still lifted VZ 0.72 V above VDD, and 110 ns after it 0.44 V
(same deck, tt). Cause: PDX lets go 3 to 7 ns after PD's fall, while V1 stays at VDD for another
100 ns. A strong OUT clamp from the start of PD would also have fought M6 at PD entry and taken OUT down
at once (see "VZ ended 33 mV short", above). Fix: MO2's hold sets only once OUT is down and ends only
when M6 conducts.

## A VZ-to-V1 switch gated by OUT opened when the charge came

Attempt: a pfet from VZ to V1 with its gate on OUT, on in sleep and off awake. V1 still rose 0.35 to
0.52 V and VZ 0.65 to 0.72 V above VDD (same deck, tt). Cause: Cs's charge raises OUT, which is that
pfet's gate, so it turns off exactly when it is needed.

## The sleep hold did not set, then took OUT down at PD entry

The first hold logic had no pull-down on WH in PD: WH stayed high, MG2 held G low, and MO2 never turned
on. With MD3 added, G rose 10 ns after PD entry, because MG1 (0.42/1) overcame MG3, and OUT fell from
1.0 to 0.62 V in 10 ns while V1 was dragged down through Cc. Fix: MG1 0.42/8 against MG3 2/0.5, so
that G rises only once OUT is below about 0.3 V, and MD3 (0.42/4) pulls WH down in PD.

## The tail node rose 0.4 V above VDD at every wake

T rose 0.33 to 0.47 V above VDD 40 to 60 ns after PD's fall at every corner, whether or not the gate
closed (the H3 deck, schematic of commit a41a247), forward-biasing MS5's drain junction. Cause: T floats
at VDD after PD's fall, and NB's rise lifts it through M5's gate capacitance until M5 conducts. Fix: MS5
is held on by WH until M6 conducts, which includes the time NB rises; M5 overcomes it (0.42/4) once it
conducts. T now stays within 0.15 V of VDD.

## IN's charge over each PD edge: three attempts (W4)

The source bench read 0.049 to 0.054 pC over PD's fall and 0.039 to 0.043 pC over its rise on the
schematic (commit a41a247, 0.060 and 0.052 pC extracted); the own rows will ask for at most 0.015 pC.
The terms, at tt and IN = 1.15 V on the schematic of commit 6a44da7, from M2's intrinsic gate charge
(BSIM's qg) and the charge into the pin: M2's channel and depletion charge 27.7 fC (25.8 to 29.0 fC over
the corners and levels, nearly independent of IN); M2's overlap with the tail node, 8.6 fC (5.9 fF over
1.46 V); M2's own overlap with V1, 4.5 fC (5.9 fF over 0.77 V; the extracted wiring from V1 to INP adds
about 9 fF, 7 fC more); and at the wake-up a transient overshoot of 10 to 11 fC for about 20 ns, while
M2 carries the whole tail during the hold and NB is kicked by OUT's rise. In all 41 fC move at each edge.

- Attempt 1 (kept): MDM, an 8/1 nfet on INP whose source and drain (SD) are at VSS in sleep and at VDD
  awake, driven by MSD1 and MSD2 so that SD follows the tail node: 0.013 to 0.027 pC over PD's fall and
  0.008 to 0.026 pC over its rise (source bench, `signoff sim ... --schematic`, commit ab74e09), worst
  at ss_cold, IN = 1.3 V. It missed because the dummy's channel charge follows IN - Vt, 30 to 47 fC from
  1.0 to 1.3 V at tt where M2's is flat, because the wake's overshoot is not mirrored, and because at
  ss_cold V1 rises slowly at PD entry and M2 keeps part of its channel for 300 to 500 ns after SD has
  fallen. In the same scratch runs, 6/1 read 0.028 pC and a faster SD (MSD1 2/0.5) 0.031 pC.
- Attempt 2: MDM at 5/1 and a 3/1 nfet from INP to OUT for the later part of each edge (it gives its
  charge back when OUT rises): 0.030 pC worst (ss_hot, IN = 1.0 V), since OUT rises after M2 has
  already drawn its charge at the wake-up (scratch runs of the source deck on the circuit of commit
  6a44da7 with the dummies added, not kept; attempt 3 the same).
- Attempt 3: MDM 8/1 with a 4/1 pfet_01v8_lvt on INP and SD, whose charge falls with IN where the nfet's
  rises: 0.030 pC worst (ff_hot, IN = 1.0 V). The sum follows VDD - Vtn - |Vtp|, which spans a factor of
  3 over the corners; with the pfet's body on SD instead of VDD its accumulation charge made it
  0.052 pC.

- Attempt 4, after the three: the IN dependence split between two dummies on SD, MDM's channel (whose
  charge rises with IN) and a pfet_01v8 at L = 0.15 with its body on VDD, which never inverts at either
  level of SD and so returns only its overlap charge, the same at every IN. At tt on the schematic (the
  source bench through `signoff sim --schematic` on a scratch copy of commit fcf5b9a with the netlist
  edited, not kept): the pfet alone at 40 and 80 um read 0.041 and 0.029 pC; MDM 4/1 with the pfet at 80,
  60 um and MDM 5/1 with 40 um read 0.021, 0.018 and 0.018 pC, against 0.021 pC for MDM 8/1 alone. The
  net charge over PD's fall was 0.6 to 3.0 fC with MDM 4/1 and the pfet 60 um, but the running charge
  still peaked at 12 to 13 fC about 150 ns after the fall (the wake's overshoot, while the sleep hold
  releases OUT) and at 12.5 to 15 fC 20 to 30 ns after PD's rise (SD falls at PDX's edge, before the
  tail node has risen and M2 has given its channel back). The timing, not the sum, sets the figure, and
  no change was kept.

The row stays pending with 0.027 pC (attempt 1). The parts not yet addressed are the dummy's IN
dependence, which a dummy referenced to a rail cannot avoid, and the wake's overshoot.

## MDM's guard ring abutted on DUMR's broke the contact rules

The first drawing of MDM (not committed) abutted its guard ring on DUMR's, as the pair's pieces abut.
DRC failed where the two rings meet: licon.2, ct.2, ct.1_b and mcon.2 at x = 145.3 um (`signoff run
signoff/sardrv_core.toml --only drc,lvs`). Cause: DUMR's fingers are 0.5 um wide and MDM's 1 um, so
the rings differ in height and their contacts on the shared side fall between each other. Fix: MDM has
its own ring, 0.6 um from DUMR's.

## INP's longer track moved the tail node's spine beside PD's delay node

MDM's gate lengthens INP's track to x = 146 um, and no spine but VSS's may cross it, so the spines
that crossed it there moved. In the first drawing (not committed) T's spine went left of INP's track,
among the PD buffer's, which stretched T's track in the channel above row 3 to two tracks from PDA's:
PDA coupled 0.90 fF into T, where it had coupled at most 0.14 fF into any net outside the PD buffer
(`make extract`). MSD2's gate had also made PDX a net from both rows of the channel below the pair,
which put PDX's track beside T's: 13.2 fF from T to PDX, against 1.5 fF. Cause: the script kept only
the spines of PD, PDR and PDA apart from the other nets, not their tracks, and orders tracks by the
rows their terminals come from. Fix (commit 20d73e0): a spine that would stretch a track to within two
tracks of a track of PD, PDR or PDA goes elsewhere, and the script stops if such tracks run along each
other; PDX is pinned among the PD buffer's lines at the bottom of the channel. T's spine now stands
right of MDM, PDA couples nothing into T and T to PDX is 1.47 fF.

## The merged extraction counted SD's diffusion eight times

layout/merge_fingers.py wrote MDM with as = 21.85 um^2 and ps = 197 um, where the per-finger extraction
gives 2.73 um^2 and 24.6 um in all. Cause: on a device whose source and drain are one net, Magic gives
that net's whole diffusion to one finger's source and none to the others', and its merged line
carries that finger's terms, which the script multiplied by the fingers. The source bench at tt read
0.0228 and 0.0223 pC at IN = 1.3 V with it, against 0.0215 and 0.0232 pC once fixed (`signoff sim
signoff/sardriverbuffer.toml source --corner tt`, the layout of commit 20d73e0), and moved the other
levels by under 0.001 pC. Fix: such a device keeps its source's terms once.

## IN's charge on the drawn dummy (W4)

On the core drawn with MDM (commit 20d73e0) the source bench reads 0.018 to 0.025 pC over PD's fall
and 0.009 to 0.023 pC over its rise at tt, against 0.013 to 0.020 and 0.008 to 0.021 pC on the
schematic, and at worst 0.032 pC (ss_cold, IN = 1.3 V) over the four corners, against 0.027 pC on the
schematic (`signoff sim signoff/sardriverbuffer.toml source`, extracted, and with `--schematic` at tt;
the schematic's corners on commit ab74e09). The rows stay missed for the reasons in "IN's charge over
each PD edge: three attempts (W4)". Of the drawn wiring, INP's longer track crosses M1B's N1 terminals
(1.45 fF from INP to N1, 0.38 fF before) and MDM's own wiring couples 1.34 fF from INP to SD; how much
of the extracted core's excess each makes was not separated.

## The Schmitt trigger's inner node SX was held by leakage alone in PD

The whole sign-off of commit 822ea9a (`make test`, extracted) read nodes_floating = 1 at ss_cold: SX,
between the pull-up stack MT1 and MT2, ended 0.18 V apart from the two starts after 2 us of PD (tt, ss_hot
and ff_hot read 0, and so did the schematic). Cause: in PD the pull-up stack is off and MT5, the pfet
feedback from SX to VSS, pulls SX down only to about its threshold and then by subthreshold current, so
at -40 C SX moves by leakage alone. Fix: MSX, a weak nfet (0.42/2) from SX to VSS on PDX. At 0.42/1 it
fought the pull-up stack at PD's fall and stretched the fall's delay to 19.5 ns at sf_cold (fast NMOS,
slow PMOS); at 0.42/2 the fall takes 7.7 ns there, against 6.7 ns without it (scratch delay deck, the
schematic). In the layout MSX stands at the right end of row 3, since a device inserted among the PD
buffer's moved the mirror M3/M4 and its terminals ran into the pair's across channel 2; SX's track
crosses channel 3.

## The model's SAR record stopped on a time step once PD had a delay node

`make -j5 sar-record` on commit 9671564 (the model with the PD buffer's delay node R, commit 49eea73,
and the cards of a2eb973) failed at every corner: "Timestep too small" about 45 acquisitions in, on the
gate clock's source. The same 60 acquisitions ran with the model before R. Cause: R's equation had a
capacitance of k_state (1e-6) and a conductance of k_state ln 2 / t_pdx_fall, about 100 S, where the
model's other states sit near k_state. Fix: R's equation scaled by t_pdx_fall / ln 2; the 60
acquisitions then run at every corner (`signoff sim` of a 60-acquisition copy of the bench on a scratch
copy, not kept), and the model bench's rows are unchanged.

A first fix also split OUT's pull-down in PD as the core's is (MO's 2.2 kohm from the start, MO2's r_mo
of about 26 ohm only below 0.3 V, through a tanh of OUT). It made no difference to the record, but in CI
the planted fault of the starved tail (tests/faults/tail_least_width.patch) left the model's operating
point at IN = 1.15 V unsolved: gmin and source stepping failed, and the transient search ran for over 8
minutes at ss_hot (commit 317c1f6, a clean clone's `bash .ci/run`, stopped by hand). The split was taken
out again; the model pulls OUT down through r_mo from PD's rise, where the core's MO alone does until
OUT is below about 0.3 V, and its samples are read before PD rises.
