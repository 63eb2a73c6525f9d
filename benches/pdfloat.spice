* sardriverbuffer power-down: every internal node from two starts (all at VSS, all at VDD), PD high for 2 us
.include fixture.spice
.include ../cells/sardriverbuffer.spice

.param supply_start=1 supply_ramp=1n ripple_delay=5u
.param start=0

vinsrc insrc 0 1.15
vpdsrc pdsrc 0 {vdd}
vphisrc phisrc 0 0
vphibsrc phibsrc 0 {vdd}
* The core stands in the deck itself (INN tied to OUT), so that its inner nets keep their names once drawn.
xdut vdd vss in out out pd ibias sardrv_core

.ic v(xdut.nb)={start*vdd} v(xdut.pb)={start*vdd} v(xdut.pdx)={start*vdd} v(xdut.pdxb)={start*vdd}
.ic v(xdut.v1)={start*vdd} v(xdut.vz)={start*vdd} v(out)={start*vdd} v(ibias)={start*vdd}
.ic v(xdut.xpair.n1)={start*vdd} v(xdut.xpair.t)={start*vdd} v(xdut.xcomp.gz)={start*vdd}
.ic v(xdut.xcomp.v1r)={start*vdd} v(xdut.xcomp.h)={start*vdd} v(xdut.xcomp.hd)={start*vdd}
.ic v(xdut.xcomp.st)={start*vdd} v(xdut.xbias.pbd)={start*vdd} v(xdut.xbias.pda)={start*vdd}
.ic v(xdut.xbias.pdr)={start*vdd} v(xdut.xbias.pds)={start*vdd} v(xdut.xbias.sx)={start*vdd}
.ic v(xdut.xbias.sy)={start*vdd} v(xdut.xclamp.g)={start*vdd} v(xdut.wh)={start*vdd}
.ic v(xdut.xpair.sd)={start*vdd}
.control
set noaskquit
alterparam start = 0
reset
tran 1n 2u
let low = vector(24)
let low[0] = v(xdut.nb)[length(time)-1]
let low[1] = v(xdut.pb)[length(time)-1]
let low[2] = v(xdut.pdx)[length(time)-1]
let low[3] = v(xdut.pdxb)[length(time)-1]
let low[4] = v(xdut.v1)[length(time)-1]
let low[5] = v(xdut.vz)[length(time)-1]
let low[6] = v(out)[length(time)-1]
let low[7] = v(ibias)[length(time)-1]
let low[8] = v(xdut.xpair.n1)[length(time)-1]
let low[9] = v(xdut.xpair.t)[length(time)-1]
let low[10] = v(xdut.xcomp.gz)[length(time)-1]
let low[11] = v(xdut.xcomp.v1r)[length(time)-1]
let low[12] = v(xdut.xcomp.h)[length(time)-1]
let low[13] = v(xdut.xcomp.hd)[length(time)-1]
let low[14] = v(xdut.xcomp.st)[length(time)-1]
let low[15] = v(xdut.xbias.pbd)[length(time)-1]
let low[16] = v(xdut.xbias.pda)[length(time)-1]
let low[17] = v(xdut.xbias.pdr)[length(time)-1]
let low[18] = v(xdut.xbias.pds)[length(time)-1]
let low[19] = v(xdut.xbias.sx)[length(time)-1]
let low[20] = v(xdut.xbias.sy)[length(time)-1]
let low[21] = v(xdut.xclamp.g)[length(time)-1]
let low[22] = v(xdut.wh)[length(time)-1]
let low[23] = v(xdut.xpair.sd)[length(time)-1]
set low_run = $curplot
alterparam start = 1
reset
tran 1n 2u
let high = vector(24)
let high[0] = v(xdut.nb)[length(time)-1]
let high[1] = v(xdut.pb)[length(time)-1]
let high[2] = v(xdut.pdx)[length(time)-1]
let high[3] = v(xdut.pdxb)[length(time)-1]
let high[4] = v(xdut.v1)[length(time)-1]
let high[5] = v(xdut.vz)[length(time)-1]
let high[6] = v(out)[length(time)-1]
let high[7] = v(ibias)[length(time)-1]
let high[8] = v(xdut.xpair.n1)[length(time)-1]
let high[9] = v(xdut.xpair.t)[length(time)-1]
let high[10] = v(xdut.xcomp.gz)[length(time)-1]
let high[11] = v(xdut.xcomp.v1r)[length(time)-1]
let high[12] = v(xdut.xcomp.h)[length(time)-1]
let high[13] = v(xdut.xcomp.hd)[length(time)-1]
let high[14] = v(xdut.xcomp.st)[length(time)-1]
let high[15] = v(xdut.xbias.pbd)[length(time)-1]
let high[16] = v(xdut.xbias.pda)[length(time)-1]
let high[17] = v(xdut.xbias.pdr)[length(time)-1]
let high[18] = v(xdut.xbias.pds)[length(time)-1]
let high[19] = v(xdut.xbias.sx)[length(time)-1]
let high[20] = v(xdut.xbias.sy)[length(time)-1]
let high[21] = v(xdut.xclamp.g)[length(time)-1]
let high[22] = v(xdut.wh)[length(time)-1]
let high[23] = v(xdut.xpair.sd)[length(time)-1]
let apart = abs(high - {$low_run}.low)
print apart
let floating = mean(apart gt 0.01)*length(apart)
echo "nodes_floating = $&floating"
.endc
.end
