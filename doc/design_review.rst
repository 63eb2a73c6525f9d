Design review
=============

The plan's first review is answered line by line in docs/review.md. This page keeps the cases of the
second review of the plan that held, and the cases worked through for the one change to the
architecture made since: the servo on the replica. Every figure is from a schematic simulation: those
that name a row or bench are from signoff run on commit 1ef04ef, the others from one-off runs made
while designing, which were not kept.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - The plan draws the five leaves separately and never the assembled core, so rows that the
       specification requires on an extracted layout (UGB, phase margin, settling, PSRR, wake-up) pass
       on a hand-written assembly with estimated wire loads. Capacitance on V1 or OUT from the real
       wiring lowers the output pole and the phase margin.
     - High
     - Not built yet. The layout item in signoff/pending now says what it must hold: the whole
       sardrv_core drawn, DRC and LVS, and loop, step, psrr, wake and acquire on its extracted netlist
       at every corner against the locked limits.
     - None yet (pending: layout)
   * - Entering power-down, the V1 and VZ pull-ups kick OUT through Cc while the sampled value sits on
       Cs behind the open gate. With the plan's switches at 1/0.15, OUT rose by 0.21 V to 1.51 V at
       ss_cold, IN = 1.3 V (one-off run); it stayed 0.11 V below VDD, so the gate did not conduct (Cs moved by
       about 1 uV). The case held in part: the kick is real, but not above VDD here.
     - Low
     - V1, VZ and the tail node are pulled up by 0.42/4 devices over about 1 us: OUT rises by 0.07 V.
       The acquire bench reads Cs 2 ns before and 500 ns after every PD rise and counts the change as
       error.
     - acquire (err_pd_mv, at most a few uV at every corner); the one-off PD-entry run above
   * - Mz loses overdrive at slow NMOS with fast PMOS, hot (the kit's fs corner), and the locked corners
       move both devices together. In the plan's circuit (one-off runs) Rz gm6 reached 3.01 at fs, 85 C, 1.98 V,
       IN = 1.0 V, and fell to 0.97 at the opposite crossing (sf, -40 C, 1.62 V, IN = 1.3 V), because
       the replica's gate node V1R sat up to 35 mV from V1.
     - High
     - A servo holds V1R at V1 (below). Rz gm6 is now 1.22 to 2.40 over the locked corners and the
       crossings, and where Mz's gate runs out of headroom (fs and ff hot) Rz only grows.
     - comp and loop at the crossings: signoff/sardriverbuffer_crossings.toml (fs and sf at 85 C
       and -40 C, ff at 85 C on 1.62 V, passives against transistors), rows cross_rz_gm6, cross_pm,
       cross_pm_open, cross_ugb

The servo on the replica
------------------------

M6 is 0.18 um long for the V1 window, so its drain voltage (OUT) shifts its gate voltage by 15 to 20 mV
per 0.3 V of input, and the diode-connected replica M6R cannot follow. The servo is a 5 uA pair of
pfet_01v8_lvt devices (8/1) that compares V1 with V1R and drives the gate of the replica's sink M7R
through an NMOS mirror. An independent review of this change has not been held; the cases below were
worked through in simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Case
     - Severity
     - Finding
     - Test or run
   * - The servo is a feedback amplifier and could ring or oscillate.
     - High
     - Loop gain 35 to 37 dB, crossover about 30 MHz, phase margin 65 to 74 deg at tt, ss_cold,
       ff_hot, fs_hot and sf_cold (Middlebrook voltage injection at MSB's gate, in a one-off run; the
       cell has no break point that a bench could reach). Step, wake and acquire show no ringing.
     - One-off run only (pending: servo_stability)
   * - The pair's inputs must stay in range: V1 runs from 0.6 V (ss_cold) to 1.4 V (ff_hot).
     - Medium
     - Low-threshold PMOS inputs: the tail source keeps 0.20 V or more at ff_hot (one-off
       operating-point run).
     - comp at every corner (rz_gm6 in range)
   * - In power-down the pair's tail, mirror and output nodes float, and the lvt pair leaks.
     - Medium
     - H and HD go to VSS, and so does the tail node ST, so the pair has no Vds.
     - pdfloat (0 nodes floating), supply (ipd 10.5 nA at ff_hot)
   * - An offset in the servo moves V1R from V1, and Rz with it.
     - Low
     - V1 - V1R is 1 to 2 mV at ss_cold and ff_hot (comp bench); 8 um^2 input devices.
     - comp (v1_minus_v1r_v); no mismatch run of the comp bench yet
