* sardriverbuffer offset: OUT - IN at IN = 1.15 V, one value a sample
.include fixture.spice
.include ../cells/sardriverbuffer.spice

.param supply_start=1 supply_ramp=1n ripple_delay=1u

vinsrc insrc 0 1.15
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {vdd}
vphibsrc phibsrc 0 0
xdut vdd vss in out pd ibias sardriverbuffer

.control
set noaskquit
op
let vos = (v(out) - v(in))*1e3
echo "vos_mv = $&vos"
.endc
.end
