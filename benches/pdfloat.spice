* sardriverbuffer power-down: every internal node from two starts (all at VSS, all at VDD), PD high for 2 us
.include fixture.spice
.include ../cells/sardriverbuffer.spice

.param supply_start=1 supply_ramp=1n ripple_delay=5u
.param start=0

vinsrc insrc 0 1.15
vpdsrc pdsrc 0 {vdd}
vphisrc phisrc 0 0
vphibsrc phibsrc 0 {vdd}
xdut vdd vss in out pd ibias sardriverbuffer

.ic v(xdut.xcore.nb)={start*vdd} v(xdut.xcore.pb)={start*vdd} v(xdut.xcore.pdx)={start*vdd} v(xdut.xcore.pdxb)={start*vdd}
.ic v(xdut.xcore.v1)={start*vdd} v(xdut.xcore.vz)={start*vdd} v(out)={start*vdd} v(ibias)={start*vdd}
.ic v(xdut.xcore.xpair.n1)={start*vdd} v(xdut.xcore.xpair.t)={start*vdd}
.ic v(xdut.xcore.xcomp.gz)={start*vdd} v(xdut.xcore.xcomp.v1r)={start*vdd}
.ic v(xdut.xcore.xcomp.h)={start*vdd} v(xdut.xcore.xcomp.hd)={start*vdd} v(xdut.xcore.xcomp.st)={start*vdd}

.control
set noaskquit
alterparam start = 0
reset
tran 1n 2u
let low = vector(15)
let low[0] = v(xdut.xcore.nb)[length(time)-1]
let low[1] = v(xdut.xcore.pb)[length(time)-1]
let low[2] = v(xdut.xcore.pdx)[length(time)-1]
let low[3] = v(xdut.xcore.pdxb)[length(time)-1]
let low[4] = v(xdut.xcore.v1)[length(time)-1]
let low[5] = v(xdut.xcore.vz)[length(time)-1]
let low[6] = v(out)[length(time)-1]
let low[7] = v(ibias)[length(time)-1]
let low[8] = v(xdut.xcore.xpair.n1)[length(time)-1]
let low[9] = v(xdut.xcore.xpair.t)[length(time)-1]
let low[10] = v(xdut.xcore.xcomp.gz)[length(time)-1]
let low[11] = v(xdut.xcore.xcomp.v1r)[length(time)-1]
let low[12] = v(xdut.xcore.xcomp.h)[length(time)-1]
let low[13] = v(xdut.xcore.xcomp.hd)[length(time)-1]
let low[14] = v(xdut.xcore.xcomp.st)[length(time)-1]
set low_run = $curplot
alterparam start = 1
reset
tran 1n 2u
let high = vector(15)
let high[0] = v(xdut.xcore.nb)[length(time)-1]
let high[1] = v(xdut.xcore.pb)[length(time)-1]
let high[2] = v(xdut.xcore.pdx)[length(time)-1]
let high[3] = v(xdut.xcore.pdxb)[length(time)-1]
let high[4] = v(xdut.xcore.v1)[length(time)-1]
let high[5] = v(xdut.xcore.vz)[length(time)-1]
let high[6] = v(out)[length(time)-1]
let high[7] = v(ibias)[length(time)-1]
let high[8] = v(xdut.xcore.xpair.n1)[length(time)-1]
let high[9] = v(xdut.xcore.xpair.t)[length(time)-1]
let high[10] = v(xdut.xcore.xcomp.gz)[length(time)-1]
let high[11] = v(xdut.xcore.xcomp.v1r)[length(time)-1]
let high[12] = v(xdut.xcore.xcomp.h)[length(time)-1]
let high[13] = v(xdut.xcore.xcomp.hd)[length(time)-1]
let high[14] = v(xdut.xcore.xcomp.st)[length(time)-1]
let apart = abs(high - {$low_run}.low)
print apart
let floating = mean(apart gt 0.01)*length(apart)
echo "nodes_floating = $&floating"
.endc
.end
