* sardriverbuffer output noise: .noise at Cs, switch closed, PD low, IN at 1.15 V through the fixture's 1 kohm
.include fixture.spice
.include ../cells/sardriverbuffer.spice

* Every kit device makes noise here (the core, the SAR gate's two lvt devices and the IBIAS mirror's two
* pfets; the MIM capacitors are noiseless), and so do the fixture's resistors, chiefly IN's 1 kohm (the
* 1 ohm supply resistors and the 100 ohm clock and PD resistors add next to nothing). Independent
* sources are noiseless, so the 10 uA reference behind the IBIAS mirror is ideal.
* The operating point takes the ripple source at its low level, so VDD is the corner's less half the ripple.
.param supply_start=1 supply_ramp=1n ripple_delay=1u

vinsrc insrc 0 dc 1.15 ac 1
vpdsrc pdsrc 0 0
vphisrc phisrc 0 {vdd}
vphibsrc phibsrc 0 0
xdut vdd vss in out pd ibias sardriverbuffer

* KLU refuses .noise: Sparse 1.3, which meas.noise checks in the log
.options sparse

.control
set noaskquit
set wr_singlescale
set wr_vecnames
noise v(cs) vinsrc dec 20 1k 1g

* integrated over the sweep, 1 kHz to 1 GHz
setplot noise2
let total = onoise_total*1e6
echo "out_noise_uv = $&total"

* density in V/sqrt(Hz), for meas.noise and the plot
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
