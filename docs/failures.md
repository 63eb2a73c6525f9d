# Design failures

Each entry is a failure met while designing the first cut, with its cause and the fix. Figures are from
the exploratory schematic simulations made while designing each fix (kit models, tt unless a corner is
named), which were not kept. The figures after each fix (48 dB and 40 dB of PSRR, Rz gm6 1.22 to 2.40,
10.5 nA) are from signoff run on commit 1ef04ef, as in the README.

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
