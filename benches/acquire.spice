* sardriverbuffer acquisition: power-up, then duty-cycled acquisitions at 1.0, 1.15 and 1.3 V against long-track references
.include fixture.spice
.include ../cells/sardriverbuffer.spice
.include acquire_sequence.spice

* VDD ramps up from 0 in 1 us with PD low
.param supply_start=0 supply_ramp=1u

xdut vdd vss in out pd ibias sardriverbuffer

vstop stopnode 0 {sequence_end}
rstop stopnode 0 1meg

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let stop = v(stopnode)
set stop = $&stop
save insrc pd phi cs out
tran 0.1n $stop 0 5n
wrdata acquire.txt v(insrc) v(pd) v(phi) v(cs) v(out)
.endc
.end
