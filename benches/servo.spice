* sardriverbuffer servo loop: a small current step into the servo's node H, read as V1R's overshoot, IN at 1.0, 1.15, 1.3 V
.include fixture.spice
.include ../cells/sardriverbuffer.spice

* Ripple edges at 0.5, 5.5, 10.5 us: the window 1-4 us holds none.
.param supply_start=1 supply_ramp=1n ripple_delay=0.5u
.param level=1.15

vinsrc insrc 0 {level}
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {vdd}
vphibsrc phibsrc 0 0
* The core stands in the deck itself (INN tied to OUT), so that H keeps its name once the core is drawn.
xdut vdd vss in out out pd ibias sardrv_core

* 100 nA into H (4 % of a servo pair current) from 2 to 3 us, 1 ns edges: V1R moves by about 3 mV
istep 0 xdut.xcomp.h pulse(0 100n 2u 1n 1n 1u 10u)

.options reltol=1e-5
.control
set noaskquit
foreach level 1.0 1.15 1.3
  alterparam level = $level
  reset
  save xdut.xcomp.v1r
  tran 0.1n 4u
  linearize v(xdut.xcomp.v1r)
  let v1r = v(xdut.xcomp.v1r)
  let last = length(v1r) - 1
  * samples every 0.1 ns from 0 to 4 us: index = time/0.1 ns
  let before = mean(v1r[18000,20000])
  let stepped = mean(v1r[28000,30000])
  let after = mean(v1r[38000,last])
  let high_on = maximum(v1r[20000,30000])
  let low_on = minimum(v1r[20000,30000])
  let high_off = maximum(v1r[30000,last])
  let low_off = minimum(v1r[30000,last])
  * overshoot past the new level, in the step's own direction, for the step on and the step off
  let rise = stepped - before
  let over_on = 100*((rise gt 0)*(high_on - stepped) + (rise lt 0)*(stepped - low_on))/abs(rise)
  let fall = after - stepped
  let over_off = 100*((fall gt 0)*(high_off - after) + (fall lt 0)*(after - low_off))/abs(fall)
  let shift_mv = 1e3*rise
  * the level read 0.8 us after each edge must have settled: its move over the 0.2 us before, in % of the step
  let drift_on = 100*abs(mean(v1r[26000,28000]) - stepped)/abs(rise)
  let drift_off = 100*abs(mean(v1r[36000,38000]) - after)/abs(fall)
  echo "servo_drift_pct = $&drift_on"
  echo "servo_drift_pct = $&drift_off"
  echo "servo_shift_mv = $&shift_mv"
  echo "servo_overshoot_pct = $&over_on"
  echo "servo_overshoot_pct = $&over_off"
end
.endc
.end
