v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=PD}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=NB}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=PB}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=PDX}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=PDXB}
T {PD buffer: PD's rise delayed by RD CD, its fall fast, a Schmitt trigger after the RC node} 200 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 150 0 0 {name=MI2
W=8
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 120 280 100 {lab=VDD}
C {devices/lab_pin.sym} 280 100 0 1 {name=lp1 sig_type=std_logic lab=VDD}
N 280 180 280 200 {lab=PDA}
C {devices/lab_pin.sym} 280 200 0 1 {name=lp2 sig_type=std_logic lab=PDA}
N 240 150 220 150 {lab=PD}
C {devices/lab_pin.sym} 220 150 0 0 {name=lp3 sig_type=std_logic lab=PD}
N 280 150 380 150 {lab=VDD}
C {devices/lab_pin.sym} 380 150 0 1 {name=lp4 sig_type=std_logic lab=VDD}
T {PD low pulls PDA up directly: 8/0.5 charges CD past MI6/MI5's threshold in 2 to 5 ns, so the wake is not delayed; L = 0.5 for its leakage in PD} 450 142 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 310 0 0 {name=MI1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 280 280 260 {lab=PDR}
C {devices/lab_pin.sym} 280 260 0 1 {name=lp5 sig_type=std_logic lab=PDR}
N 280 340 280 360 {lab=VSS}
C {devices/lab_pin.sym} 280 360 0 1 {name=lp6 sig_type=std_logic lab=VSS}
N 240 310 220 310 {lab=PD}
C {devices/lab_pin.sym} 220 310 0 0 {name=lp7 sig_type=std_logic lab=PD}
N 280 310 380 310 {lab=VSS}
C {devices/lab_pin.sym} 380 310 0 1 {name=lp8 sig_type=std_logic lab=VSS}
T {PD high discharges PDA through RD; its on-resistance (about 3 kohm at ss_cold) is under a tenth of RD} 450 302 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 470 0 0 {name=RD
L=42
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 280 440 280 420 {lab=PDA}
C {devices/lab_pin.sym} 280 420 0 1 {name=lp9 sig_type=std_logic lab=PDA}
N 280 500 280 520 {lab=PDR}
C {devices/lab_pin.sym} 280 520 0 1 {name=lp10 sig_type=std_logic lab=PDR}
N 260 470 240 470 {lab=VSS}
C {devices/lab_pin.sym} 240 470 0 0 {name=lp11 sig_type=std_logic lab=VSS}
T {one straight 0.35 x 42 um high_po segment, 47 kohm at tt; the 0.35 um width's own model, as the layout extracts it; with CD, PD's rise reaches PDX 14.7 to 24.5 ns late on the extracted core over the corners and crossings, independent of IBIAS} 470 462 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 630 0 0 {name=CD model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
N 280 600 280 580 {lab=PDA}
C {devices/lab_pin.sym} 280 580 0 1 {name=lp12 sig_type=std_logic lab=PDA}
N 280 660 280 680 {lab=VSS}
C {devices/lab_pin.sym} 280 680 0 1 {name=lp13 sig_type=std_logic lab=VSS}
T {0.35 pF at tt, top plate PDA, bottom plate VSS; 13 um, where 16 um (0.52 pF) put the extracted delay at 31.5 ns at ss_cold with the drawn wiring on PDA (50 fF) and the switch lines} 470 622 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 790 0 0 {name=MI6
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 760 280 740 {lab=VDD}
C {devices/lab_pin.sym} 280 740 0 1 {name=lp14 sig_type=std_logic lab=VDD}
N 280 820 280 840 {lab=PDS}
C {devices/lab_pin.sym} 280 840 0 1 {name=lp15 sig_type=std_logic lab=PDS}
N 240 790 220 790 {lab=PDA}
C {devices/lab_pin.sym} 220 790 0 0 {name=lp16 sig_type=std_logic lab=PDA}
N 280 790 380 790 {lab=VDD}
C {devices/lab_pin.sym} 380 790 0 1 {name=lp17 sig_type=std_logic lab=VDD}
T {threshold of PDA: the lvt pfet against MI5 puts it at 0.45 to 0.55 VDD at every corner, so the delay stays near RC ln 2 whatever the thresholds; it conducts only while PDA ramps} 450 782 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 950 0 0 {name=MI5
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 920 280 900 {lab=PDS}
C {devices/lab_pin.sym} 280 900 0 1 {name=lp18 sig_type=std_logic lab=PDS}
N 280 980 280 1000 {lab=VSS}
C {devices/lab_pin.sym} 280 1000 0 1 {name=lp19 sig_type=std_logic lab=VSS}
N 240 950 220 950 {lab=PDA}
C {devices/lab_pin.sym} 220 950 0 0 {name=lp20 sig_type=std_logic lab=PDA}
N 280 950 380 950 {lab=VSS}
C {devices/lab_pin.sym} 380 950 0 1 {name=lp21 sig_type=std_logic lab=VSS}
T {MI6's nfet; L = 0.5 for its leakage in PD} 450 942 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1110 0 0 {name=MT1
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 1080 280 1060 {lab=VDD}
C {devices/lab_pin.sym} 280 1060 0 1 {name=lp22 sig_type=std_logic lab=VDD}
N 280 1140 280 1160 {lab=SX}
C {devices/lab_pin.sym} 280 1160 0 1 {name=lp23 sig_type=std_logic lab=SX}
N 240 1110 220 1110 {lab=PDS}
C {devices/lab_pin.sym} 220 1110 0 0 {name=lp24 sig_type=std_logic lab=PDS}
N 280 1110 380 1110 {lab=VDD}
C {devices/lab_pin.sym} 380 1110 0 1 {name=lp25 sig_type=std_logic lab=VDD}
T {Schmitt trigger, PDS to PDXB: stacks 4/0.5 and 2/0.5 drive PDXB's switch gates in about 1 ns} 450 1102 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1270 0 0 {name=MT2
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 1240 280 1220 {lab=SX}
C {devices/lab_pin.sym} 280 1220 0 1 {name=lp26 sig_type=std_logic lab=SX}
N 280 1300 280 1320 {lab=PDXB}
C {devices/lab_pin.sym} 280 1320 0 1 {name=lp27 sig_type=std_logic lab=PDXB}
N 240 1270 220 1270 {lab=PDS}
C {devices/lab_pin.sym} 220 1270 0 0 {name=lp28 sig_type=std_logic lab=PDS}
N 280 1270 380 1270 {lab=VDD}
C {devices/lab_pin.sym} 380 1270 0 1 {name=lp29 sig_type=std_logic lab=VDD}
T {second of the pull-up stack} 450 1262 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1430 0 0 {name=MT3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 1400 280 1380 {lab=PDXB}
C {devices/lab_pin.sym} 280 1380 0 1 {name=lp30 sig_type=std_logic lab=PDXB}
N 280 1460 280 1480 {lab=SY}
C {devices/lab_pin.sym} 280 1480 0 1 {name=lp31 sig_type=std_logic lab=SY}
N 240 1430 220 1430 {lab=PDS}
C {devices/lab_pin.sym} 220 1430 0 0 {name=lp32 sig_type=std_logic lab=PDS}
N 280 1430 380 1430 {lab=VSS}
C {devices/lab_pin.sym} 380 1430 0 1 {name=lp33 sig_type=std_logic lab=VSS}
T {pull-down stack} 450 1422 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1590 0 0 {name=MT4
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 1560 280 1540 {lab=SY}
C {devices/lab_pin.sym} 280 1540 0 1 {name=lp34 sig_type=std_logic lab=SY}
N 280 1620 280 1640 {lab=VSS}
C {devices/lab_pin.sym} 280 1640 0 1 {name=lp35 sig_type=std_logic lab=VSS}
N 240 1590 220 1590 {lab=PDS}
C {devices/lab_pin.sym} 220 1590 0 0 {name=lp36 sig_type=std_logic lab=PDS}
N 280 1590 380 1590 {lab=VSS}
C {devices/lab_pin.sym} 380 1590 0 1 {name=lp37 sig_type=std_logic lab=VSS}
T {second of the pull-down stack} 450 1582 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1750 0 0 {name=MT5
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 1720 280 1700 {lab=SX}
C {devices/lab_pin.sym} 280 1700 0 1 {name=lp38 sig_type=std_logic lab=SX}
N 280 1780 280 1800 {lab=VSS}
C {devices/lab_pin.sym} 280 1800 0 1 {name=lp39 sig_type=std_logic lab=VSS}
N 240 1750 220 1750 {lab=PDXB}
C {devices/lab_pin.sym} 220 1750 0 0 {name=lp40 sig_type=std_logic lab=PDXB}
N 280 1750 380 1750 {lab=VDD}
C {devices/lab_pin.sym} 380 1750 0 1 {name=lp41 sig_type=std_logic lab=VDD}
T {feedback: with MT6, about 0.4 V of hysteresis at PDS, so a 20 mV supply edge while PDA ramps does not toggle PDXB} 450 1742 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1910 0 0 {name=MT6
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 1880 280 1860 {lab=VDD}
C {devices/lab_pin.sym} 280 1860 0 1 {name=lp42 sig_type=std_logic lab=VDD}
N 280 1940 280 1960 {lab=SY}
C {devices/lab_pin.sym} 280 1960 0 1 {name=lp43 sig_type=std_logic lab=SY}
N 240 1910 220 1910 {lab=PDXB}
C {devices/lab_pin.sym} 220 1910 0 0 {name=lp44 sig_type=std_logic lab=PDXB}
N 280 1910 380 1910 {lab=VSS}
C {devices/lab_pin.sym} 380 1910 0 1 {name=lp45 sig_type=std_logic lab=VSS}
T {feedback of the pull-down stack} 450 1902 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2070 0 0 {name=MI4
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 280 2040 280 2020 {lab=VDD}
C {devices/lab_pin.sym} 280 2020 0 1 {name=lp46 sig_type=std_logic lab=VDD}
N 280 2100 280 2120 {lab=PDX}
C {devices/lab_pin.sym} 280 2120 0 1 {name=lp47 sig_type=std_logic lab=PDX}
N 240 2070 220 2070 {lab=PDXB}
C {devices/lab_pin.sym} 220 2070 0 0 {name=lp48 sig_type=std_logic lab=PDXB}
N 280 2070 380 2070 {lab=VDD}
C {devices/lab_pin.sym} 380 2070 0 1 {name=lp49 sig_type=std_logic lab=VDD}
T {PDXB to PDX; 2x for balanced edges} 450 2062 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2230 0 0 {name=MI3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 2200 280 2180 {lab=PDX}
C {devices/lab_pin.sym} 280 2180 0 1 {name=lp50 sig_type=std_logic lab=PDX}
N 280 2260 280 2280 {lab=VSS}
C {devices/lab_pin.sym} 280 2280 0 1 {name=lp51 sig_type=std_logic lab=VSS}
N 240 2230 220 2230 {lab=PDXB}
C {devices/lab_pin.sym} 220 2230 0 0 {name=lp52 sig_type=std_logic lab=PDXB}
N 280 2230 380 2230 {lab=VSS}
C {devices/lab_pin.sym} 380 2230 0 1 {name=lp53 sig_type=std_logic lab=VSS}
T {L = 0.5 for leakage, as the other PD buffer devices} 450 2222 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2390 0 0 {name=MSX
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 2360 280 2340 {lab=SX}
C {devices/lab_pin.sym} 280 2340 0 1 {name=lp54 sig_type=std_logic lab=SX}
N 280 2420 280 2440 {lab=VSS}
C {devices/lab_pin.sym} 280 2440 0 1 {name=lp55 sig_type=std_logic lab=VSS}
N 240 2390 220 2390 {lab=PDX}
C {devices/lab_pin.sym} 220 2390 0 0 {name=lp56 sig_type=std_logic lab=PDX}
N 280 2390 380 2390 {lab=VSS}
C {devices/lab_pin.sym} 380 2390 0 1 {name=lp57 sig_type=std_logic lab=VSS}
T {SX to VSS in PD: with the pull-up stack off, MT5 alone (a pfet to VSS) left SX to leakage, 0.18 V apart from the two starts after 2 us at ss_cold (extracted); 0.42/2, weak, so that MT1 and MT2 overcome it at PD's fall before PDX falls (0.42/1 stretched the fall to 19.5 ns at sf_cold)} 450 2382 0 0 0.25 0.25 {}
T {reference} 887 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 947 150 0 0 {name=MBP
W=32
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 967 120 967 100 {lab=VDD}
C {devices/lab_pin.sym} 967 100 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 967 180 967 200 {lab=PBD}
C {devices/lab_pin.sym} 967 200 0 1 {name=l18 sig_type=std_logic lab=PBD}
N 927 150 907 150 {lab=PB}
C {devices/lab_pin.sym} 907 150 0 0 {name=l19 sig_type=std_logic lab=PB}
N 967 150 1067 150 {lab=VDD}
C {devices/lab_pin.sym} 1067 150 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {5 uA} 959 92 0 1 0.25 0.25 {layer=5}
T {PB diode, 4/1 fingers: low Vdsat for the replica's Ir source (MPR copies it); its drain reaches PB through MSP} 1137 142 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 947 310 0 0 {name=MBN
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 967 280 967 260 {lab=PB}
C {devices/lab_pin.sym} 967 260 0 1 {name=l21 sig_type=std_logic lab=PB}
N 967 340 967 360 {lab=VSS}
C {devices/lab_pin.sym} 967 360 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 927 310 907 310 {lab=NB}
C {devices/lab_pin.sym} 907 310 0 0 {name=l23 sig_type=std_logic lab=NB}
N 967 310 1067 310 {lab=VSS}
C {devices/lab_pin.sym} 1067 310 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {5 uA} 959 252 0 1 0.25 0.25 {layer=5}
T {one unit, 5 uA into the PB diode} 1137 302 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 947 470 0 0 {name=MB
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 967 440 967 420 {lab=NB}
C {devices/lab_pin.sym} 967 420 0 1 {name=l25 sig_type=std_logic lab=NB}
N 967 500 967 520 {lab=VSS}
C {devices/lab_pin.sym} 967 520 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 927 470 907 470 {lab=NB}
C {devices/lab_pin.sym} 907 470 0 0 {name=l27 sig_type=std_logic lab=NB}
N 967 470 1067 470 {lab=VSS}
C {devices/lab_pin.sym} 1067 470 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {10 uA} 959 412 0 1 0.25 0.25 {layer=5}
T {NB diode: two 8/1 unit fingers at 5 uA each = 10 uA} 1137 462 0 0 0.25 0.25 {}
T {power-down switches} 887 580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 947 720 0 0 {name=MS1
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 967 690 967 670 {lab=IBIAS}
C {devices/lab_pin.sym} 967 670 0 1 {name=l29 sig_type=std_logic lab=IBIAS}
N 967 750 967 770 {lab=NB}
C {devices/lab_pin.sym} 967 770 0 1 {name=l30 sig_type=std_logic lab=NB}
N 927 720 907 720 {lab=PDXB}
C {devices/lab_pin.sym} 907 720 0 0 {name=l31 sig_type=std_logic lab=PDXB}
N 967 720 1067 720 {lab=VSS}
C {devices/lab_pin.sym} 1067 720 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {opens the IBIAS path in PD (pin goes to its source's compliance); 8 um so it stays a switch at ss_cold (Vgs 0.93 V)} 1137 712 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 947 880 0 0 {name=MS2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 967 850 967 830 {lab=NB}
C {devices/lab_pin.sym} 967 830 0 1 {name=l33 sig_type=std_logic lab=NB}
N 967 910 967 930 {lab=VSS}
C {devices/lab_pin.sym} 967 930 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 927 880 907 880 {lab=PDX}
C {devices/lab_pin.sym} 907 880 0 0 {name=l35 sig_type=std_logic lab=PDX}
N 967 880 1067 880 {lab=VSS}
C {devices/lab_pin.sym} 1067 880 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {NB to VSS in PD: every NB mirror off; least size: it holds a node and carries no current once NB is low} 1137 872 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 947 1040 0 0 {name=MS3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 967 1010 967 990 {lab=PB}
C {devices/lab_pin.sym} 967 990 0 1 {name=l37 sig_type=std_logic lab=PB}
N 967 1070 967 1090 {lab=VSS}
C {devices/lab_pin.sym} 967 1090 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 927 1040 907 1040 {lab=PDX}
C {devices/lab_pin.sym} 907 1040 0 0 {name=l39 sig_type=std_logic lab=PDX}
N 967 1040 1067 1040 {lab=VSS}
C {devices/lab_pin.sym} 1067 1040 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {PB to VSS in PD: the PB pfets (MBP, MPR, MST) sit fully on with no Vds, so at wake PB rises to its level in a few ns instead of being pulled down by 5 uA over 150 ns} 1137 1032 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 947 1200 0 0 {name=MSP
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 967 1170 967 1150 {lab=PBD}
C {devices/lab_pin.sym} 967 1150 0 1 {name=l41 sig_type=std_logic lab=PBD}
N 967 1230 967 1250 {lab=PB}
C {devices/lab_pin.sym} 967 1250 0 1 {name=l42 sig_type=std_logic lab=PB}
N 927 1200 907 1200 {lab=PDXB}
C {devices/lab_pin.sym} 907 1200 0 0 {name=l43 sig_type=std_logic lab=PDXB}
N 967 1200 1067 1200 {lab=VSS}
C {devices/lab_pin.sym} 1067 1200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {opens the PB diode in PD (MBP then holds PBD at VDD); in its drain, so its drop does not move the mirror; nfet so it conducts at PB = 0.7 V on 1.62 V (ss_cold)} 1137 1192 0 0 0.25 0.25 {}
