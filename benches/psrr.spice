* sardriverbuffer PSRR: AC on the supply, unity gain, switch closed, IN at 1.0, 1.15, 1.3 V
.include fixture.spice
.include ../cells/sardriverbuffer.spice

.param supply_start=1 supply_ramp=1n ripple_delay=1u
.param level=1.15

vinsrc insrc 0 {level}
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {vdd}
vphibsrc phibsrc 0 0
xdut vdd vss in out pd ibias sardriverbuffer

.control
set noaskquit
set wr_singlescale
set wr_vecnames
alterparam level = 1.0
reset
alter @vsupply[acmag] = 1
ac dec 20 1k 100meg
wrdata psrr_low.txt v(out) v(vdd)
alterparam level = 1.15
reset
alter @vsupply[acmag] = 1
ac dec 20 1k 100meg
wrdata psrr_mid.txt v(out) v(vdd)
alterparam level = 1.3
reset
alter @vsupply[acmag] = 1
ac dec 20 1k 100meg
wrdata psrr_high.txt v(out) v(vdd)
.endc
.end
