* sardriverbuffer on an MCU pin's source: IN through 10 kohm with 100 pF to VSS, steady, over both PD edges
.include fixture.spice
.include ../cells/sardriverbuffer.spice

* Ripple edges at 0, 5 and 10 us: the windows 2.5-4.9 us (PD falls) and 7.5-9.5 us (PD rises) hold none.
* Each level is its own run, so that IN starts at its source's level from the operating point.
.param supply_start=1 supply_ramp=1n ripple_delay=0

* the pin's filter: 9 kohm here and the fixture's 1 kohm, 100 pF at the pin
vsrc src 0 1.0
rsrc src insrc 9k
cfilter in 0 100p
vmeter_in in inpin 0

vpdsrc pdsrc 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0 7.5u 0 7.501u {vdd})
vphisrc phisrc 0 0
vphibsrc phibsrc 0 {vdd}
* The core stands in the deck itself (INN tied to OUT), so that its inner nets keep their names once drawn.
xdut vdd vss inpin out out pd ibias sardrv_core

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save src in out pd vmeter_in#branch
foreach level 1.0 1.15 1.3
  alter vsrc dc = $level
  tran 0.1n 9.6u
  * IN's deviation from its source, and the charge into the pin counted from each edge
  let dev = abs(v(in) - v(src))*1e3
  let ipin = i(vmeter_in)*1e6
  let q = integ(i(vmeter_in))*1e12
  meas tran qf0 find q at=2.5u
  meas tran qr0 find q at=7.5u
  let qfall = abs(q - qf0)
  let qrise = abs(q - qr0)
  let apin = abs(ipin)
  meas tran dfall max dev from=2.5u to=4.9u
  meas tran drise max dev from=7.5u to=9.5u
  meas tran cfall max qfall from=2.5u to=4.9u
  meas tran crise max qrise from=7.5u to=9.5u
  meas tran pfall max apin from=2.5u to=4.9u
  meas tran prise max apin from=7.5u to=9.5u
  echo "in_fall_dev_mv = $&dfall"
  echo "in_rise_dev_mv = $&drise"
  echo "in_fall_charge_pc = $&cfall"
  echo "in_rise_charge_pc = $&crise"
  echo "in_fall_peak_ua = $&pfall"
  echo "in_rise_peak_ua = $&prise"
  wrdata source_{$level}.txt v(pd) v(out) v(in) v(src)
end
.endc
.end
