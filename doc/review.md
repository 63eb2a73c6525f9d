# Review findings and what answers them

The plan's review ("Design review of the architecture plan") found R1 to R13. Each line below names the
test or run that answers the finding in this project and its result. Results are from the schematic
netlists (signoff run on 2026-12-25, commit 1ef04ef, unless a line says otherwise); nothing here is from
an extracted layout yet.

| id | finding, in short | answered by | result |
|---|---|---|---|
| R1 | standard-threshold mirror and M6 leave no first-stage window | comp bench: window margins at every corner and IN level; crossing configuration | mirror in pfet_01v8_lvt, M6 standard 384/0.18. M2's margin over Vds = 0.1 V is 0.080 V at ss_cold, IN = 1.3 V (its minimum), M1's 0.078 V (comp bench, signoff sim at ss_cold); positive at every locked corner |
| R2 | Mz's gate headroom binds at ff_hot | comp bench: gz_headroom_v and rz_gm6; crossings fs_hot, fs_hot_high, ff_hot_low | GZ headroom falls to 0.06 V at ff_hot (comp bench, signoff sim at ff_hot; MPR leaves saturation); Rz moves to the safe side: rz_gm6 1.41 to 1.51 at ff_hot, 2.40 at fs_hot_high, all within 1.05 to 3 |
| R3 | one shared p-well for Mz and Mzr shorts V1 to V1R | schematic: Mz's body on V1 and Mzr's on V1R, separate nets in sardrv_comp; the planted fault puts Mzr's body on VSS and the rz_gm6 row fails (0.15 at tt) | schematic half met. The layout half (two isolated p-wells, LVS of sardrv_comp) waits for the layout |
| R4 | M6 leaves saturation at OUT = 1.3 V on the low supply | loop and comp benches at IN = 1.3 V with VDD at the corner's value less half the ripple (the AC operating point takes the ripple's low level) | M6's Vsd 0.31 V at ss_cold, IN = 1.3 V (comp bench), against Vdsat 0.06 V (a one-off operating-point run, not kept); pm at least 66.2 deg at every locked corner |
| R5 | UGB at ss_hot sits on the 20 MHz row | ugb row | 24.4 MHz at ss_hot, the worst corner; 25.6 MHz at the worst crossing (sf_hot) |
| R6 | the output pole budget used the wrong load | pm and pm_open rows | pm 66.2 deg worst (ff_hot), pm_open 79.3 deg |
| R7 | offset split and mirror pole cannot both hold | offset_sigma row (50 samples); pm row | 1.63 mV sigma; mirror 16/1.5 lvt, pm as above |
| R8 | a ripple edge inside the step or wake window makes the figure follow the edge | step and wake benches place the ripple edges outside their windows; acquire puts edges 200, 100 and 50 ns before three gate openings | step and wake met at every corner; acquire 0.22 mV worst. The blind-window sweep is not built yet (pending: blind_window) |
| R9 | VZ and V1R float in power-down | pdfloat bench (two starts, 2 us of PD); wake bench after 2.5 and 3 us of sleep | 0 nodes floating at every corner, including the servo's H, HD and ST; wake 0.27 us worst |
| R10 | the acquisition error counted the gate's pedestal | acquire compares each sample with its level's long-track reference, read at the same delay after the gate opens; meas test with a level-dependent pedestal | pedestal cancels in the test; acquire met (0.062 mV at tt) |
| R11 | the supply bench counted the reference's current as the macro's | supply bench meters the macro's own VDD and IBIAS pins; the reference has its own supply | ipd 10.5 nA at ff_hot |
| R12 | standard devices in the SAR's gate barely conduct at 1.0 V | step bench prints gate_ohm at each level (fixture gate in lvt devices) | 757 ohm at 1.0 V, 467 ohm at 1.15 V, 349 ohm at 1.3 V at ss_cold (signoff sim of step at ss_cold on commit 1ef04ef), within the 1 kohm the plan asks |
| R13 | the acquisition budget had no ripple term | acquire rows | 0.22 mV worst (ss_hot); the blind window is not built yet |
