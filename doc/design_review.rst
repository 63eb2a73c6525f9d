Design review
=============

One table for every finding that the plan's reviews raised and for the cases worked through on the
servo: R1 to R13 from the first review of the plan, P1 to P4 from its second review, V1 to V3 from the
cases worked through on the servo when it was added, S1 to S4 and W1 from the second review of the servo
and the first circuit, T1 for the slow component that the same round asked to find, W2 and W3 from
the third review, of the drawn and extracted macro at commit f95d759, H1 to H3, W4 and L1 from the fifth
review, of the macro at commit a41a247, and Q1 to Q5 from the plan review of the first revision of
section 9 that the fifth review prompted, and D1 from a review of the documents. The first review
gave no severities; those of R1 to R13, P1 to P4 and V1 to V3, and of T1, were assigned here. The later rows carry their reviews' own. P1 to P4 are
this table's names for the second plan review's findings; the fourth review's P1 to P5, on the
rail-to-rail macro, are not in this table, since that macro is not built.

The figures come from these runs. [E], [X], [S], [B] and [R] are of the circuit before the SAR
interface changed (commit dbefe74's circuit, OUT pulled to VSS in power-down, MZC); the rows R1 to T1
keep their figures, which the runs on commit a2eb973 moved by little (the README's results table has
both):

- [E] ``signoff run signoff/sardriverbuffer.toml`` on commit 0db1d40, every bench on the extracted core
  (Magic, capacitance only; ``make extract``), with the model bench: SIGNOFF PASS. [F] in W1 to W3 is
  the same run.
- [X] ``signoff run signoff/sardriverbuffer_crossings.toml`` on the same commit, extracted.
- [S] ``signoff sim signoff/sardriverbuffer.toml`` with every transistor bench and ``--schematic``,
  same commit.
- doc/operating-points.md: ``make op-table`` (schematic), on the commit the page names.
- [B] ``make blind-window`` on commit 8f95976 (the same circuit): the blind bench through ``signoff
  sim`` at each of the four corners, on the extracted core (doc/blind-window.md).
- [R] ``make -j5 sar-record`` on commit 0db1d40 with the model cards of commit 5ad5c3c
  (doc/sar-record.md): 5000 duty-cycled acquisitions a corner on the behavioural model, the first 500
  also on the extracted core at tt.
- [B2] ``signoff sim signoff/sardriverbuffer.toml skew gate hold source --corner tt,ss_cold,ss_hot,ff_hot
  --samples 0`` on commit ad43330: the SAR-interface benches on the circuit of commit a41a247, extracted,
  before the fixes.
- [E2] ``make test`` on commit a2eb973 (the SAR interface drawn: the delayed PD buffer, the sleep hold,
  MDM, MSX): ``signoff run`` of every configuration on the extracted core; signoff/sardriverbuffer.toml
  SIGNOFF OPEN with only the two charge rows pending, the other three SIGNOFF PASS.
- [H] ``make hold-record`` on commit a2eb973 (doc/hold.md), extracted, every corner and crossing.
- [P] ``signoff sim`` of the delay, skew and gate decks at the crossings on commit a2eb973, extracted
  (no row there).

"Before" figures are those the review wrote. Where a row is named, the run judged it; figures that name
no row were read from the same run's bench logs.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 38 22

   * - Id
     - Case
     - Severity
     - Fix and result
     - Test or run

   * - R1
     - Standard pfet_01v8 in M3, M4 and M6 leaves no first-stage window: V1 = VDD - Vsg6 falls
       below M2's source at IN = 1.3 V on 1.62 V.
     - High
     - M6 and M6R standard pfet_01v8 at 0.18 um in weak inversion (Vsg6 below 1.0 V at ss_cold);
       the mirror M3/M4 a standard pfet_01v8 at 0.22 um, set so that Vsg3 tracks Vsg6; the pair
       in 0.5 um fingers. Smallest margin over the corners: 0.108 V at ss_cold, IN = 1.3 V [E];
       over the crossings 0.037 V (M1) and 0.042 V (M2) at sf_cold [X].
     - comp bench at every corner and input level; rows cross_window_tail, cross_window_m1,
       cross_window_m2 in the crossings configuration
   * - R2
     - Mz's gate headroom binds at ff_hot: Vsg6 - Vgs(Mzr) is about 0 V, so the PB source has no
       room.
     - High
     - Mz and Mzr in weak inversion; where MPR leaves saturation (ff_hot: Vds 0.06 V,
       doc/operating-points.md) GZ rises towards VDD and Rz moves to the larger, safe side. Rz gm6 1.40 to 1.68 over the corners [E], 1.34 to 2.69 over the crossings [X].
     - rows rz_gm6 and cross_rz_gm6 (comp bench); the op bench's region table
   * - R3
     - One shared p-well for Mz and Mzr joins V1 to V1R.
     - High
     - Two isolated p-wells, each in its own deep n-well, each body on its own source (V1, V1R),
       in the schematic and in layout/sardrv_core.tcl. LVS of the drawn core passes; the planted
       layout fault that draws both in one p-well fails LVS.
     - signoff/sardrv_core.toml: lvs, and the fault mz_mzr_one_pwell
   * - R4
     - M6 leaves saturation at OUT = 1.3 V on the low supply.
     - Medium
     - M6's Vsd 0.309 V against Vdsat 0.058 V at ss_cold, IN = 1.3 V (doc/operating-points.md,
       schematic); pm at least 64.1 deg [E].
     - loop and comp benches at IN = 1.3 V with VDD at the corner less half the ripple; op bench
   * - R5
     - UGB at ss_hot sits on the 20 MHz row.
     - Medium
     - Tail at 130 uA. UGB 25.5 MHz at ss_hot [E], 27.5 MHz at the worst crossing [X].
     - rows ugb and cross_ugb
   * - R6
     - The output-pole budget used the wrong load.
     - High
     - gm6 about 2 mS (384/0.18 at 120 uA). pm 64.1 deg worst (ff_hot) and pm_open 77.3 deg [E]; 62.8 deg at ss_hot_fast_passives [X]; 62.8 deg in the worst of 30 mismatch samples at tt [E].
     - rows pm, pm_open, pm_mismatch, cross_pm, cross_pm_open
   * - R7
     - The offset split and the mirror pole cannot both hold.
     - Medium
     - Pair 24/1 and mirror 368/0.22: offset sigma 1.69 mV over 50 fixed-seed samples at tt [E];
       pm as above.
     - rows offset_sigma and pm
   * - R8
     - A ripple edge inside the step or wake window makes the figure follow the edge.
     - Medium
     - Step and wake place the ripple's edges outside their windows; acquire puts edges 200, 100
       and 50 ns before three gate openings. Acquire 0.26 mV worst (ff_hot, set by the read 500 ns after
       PD's rise, P2) [E]. The blind window near
       the sampling edge is a recorded sweep: edges 1000 down to 0.5 ns before the opening, both
       signs, at 1.0, 1.15 and 1.3 V. It is 12 ns at tt, 15 ns at ss_cold, 17 ns at ss_hot and
       10 ns at ff_hot [B]; from 20 ns on every sample at every corner is within 0.50 mV. The
       model bench compares the model with the core on the step bench's sources, so no edge falls
       in the compared window and model_settle compares settling: 1.2, 8.6, 1.7 and 1.4 % at tt,
       ss_cold, ss_hot and ff_hot [E].
     - step, wake and acquire benches; blind bench (``make blind-window``, doc/blind-window.md);
       model bench (row model_settle)
   * - R9
     - VZ and V1R float in power-down.
     - Medium
     - Every inner node has a named PD switch (doc/design-notes.md, power-down table), OUT too (MO); MS9 is
       0.42/0.5 so that Cc, charged across the whole supply with OUT at VSS, reaches VDD within
       2 us at ss_cold. 0 nodes floating at every corner [E].
     - row nodes_floating (pdfloat bench)
   * - R10
     - The acquisition error counted the gate's pedestal.
     - Medium
     - Each sample is compared with its level's long-track reference, read at the same delay
       after the gate opens; a measurement test with a level-dependent pedestal must cancel. The
       pedestal cancels only at the same VDD: the gate's PMOS n-well is on the rippled supply, so in
       samples taken in the ripple's high half the pedestal moves by -0.04 to -0.06 mV and partly
       cancels the buffer's own supply shift of +0.03 to +0.07 mV (ripple_hold bench,
       doc/slow-settling.md).
     - rows acquire and acquire_tt; tests/test_meas.py; ripple_hold bench
   * - R11
     - The supply bench counted the reference's current as the macro's.
     - Low
     - The supply bench meters the macro's own VDD and IBIAS pins; the reference has its own
       supply. ipd 66.3 nA at ff_hot [E] (31.6 nA with the hold, commit ccd4fcc).
     - stretch row ipd (supply bench)
   * - R12
     - Standard devices in the SAR's gate barely conduct at 1.0 V.
     - Medium
     - The fixture's gate is in low-threshold devices: 757, 467 and 349 ohm at 1.0, 1.15 and 1.3
       V at ss_cold [E], within the 1 kohm of the plan.
     - step bench (gate_ohm)
   * - R13
     - The acquisition budget had no ripple term.
     - Medium
     - Acquire carries edges 200, 100 and 50 ns before gate openings: its track errors are at most
       0.024 mV over the corners (ss_cold) [E] and 0.188 mV over the crossings (sf_cold) [X]; the
       row's worst, 0.26 mV [E] and 0.75 mV at fs_hot [X], is the read after PD's rise (P2). Closer edges are the blind window, recorded by
       ``make blind-window`` [B]: 17 ns at the worst corner (ss_hot, a falling edge at 1.0 V,
       -0.918 mV, within the integration's 0.05 mV of the band), 10 to 15 ns at the others. An
       edge 50 ns or more before the opening moves the sample by at most 0.021 mV at any corner,
       and one 200 to 1000 ns before it (in the wake-up) by at most 0.004 mV [B]. Over 5000
       acquisitions a corner at random levels and ripple phases on the model, every sample beyond
       0.9 mV had an edge 3 to 16 ns before its opening; with no edge from 50 ns before the opening
       to the reading, the worst error is 0.0067, 0.0057, 0.010 and 0.017 mV at tt, ss_cold, ss_hot and ff_hot [R].
     - rows acquire, acquire_tt, cross_acquire; blind bench (doc/blind-window.md); ``make
       sar-record`` (doc/sar-record.md)
   * - P1
     - Second plan review: the layout was not drawn, so the rows that the specification asks on
       an extracted layout were judged on estimated wire loads.
     - High
     - The whole sardrv_core is drawn (layout/sardrv_core.tcl) and every bench runs on its
       extraction: every locked row is met at every corner [E] and at the crossings [X]. DRC and
       LVS pass.
     - signoff/sardrv_core.toml (drc, lvs, pex); every row of the two other configurations
   * - P2
     - Second plan review: entering power-down, the V1 and VZ pull-ups kick OUT through Cc while
       the sample sits on Cs.
     - Low
     - V1 and the tail node are pulled up by 0.42/4 devices, VZ by 0.42/0.5 (R9), and OUT is
       pulled to VSS by MO, so no kick reaches Cs through the pull-ups. The acquire bench reads Cs
       2 ns before and 500 ns after every PD rise: with the hold (OUT at IN) it read at most 1.2 uV
       (commit ccd4fcc); with OUT at VSS the SAR's open gate leaks the sample, 0.26 mV at ff_hot
       (its NMOS at Vgs = 0) [E] and 0.75 mV at the fs_hot crossing at IN = 1.3 V, where the
       dependence on VDD and level points at its low-threshold PMOS at Vsg = Cs - VDD [X]. Met,
       and written in the README's open items: a longer hold at those corners loses more.
     - acquire (err_pd_mv)
   * - P3
     - Second plan review: Mz loses overdrive at the fs and sf crossings, which the locked
       corners do not reach; Rz gm6 reached 3.01 and 0.97 in the plan's circuit.
     - High
     - A servo holds V1R at V1. Rz gm6 1.34 to 2.69 over the crossings [X]; 1.17 in the worst of 50 mismatch samples at sf_hot [X].
     - rows cross_rz_gm6, cross_rz_gm6_mismatch, cross_pm, cross_ugb
   * - P4
     - Second plan review: VZ lies inside sardrv_comp, so the clamp cannot hold Cc's inner plate
       in power-down.
     - Medium
     - VZ is a port of sardrv_comp, and sardrv_clamp's MS9 holds it.
     - row nodes_floating (pdfloat bench)
   * - V1
     - Servo review: the servo is a feedback amplifier and could ring.
     - High
     - A 100 nA step into H, both edges, every input level: V1R's overshoot at most 0.57 % (ff_hot) [E]. This is S3's row.
     - row servo_overshoot (servo bench)
   * - V2
     - Servo review: its pair's inputs must stay in range (V1 from 0.6 V to 1.4 V over the
       corners).
     - Medium
     - Low-threshold PMOS pair; MST keeps Vsd 0.25 V at ss_cold (doc/operating-points.md) and the
       tail source conducts at every corner.
     - comp bench (mst_vsd_v); op bench
   * - V3
     - Servo review: in power-down the servo's nodes float and its low-threshold pair leaks.
     - Medium
     - H and HD go to VSS, ST to VDD; 0 nodes floating [E]; ipd 66.3 nA at ff_hot [E].
     - rows nodes_floating and ipd
   * - S1
     - Second review: the servo's offset (sigma about 5.1 mV) moves Rz gm6 to 1.02 at tt and 1.00
       at sf_hot in single samples.
     - Serious
     - Servo pair 32/2 (pfet_01v8_lvt, in halves, common-centroid) and mirror 8/4, with a MIM at H as the servo's dominant pole (13 x 13 um, then 26 x 26 um for W1); Mz 216 um. Servo offset sigma 1.97 mV at tt (50 samples) [E], 1.91 mV [S]; Rz gm6 at least 1.20 at tt and 1.17 at sf_hot over 50 samples each [E, X]. Before:
       5.1 mV, 1.02 and 1.00.
     - rows servo_offset_sigma, rz_gm6_mismatch, cross_rz_gm6_mismatch
   * - S2
     - Second review: at wake the servo starts last: ST to -0.50 V, V1R 0.45 V above VDD, OUT
       kicked 350 mV after it had settled.
     - Serious
     - ST held at VDD in PD, so that at wake it only falls; the replica's sink split into a fixed
       part on NB (M7RA) and the servo's part (M7RB), so that V1R comes down with V1 as soon as NB
       rises; PB held at VSS in PD with its diode opened by MSP, so that PB is up within about 10 ns.
       Largest V1R - VDD 0.036 V (ff_hot), lowest ST 0.99 V (ss_cold) [E]; OUT's largest error after its first entry into 0.9 mV is at most 0.897 mV at every corner [E]: once in the band, OUT stays in. Before: +0.45 V,
       -0.50 V, 350 mV.
     - rows wake_v1r_over_vdd, wake_st_min; wake bench (err_after_entry_mv)
   * - S3
     - Second review: the servo's stability was a one-off run that left out ss_hot.
     - Minor
     - The servo bench injects a 100 nA step at H by its hierarchical name and reads V1R's
       overshoot: at most 0.57 % (ff_hot) [E] and 0.39 % [S]; with the 13 x 13 um CH it was 2.5 % at ss_hot (signoff run on commit 6dd4c93, extracted).
     - row servo_overshoot at every corner
   * - S4
     - Second review: M1's window margin is -9 mV at the sf_cold crossing, IN = 1.3 V.
     - Minor
     - Mirror M3/M4 a standard pfet_01v8 368/0.22 so that Vsg3 tracks Vsg6, pair 24/1 in 0.5 um
       fingers, tail 130 uA. M1's margin 0.037 V and M2's 0.042 V at sf_cold [X]; step 57.7 ns and acquire 0.19 mV at sf_cold [X]. Before: -9 mV.
     - rows cross_window_tail, cross_window_m1, cross_window_m2, cross_settle, cross_acquire
   * - W1
     - Second review: on wake OUT falls to 43 mV at 80 ns (tt): V1 and VZ, held at VDD, fall 0.8
       V and Cc carries that onto OUT.
     - Minor
     - First answered by an output hold (MT1/MT2 tying OUT to IN until 85 to 145 ns after PD fell,
       MZ1/MZ2 tying VZ to V1 meanwhile, and an NB kick), which moved OUT by 0.19 to 0.27 V and woke
       in 0.098 to 0.155 us [E on ccd4fcc]; W2 and W3 showed that the hold fed the wake from IN, and it is
       gone. OUT now starts from VSS, so its excursion after PD falls is IN itself (1.0 to 1.3 V), and
       the wake-up is 0.216 to 0.225 us [F]. A SAR gate closed early sees OUT rising from VSS; the
       acquire rows, whose gate closes 1 us after PD falls, are met [F]. Before (extracted, signoff run
       on commit 6dd4c93): 0.97 to 1.01, 1.01 to 1.23, 0.87 and 0.77 V; 0.279, 0.313, 0.290 and 0.225 us.
     - wake bench (out_excursion_v) and row wake at every corner
   * - W2
     - Third review: the hold gate ties OUT to IN until 85 to 145 ns after PD falls, so M7's sink and
       Cc's charge are fed from IN: 116 to 149 uA and 5.4 to 8.9 pC (1 kohm source); with 10 kohm and
       100 pF at IN, IN droops 45 to 61 mV and the wake-up takes 1.83 to 1.86 us.
     - Serious
     - The hold, its delay and the NB kick are gone. In power-down OUT is pulled to VSS by MO (nfet
       1/0.5), V1 and VZ to VDD, and nothing in the macro but M2's gate connects to IN; when PD falls
       every switch opens at once and the loop slews OUT up from VSS. MZC, an lvt NMOS diode from VZ
       to V1, carries Cc's current past Mz while OUT rises, so VZ stays within 0.14 V of VDD. VSS and
       not VDD, because at VDD the SAR gate's lvt PMOS leaked Cs by 381 mV in 500 ns at ff_hot; a
       level inside the range would draw current in power-down or float (doc/failures.md has the
       attempts). On the source bench IN moves 0.57 to 0.59 mV (0.059 to 0.061 pC, at most 5.2 uA) over
       PD's fall and the 2 us after it, and the wake-up on that source is 0.221 to 0.232 us [F]; 1 kohm
       wake-up 0.216 to 0.225 us [F]. Before, the same bench on the extracted core of f95d759: IN fell
       50 to 86 mV (5.3 to 9.2 pC, up to 234 uA) and OUT still followed IN's recovery 2.2 us after PD
       fell.
     - source bench: rows source_in_fall and source_wake at every corner; row wake; row nodes_floating;
       the crossings once outside CI (source, wake, pdfloat)
   * - W3
     - Third review: at PD's rise NB is cut within about 20 ns while M6 still conducts, then MS9 pulls
       VZ to VDD over 1 to 2 us, and M6's current and Cc's charge leave through OUT and the hold gate
       into IN: +45 mV at tt (+61 mV at ff_hot, +30 mV at ss_cold and +1.1 mV still after 1 us),
       4.3 to 5.0 pC.
     - Serious
     - The same change: M6's last current and Cc's charge go to VSS through MO. Keeping the hold for
       power-down only and opening it at PD's fall fixed W2 but left 19 to 33 mV at PD's rise, because
       V1 must reach VDD to turn M6 off and VZ must follow it (Mz's body is V1), so Cc's charge changes by
       about 2.2 pC at every PD entry. Now IN moves 0.32 to 0.42 mV (0.052 to 0.053 pC) over PD's rise
       and the 2 us after it [F]. Before (the same bench, f95d759): 25 to 51 mV, 4.4 to 7.8 pC.
     - source bench: row source_in_rise at every corner; acquire rows (Cs read across each PD rise)
   * - T1
     - Second review's note: the ss_hot samples of the acquire bench read 0.04 to 0.22 mV below
       their reference after a level change (schematic, commit 7265cc5): a slow component?
     - Minor
     - No slow component: those samples sat in the ripple's high half, where the buffer's supply
       shift (then -8 mV/V at IN = 1.3 V, from M1 and M2 at unequal Vds under the lvt mirror) and the
       gate's pedestal shift added. With the ripple off the sequence reads 0.0036 mV at ss_hot; the
       recovery after a ripple edge has a 9 ns time constant and no late drift (under 0.03 uV from 0.3
       to 2.4 us). The mirror that S4 needed (Vsg3 tracking Vsg6) turned the buffer's shift positive:
       acquire reads 0.014 mV at ss_hot [E]. No further change.
     - acquire_flat and ripple_hold benches (no rows); doc/slow-settling.md
   * - H1
     - Fifth review: with OUT at VSS after PD's rise, the SAR's open gate leaks the held sample: IN =
       1.3 V, PD 50 ns after the opening, 1.74 mV 1 us later at fs_hot (the fixture gate's lvt PMOS,
       3.1 nA) and 1.04 mV at ff, 1.62 V, 85 C; 0.80 mV at ff_hot.
     - Serious
     - Stated, not fixed (plan review Q1 to Q5): a real SAR puts volts across its input switch during
       the conversion anyway, and the off-current hardly depends on Vds above a few UT, so the SAR's
       gate sets the droop; the fixture's gate is unchanged. The droop per us, the drop 0.5, 1 and 2 us
       after PD's rise with PD raised 50 ns or 1 us after the opening, and the longest hold for 0.9 mV
       at every corner and crossing are in doc/hold.md [H]: up to 1.76 mV/us at fs_hot (1.62 V, 85 C), 1.40 at ff_hot_low, 1.07 at ff_hot, 0.93 at sf_hot and 0.84 at ff_hot_slow_passives, all at IN = 1.3 V, and under 0.12 mV/us elsewhere; with PD 50 ns after the opening the sample holds within 0.9 mV for 0.67, 0.90, 1.06, 1.34 and 1.32 us there, and with PD after the conversion 1.58 to 2.29 us from the opening. Raised after a 1 us
       conversion, PD leaves the conversion itself without droop. MO2 takes OUT down about 200 ns sooner
       than MO alone, so the same rate starts earlier (0.90 mV 1 us after PD's rise at ff_hot, 0.80 mV
       before, schematic).
     - hold bench, printed at every corner and crossing by ``make hold-record`` (doc/hold.md), no row;
       the datasheet's SAR interface
   * - H2
     - Fifth review: PD rising a few ns before the SAR's gate opens cuts NB, and MO pulls OUT and Cs
       down before the gate is open: at tt, IN = 1.3 V, +10.7 mV with PD 2 ns early, -48.7 mV at 5 ns,
       -434 mV at 50 ns (extracted). The PD buffer was two inverters, 2 to 3 ns.
     - Serious
     - PD's rise reaches PDX through RD (res_high_po_0p35, 42 um) and CD (MIM 13 x 13 um), an inverter
       whose lvt pfet puts its trip point at 0.45 to 0.55 VDD, and a Schmitt trigger; PD's fall charges
       CD through MI2. PDX rises 18.3, 24.5, 23.9 and 14.7 ns after the pin at tt, ss_cold, ss_hot and
       ff_hot and falls 7.2, 12.9, 9.9 and 5.3 ns after it (the model bench's pdx_rise_ns and
       pdx_fall_ns [E2]); at the crossings 15.7 (fs_cold) to 22.6 ns (sf_cold) on the rise and 5.2 to 14.9 ns on the fall [P]. The skew row (PD from 10 ns before to 5 ns after the opening
       against PD 50 ns after it) reads at most 0.098 mV (ff_hot) [E2]; before, 119.6, 93.2, 28.4 and
       140.6 mV at the four corners [B2]. The first drawing of the buffer put PDR's spine beside the
       bias lines (skew 1.30 mV, extracted), and MSX was added when the Schmitt trigger's inner node
       moved by leakage alone in PD (doc/failures.md).
     - skew bench: row skew at every corner; row nodes_floating; rows wake and source_wake
   * - H3
     - Fifth review: the gate closing 200 ns before or at PD's fall lets Cs's charge lift OUT from VSS
       and Cc lift VZ 0.63 V above VDD for 36 ns at tt (extracted; 0.73 V for 90 ns on the schematic),
       MS9's drain junction forward-biased.
     - Serious
     - MO2 (32/0.15, about 50 ohm) holds OUT at VSS once MO has taken it below about 0.3 V, and after
       PD's fall until MD1, a copy of M6 on V1, sees M6 conduct (WH); until then MS6 holds GZ and MS5
       the tail node, so Mz stays on and VZ comes down with V1, and the tail node no longer rises 0.33
       to 0.47 V above VDD at every wake-up. The gate bench (closing 200 ns before, at, and 50, 150 and
       300 ns after PD's fall, Cs 0.3 V below and above IN) reads no node beyond a rail by more than
       0.10, 0.10, 0.11 and 0.12 V at tt, ss_cold, ss_hot and ff_hot, and Cs within 0.9 mV of its final
       value 0.33 to 0.34 us after PD's fall [E2]; before, 0.79, 0.71, 0.77 and 0.77 V (VZ) [B2].
       At the crossings at most 0.14 V (ff_hot_slow_passives) and 0.35 us [P].
     - gate bench: rows gate_excursion and gate_settle at every corner; rows wake, source_wake and
       nodes_floating
   * - W4
     - Fifth review: the pair's gate charge at each PD edge, 0.060 pC over the fall and 0.052 pC over
       the rise at every corner, moves a source with a filter of 20 to 30 pF by 2 to 3 mV.
     - Serious
     - A per-term budget (doc/design-notes.md, "The SAR interface"): M2's channel and depletion charge
       28 fC, its overlaps with the tail node and V1 9 and 5 fC, a wake-up overshoot of 10 to 11 fC. INP
       shielded from V1 in the layout (8.7 fF to 2.6 fF); MDM, an 8/1 nfet on INP whose source and
       drain follow the tail node inverted (at VSS in sleep, at VDD awake), gives back most of the rest.
       Over PD's fall 0.018 to 0.032 pC and over its rise 0.008 to 0.028 pC, worst at ss_cold, IN =
       1.3 V [E2]; before, 0.059 to 0.061 and 0.051 to 0.053 pC [B2]. Not met (0.015 pC) after four
       recorded attempts (doc/failures.md): MDM's charge follows IN - Vt where M2's hardly depends on
       IN, and the charges' timing (the wake's overshoot as the hold releases OUT, SD's fall before M2
       gives its channel back) leaves peaks of 10 to 15 fC even where the net charge cancels. IN's
       deviation on the 100 pF filter is 0.31 mV at worst (0.59 mV before).
     - source bench: rows source_charge_fall and source_charge_rise, pending with their best figure;
       rows source_in_fall and source_in_rise
   * - L1
     - Fifth review: layout/sardriverbuffer.tcl found each metal5 wire by a breadth-first search on a
       0.5 um grid, a general router, which the project's layout rule excludes.
     - Serious
     - Each pin's via stack sits at the core's label of its port, and one straight metal5 wire runs
       west from it to the left edge, written out in the script's pin table; INN's stack lies on OUT's
       wire. The core's script places its port labels where a stack fits. The script stops, and
       ``make layout`` fails, where a label is missing, a stack's pad does not clear the core's metal4
       or two wires come too close. The macro is 249.5 x 129.5 um [E2].
     - signoff/sardriverbuffer_macro.toml: drc, lvs (63 devices, 6 ports), pex, lef, settle 63.4 ns at
       tt, the planted INN-open fault caught by lvs [E2]
   * - Q1
     - Plan review of section 9's first revision (OUT kept at the sample in sleep by cutting stage 2
       from both rails): a series switch in stage 2 acts on gm, gm6 Rsw 0.18 to 0.4 for 10 mV, so Rz
       gm6 falls to 1.02 to 1.26 and the phase margin to about 56 deg at ff_hot.
     - Serious
     - Dropped with the keeper: no switch in series with M6 or M7; H1 is stated instead. Any later
       series switch is budgeted at gm6 Rsw at most 0.05, inside sardrv_stage2, with a scaled copy in
       M6R.
     - none now; rows rz_gm6 and pm unchanged
   * - Q2
     - The same plan: a keeper from OUT to INP makes IN pay for every charge that moves on OUT, 0.13 to
       0.33 pC, and 0.6 pC with the gate closed in sleep.
     - Serious
     - Dropped: OUT stays at VSS in sleep, held by MO and MO2; nothing but gates touches IN.
     - source bench: the charge and deviation rows
   * - Q3
     - The same plan: cutting a running stage 2 is not charge-neutral, 60 to 125 fC from M6's last
       current and the two switches' skew, OUT 20 to 30 mV off the sample.
     - Serious
     - Dropped with Q1 and Q2.
     - none now
   * - Q4
     - The same plan: 0.015 pC cannot come from the pair's sleep state alone; M2's inversion charge is
       16 to 20 fC and V1's move adds 6 to 11 fC.
     - Serious
     - The per-term budget of W4: a dummy on INP switched with PD (MDM), INP shielded from V1, V1's
       share measured; pending with its best figure after the recorded attempts (W4).
     - source bench: the charge rows, pending
   * - Q5
     - The same plan: the wake would reconnect M6 open loop from a V1 parked low (2 to 4 mA at ff_hot),
       and at IN = VDD - 0.15 V a keeper's reference is not the sample (the rail-to-rail range).
     - Serious
     - Dropped with Q1 to Q3; for the rail-to-rail macro the fixture's gate is to be chosen for its
       off-current at both ends of the range as well as its on-resistance, and the hold bench run at
       both ends (architecture section 10), not built yet.
     - signoff/pending, sardriverbuffer_rr
   * - D1
     - Documents: the SAR gate named without its fingers, which set its off-current in the kit's models;
       the extracted offset spread not tied to the finger-merged netlist.
     - Minor
     - Both stated in the README, datasheet and hold page.
     - none (documents)
