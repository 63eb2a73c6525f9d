# Benches

Each bench is a plain ngspice deck in benches/ that instantiates the macro (or the core, where it probes
an inner net) in the shared fixture, benches/fixture.spice: the rippled supply with meters at the
macro's VDD and IBIAS pins, the IBIAS reference on its own rippled supply, IN and PD driven through real
impedances with real edges, and the SAR's sampling gate (an nfet_01v8_lvt 10/0.15 in two fingers and
pfet_01v8_lvt 20/0.35 in four as a transmission gate, clocked through 100 ohm with 0.5 ns edges) onto a
2 pF cap_mim_m3_1. A deck prints its figures as `name = number`, or writes waveforms with wrdata for a
measurement in meas/ (Python with numpy, each with its tests in tests/). signoff runs the decks at each
corner and judges the rows of signoff/*.toml; `signoff sim CONFIG BENCH --corner tt` runs one bench at
one corner. Step, wake, source, supply, skew, gate, hold and ripple_hold place the ripple edges for
ripple_hz = 100 kHz, the value of every locked corner.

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
| pdfloat | nodes_floating | 24 internal nodes (those of the PD buffer, the sleep hold and the dummy's drive among them) after 2 us of PD from two starts, all at VSS and all at VDD |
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
| gate | gate_excursion_v, gate_settle_us | Cs holding a sample 0.3 V from IN (both signs) from the operating point in PD, the gate closing 200 ns before, at, and 50, 150 and 300 ns after PD's fall; meas.rails: the largest excursion of V1, VZ, T, N1, V1R, GZ and OUT beyond a rail, one a case, with the node and the case in a comment line; meas.settle: PD's fall to Cs's last exit from 0.9 mV of its final value (H3) |
| hold | early_* and late_*: drops 0.5, 1 and 2 us after PD's rise, the drop 1 us after the opening, the droop rate (no row; `make hold-record`) | PD raised 50 ns after the opening (early) or 1 us after it (late), IN at 1.0, 1.15 and 1.3 V; meas.hold refers Cs to its value 20 ns after the opening; doc/hold.md at every corner and crossing (H1) |

Step, wake, source, supply, ripple_hold, skew, gate and hold place the ripple edges for ripple_hz = 100 kHz, the value of every locked corner.
