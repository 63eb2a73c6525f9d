* sardriverbuffer supply current: active, then power-down, averaged over whole ripple periods at the pins
.include fixture.spice
.include ../cells/sardriverbuffer.spice

.param supply_start=1 supply_ramp=1n ripple_delay=1u
.param period={1/ripple_hz}

vinsrc insrc 0 1.15
vpdsrc pdsrc 0 pwl(0 0 {2.5*period} 0 {2.5*period+1n} {vdd})
vphisrc phisrc 0 {vdd}
vphibsrc phibsrc 0 0
xdut vdd vss in out pd ibias sardriverbuffer

* the ripple period, read by the control block
vperiod periodnode 0 {period}
rperiod periodnode 0 1meg

* PD rises at 2.5 periods; power-down current from 4 periods on, after the wake-down
.control
set noaskquit
op
let period = v(periodnode)
let p1 = period
let p2 = 2*period
let p4 = 4*period
let p5 = 5*period
set t1 = $&p1
set t2 = $&p2
set t4 = $&p4
set t5 = $&p5
save vmeter_vdd#branch vmeter_ibias#branch
tran 1n $t5
meas tran iq_avg avg i(vmeter_vdd) from=$t1 to=$t2
meas tran ipd_vdd_avg avg i(vmeter_vdd) from=$t4 to=$t5
meas tran ipd_ibias_avg avg i(vmeter_ibias) from=$t4 to=$t5
let iq = iq_avg*1e6
let ipd = (ipd_vdd_avg + ipd_ibias_avg)*1e9
echo "iq_ua = $&iq"
echo "ipd_na = $&ipd"
.endc
.end
