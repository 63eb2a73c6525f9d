* sardriverbuffer bench fixture: supplies, reference, input, PD and the SAR's sampling gate
* Each deck sets supply_start, supply_ramp and ripple_delay, drives insrc, pdsrc, phisrc and phibsrc,
* and instantiates the macro between the pins vdd, vss, in, out, pd and ibias.

* supply: DC (or a power-up ramp) plus the CPU's square ripple, through 1 ohm, metered at the pin
vsupply sup1 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
vripple sup2 sup1 pulse({-ripple_vpp/2} {ripple_vpp/2} {ripple_delay} 1n 1n {0.5/ripple_hz-1n} {1/ripple_hz})
rsupply sup2 vddf 1
vmeter_vdd vddf vdd 0
vss vss 0 0

* IBIAS: 10 uA from a PMOS mirror on its own rippled supply, metered at the pin
* 4/2: long, so the 10 uA moves little while the pin sits 0.58 to 0.70 V over the corners
vrefsupply ref1 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
vrefripple ref2 ref1 pulse({-ripple_vpp/2} {ripple_vpp/2} {ripple_delay} 1n 1n {0.5/ripple_hz-1n} {1/ripple_hz})
rrefsupply ref2 refvdd 1
xrefdiode refg refg refvdd refvdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrefmirror refo refg refvdd refvdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
iref refg 0 10u
vmeter_ibias refo ibias 0

* input and PD: real edges behind real impedances
rin insrc in 1k
rpd pdsrc pd 100

* SAR sampling gate: low-threshold transmission gate (R12), clocks through 100 ohm, 2 pF MIM
* n 10/0.15 and p 20/0.35 (twice the width for the pfet's mobility, 0.35 the lvt pfet's least length):
* under 1 kohm at every level, the plan's budget for the SAR's gate
.subckt sar_gate a b phi phib vdd vss
xn a phi b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xp a phib b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
.ends
rphi phisrc phi 100
rphib phibsrc phib 100
xgate out cs phi phib vdd vss sar_gate
* Cs: 31.5 um square, 2.0 pF at the MIM's typical 2 fF/um^2
xcs cs vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
