* sardriverbuffer supply ripple at the sampling capacitor: awake, IN held at 1.0, 1.15, 1.3 V, one rising and
* one falling ripple edge, each tracked for 2.5 us and then sampled as the acquire bench samples.
* It splits the difference that acquire sees between samples taken in the high half of the ripple and its
* references (all taken in the low half) into the buffer's own supply shift at Cs and the gate's pedestal.
.include fixture.spice
.include ../cells/sardriverbuffer.spice

* Ripple edges at 3 us (rises) and 8 us (falls) at the corners' 100 kHz.
* The gate tracks from 0, opens 2.5 us after each edge and at 2.5 us (VDD low), as acquire opens it half a
* half-period after an edge, and closes again 100 ns later; each held value is read 20 ns after an opening.
.param supply_start=1 supply_ramp=1n ripple_delay=3u
.param level=1.15

vinsrc insrc 0 {level}
vpdsrc pdsrc 0 0
vphisrc phisrc 0 pwl(0 {vdd} 2.5u {vdd} 2.5005u 0 2.6u 0 2.6005u {vdd} 5.5u {vdd} 5.5005u 0 5.6u 0 5.6005u {vdd}
+ 10.5u {vdd} 10.5005u 0)
vphibsrc phibsrc 0 pwl(0 0 2.5u 0 2.5005u {vdd} 2.6u {vdd} 2.6005u 0 5.5u 0 5.5005u {vdd} 5.6u {vdd} 5.6005u 0
+ 10.5u 0 10.5005u {vdd})
xdut vdd vss in out pd ibias sardriverbuffer

* tight tolerances: the figures are tens of microvolts
.options reltol=1e-5
.control
set noaskquit
set wr_singlescale
set wr_vecnames
foreach level 1.0 1.15 1.3
  alterparam level = $level
  reset
  save vdd cs
  tran 0.1n 10.6u 0 1n
  linearize
  * samples every 0.1 ns: index = time / 0.1 ns
  let cs = v(cs)
  let low_a = cs[25200]
  let high = cs[55200]
  let low_b = cs[105200]
  let vdd_low = mean(v(vdd)[20000,29000])
  let vdd_high = mean(v(vdd)[40000,54000])
  * tracked: Cs 0.1 us before each edge, 0.3 us after it and 2.4 us after it
  let rise_before = cs[29000]
  let rise_early = cs[33000]
  let rise_after = cs[54000]
  let fall_before = cs[79000]
  let fall_early = cs[83000]
  let fall_after = cs[104000]
  * shifts referred to VDD going up by one ripple step (the falling edge's sign turned over)
  let step_mv = 1e3*(vdd_high - vdd_low)
  let track_rise = 1e3*(rise_after - rise_before)
  let track_fall = 1e3*(fall_before - fall_after)
  let late_rise = 1e3*(rise_after - rise_early)
  let late_fall = 1e3*(fall_early - fall_after)
  let held = 1e3*(high - (low_a + low_b)/2)
  let pedestal = held - (track_rise + track_fall)/2
  echo "ripple_step_mv = $&step_mv"
  echo "level_v = $level"
  echo "track_shift_mv = $&track_rise"
  echo "track_shift_mv = $&track_fall"
  echo "late_drift_mv = $&late_rise"
  echo "late_drift_mv = $&late_fall"
  echo "held_shift_mv = $&held"
  echo "pedestal_shift_mv = $&pedestal"
  wrdata ripple_hold_$level v(vdd) v(cs)
end
.endc
.end
