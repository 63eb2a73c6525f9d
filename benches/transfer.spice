* sardriverbuffer static transfer: OUT - IN with IN swept from 1.0 to 1.3 V, switch closed, PD low
.include fixture.spice
.include ../cells/sardriverbuffer.spice

* A DC sweep takes the ripple at its first (low) level, so VDD is the corner's less half the ripple
* (10 mV below it, less the drop on the fixture's 1 ohm).
.param supply_start=1 supply_ramp=1n ripple_delay=1u

vinsrc insrc 0 1.15
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {vdd}
vphibsrc phibsrc 0 0
xdut vdd vss in out pd ibias sardriverbuffer

* 31 points, 10 mV apart
.control
set noaskquit
set wr_singlescale
set wr_vecnames
dc vinsrc 1.0 1.3 0.01
wrdata transfer.txt v(in) v(out) v(vdd)
.endc
.end
