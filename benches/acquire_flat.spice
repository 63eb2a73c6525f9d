* sardriverbuffer acquisition with a quiet supply: the acquire bench's sequence with the ripple set to zero,
* so that each sample differs from its reference only by the wake-up, the level change and the 250 ns track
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
* the corner's ripple amplitude, on VDD and on the IBIAS reference's supply, to zero
alterparam ripple_vpp = 0
reset
op
let stop = v(stopnode)
set stop = $&stop
save insrc pd phi cs out vdd
tran 0.1n $stop 0 5n
wrdata acquire_flat.txt v(insrc) v(pd) v(phi) v(cs) v(out) v(vdd)
.endc
.end
