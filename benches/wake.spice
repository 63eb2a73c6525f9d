* sardriverbuffer wake-up: PD falls after 2.5 us and 3 us of sleep, IN at 1.0 V then 1.3 V, switch open
.include fixture.spice
.include ../cells/sardriverbuffer.spice

* Ripple edges at 2, 7, 12 us: the windows 3-4.4 us and 8-9.4 us hold none (R8).
.param supply_start=1 supply_ramp=1n ripple_delay=2u

vinsrc insrc 0 pwl(0 1.0 6u 1.0 6.001u 1.3)
vpdsrc pdsrc 0 pwl(0 0 0.5u 0 0.501u {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd} 8u {vdd} 8.001u 0)
vphisrc phisrc 0 0
vphibsrc phibsrc 0 {vdd}
* The core stands in the deck itself (INN tied to OUT), so that its inner nets keep their names once drawn.
xdut vdd vss in out out pd ibias sardrv_core

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save pdsrc pd out in vdd xdut.v1 xdut.vz xdut.xcomp.v1r xdut.xcomp.st xdut.xcomp.h
tran 0.1n 9.5u
* inner nets under short names, the same whether the core is the schematic or the extracted one
let v1r = v(xdut.xcomp.v1r)
let st = v(xdut.xcomp.st)
let h = v(xdut.xcomp.h)
let v1 = v(xdut.v1)
let vz = v(xdut.vz)
wrdata wake.txt v(pd) v(out) v(vdd) v1r st h v1 vz
.endc
.end
