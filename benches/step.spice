* sardriverbuffer step: 0.3 V input steps, both signs, settling at the sampling capacitor, switch closed
.include fixture.spice
.include ../cells/sardriverbuffer.spice

* Ripple edges at 0.5, 5.5, 10.5 us: the windows 1-2.5 us and 3-4.5 us hold none (R8).
.param supply_start=1 supply_ramp=1n ripple_delay=0.5u

vinsrc insrc 0 pwl(0 1.0 1u 1.0 1.001u 1.3 3u 1.3 3.001u 1.0)
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {vdd}
vphibsrc phibsrc 0 0
xdut vdd vss in out pd ibias sardriverbuffer

* gate resistance check (R12): a copy of the fixture's gate, 10 uA through it at each input level
vcheck checka 0 1.15
xcheckgate checka checkb phi phib vdd vss sar_gate
icheck checkb 0 10u

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save insrc in out cs checka checkb
foreach level 1.0 1.15 1.3
  alter vcheck dc = $level
  op
  let ron = (v(checka) - v(checkb))/10u
  echo "gate_ohm = $&ron"
end
tran 0.1n 4.6u
wrdata step.txt v(insrc) v(cs)
.endc
.end
