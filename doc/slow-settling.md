# The slow component in the acquisition error at ss_hot

At commit 1ef04ef (and up to 7265cc5) the acquire bench read its ss_hot samples 0.04 to 0.22 mV below
their references (err_mv 0.22 mV; acquire, ss_hot, schematic). This looked like a slow tail in the
settling after a level change. It is not a tail. It is the supply ripple's level: every reference is
taken in the low half of the 100 kHz square ripple, while half of the samples are taken in the high
half, 20 mV higher. The level change has nothing to do with it.

## The runs

Two benches without rows show it (`signoff sim signoff/sardriverbuffer.toml BENCH --corner C --samples 0`):

- acquire_flat: the acquire sequence with the corner's ripple set to zero. Each sample then differs
  from its reference only by the wake-up, the level change and the 250 ns track.
- ripple_hold: awake, IN held at 1.0, 1.15 and 1.3 V, the gate closed, one rising and one falling
  20 mV ripple edge, each tracked for 2.5 us and then sampled the way acquire samples (read 20 ns after
  the gate opens). It prints the following figures:
  - track_shift_mv: the tracked shift at Cs for VDD going up one ripple step, which is the buffer's own
    supply shift.
  - late_drift_mv: the change at Cs from 0.3 to 2.4 us after the edge, the size of any slow component.
  - held_shift_mv: the held value in the high half less the mean of the low halves, which is what
    acquire sees.
  - pedestal_shift_mv: held_shift less track_shift, the share of the sampling gate.
  - recover_100uv_ns and recover_10uv_ns: the last exit of Cs from 0.1 and 0.01 mV of its new value.

The 7265cc5 rows come from these two decks run on that commit's schematic netlists, in a checkout
of it; the 6dd4c93 rows come from the extracted core of this tree.

| run | level (V) | track_shift (mV) | held_shift (mV) | pedestal_shift (mV) | acquire error in the high half (mV) |
|---|---|---|---|---|---|
| 7265cc5, ss_hot, schematic | 1.0 / 1.15 / 1.3 | -0.023 / -0.051 / -0.163 | -0.070 / -0.104 / -0.223 | -0.047 / -0.053 / -0.059 | -0.069 to -0.083 / -0.104 / -0.222 |
| 7265cc5, tt, schematic | 1.0 / 1.15 / 1.3 | +0.005 / +0.003 / -0.003 | -0.041 / -0.048 / -0.058 | -0.046 / -0.051 / -0.055 | -0.041 to -0.045 / -0.048 to -0.053 / -0.061 |
| 6dd4c93, ss_hot, extracted | 1.0 / 1.15 / 1.3 | +0.040 / +0.045 / +0.057 | -0.005 / -0.004 / +0.003 | -0.045 / -0.049 / -0.054 | -0.017 to +0.003 / -0.005 to +0.004 / +0.004 |
| 6dd4c93, tt, extracted | 1.0 / 1.15 / 1.3 | +0.038 / +0.040 / +0.042 | -0.005 / -0.008 / -0.010 | -0.044 / -0.048 / -0.052 | -0.002 to -0.013 / -0.009 to -0.010 / -0.003 to -0.011 |

In every run the held shift matches the acquire bench's errors in the high half of the ripple to
within 0.015 mV. The samples in the low half read within 0.006 mV of their references at 7265cc5 and
within 0.002 mV at 6dd4c93. The exception is the sample whose gate opens 50 ns after a falling edge:
-0.036 and +0.014 mV at ss_hot, which is the edge's own recovery (the blind window of the design
review's R13). The acquire deck's default tolerances make samples of the same kind scatter by about
0.01 mV. A copy of the 6dd4c93 ss_hot deck rerun with reltol = 1e-5 (not kept) reads the three
1.0 V samples in the high half at -0.0087, -0.0088 and -0.0087 mV, where the default tolerances give
-0.017, -0.004 and -0.004 mV. With the ripple off, the component disappears completely:

| run | acquire_flat err_flat_mv |
|---|---|
| 7265cc5, ss_hot, schematic | 0.0036 |
| 7265cc5, tt, schematic | 0.0075 |
| 6dd4c93, tt / ss_cold / ss_hot / ff_hot, extracted | 0.0060 / 0.0105 / 0.0016 / 0.0071 |

The time constant comes from the ripple edge's recovery. A 20 mV edge puts 11 to 12 mV on Cs 5 ns
after it (the waveforms that ripple_hold writes, ss_hot). The worst edge falls under 0.1 mV within
37 ns and under 0.01 mV within 58 ns at ss_hot, and within 27 and 51 ns at tt (recover_100uv_ns and
recover_10uv_ns, 6dd4c93, extracted). That is an envelope time constant of about 9 ns at ss_hot and 10 ns at tt: the loop's own. From
0.3 to 2.4 us after the edge, Cs moves by less than 0.03 uV at ss_hot and tt and by 0.14 uV at ff_hot
(late_drift_mv). No component is slower than the loop.

## What the runs rule out

Servo re-settling, a pole-zero doublet, Cc or the MIM, the p-wells of Mz and Mzr, the pair's tail, the
reference's own settling: each of these would show with the ripple off, and acquire_flat reads at most
0.0036 mV at ss_hot, at both commits. A slow pole on the supply path would show as late_drift, which
stays under 0.2 uV.

## The cause, in two parts

1. The buffer's own low-frequency supply shift at Cs (track_shift). At 7265cc5 it was -8.2 mV/V at
   ss_hot with IN = 1.3 V. Swapping the pair netlist of commit 07d5666 (a standard-threshold mirror of
   368/0.22, the pair at 24/1 and 65 uA) alone into 7265cc5 turns it into +1.8 / +2.0 / +2.6 mV/V
   at 1.0 / 1.15 / 1.3 V. Swapping the comp or the bias netlist alone changes it by less than 0.01 mV.
   These are copies of the ripple_hold ss_hot schematic deck with one subcircuit replaced, not kept. The operating point at ss_hot with IN = 1.3 V and VDD =
   1.61 V (the ripple_hold deck with op in place of tran, schematic, not kept) shows why. At 7265cc5
   the lvt 16/1.5 mirror put N1 at 0.768 V against V1 at 0.904 V, so M1 and M2 ran at 0.27 and 0.40 V
   of Vds, and their output conductances did not cancel in the mirror. At 07d5666 the mirror is sized
   so that Vsg3 equals Vsg6, and N1 sits at 0.914 V against V1 at 0.904 V. In the same op, VDD 20 mV
   higher moves Cs by -0.156 mV at 7265cc5 and by +0.051 mV at 07d5666 (see also "PSRR at 100 kHz was
   27 dB" in failures.md).
2. The fixture gate's pedestal moves with VDD (pedestal_shift). The gate's pfet sits in an n-well on
   VDD, while its clocks swing to the corner's nominal vdd. Raising VDD by 20 mV raises the pfet's
   threshold by body effect and leaves less channel charge to inject into Cs when the gate opens:
   -0.036 to -0.059 mV at every corner and level, at both commits (6dd4c93 at all four corners,
   7265cc5 at tt and ss_hot). A copy of the 6dd4c93 acquire deck at ss_hot with the gate's n-well on
   the supply before the ripple (not kept) confirms it: the samples in the high half then read
   +0.035 to +0.054 mV, the buffer's share alone. The acquire bench's references cancel the pedestal
   only at the same VDD.

At 7265cc5 both parts had the same sign: -0.07 to -0.22 mV at ss_hot. Since 07d5666 the buffer's part
is positive and the two nearly cancel. The acquire bench then reads at most 0.017 mV at ss_hot
(extracted), 0.032 mV at ss_cold, 0.013 mV at ff_hot and 0.013 mV at tt (acquire, extracted, 6dd4c93).

## What stays

The circuit needs no fix for this. The pair of 07d5666 removed the component, and the buffer's share
is now +0.032 to +0.071 mV for a 20 mV ripple step (at most 3.6 mV/V, at ss_cold with IN = 1.3 V;
ripple_hold, extracted, all four corners), against the 0.9 mV row. The acquire figure is a sum of the
buffer's supply shift and the gate's pedestal shift, and since the two have opposite signs, the figure
is smaller than the buffer's own share: 0.057 mV at ss_hot with IN = 1.3 V, against 0.003 mV in the
sum. The ripple_hold bench reads the two shares separately.
