v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=V1}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VZ}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=PDX}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=PDXB}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=NB}
T {power-down pull-ups} 200 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 150 0 0 {name=MS8
W=0.42
L=4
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
N 280 120 280 100 {lab=VDD}
C {devices/lab_pin.sym} 280 100 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 280 180 280 200 {lab=V1}
C {devices/lab_pin.sym} 280 200 0 1 {name=l2 sig_type=std_logic lab=V1}
N 240 150 220 150 {lab=PDXB}
C {devices/lab_pin.sym} 220 150 0 0 {name=l3 sig_type=std_logic lab=PDXB}
N 280 150 380 150 {lab=VDD}
C {devices/lab_pin.sym} 380 150 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {V1 to VDD in PD (M6 off); weak: V1 rises over ~1 us so Cc cannot kick OUT above VDD} 450 142 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 310 0 0 {name=MS9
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
model=pfet_01v8
spiceprefix=X
}
N 280 280 280 260 {lab=VDD}
C {devices/lab_pin.sym} 280 260 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 280 340 280 360 {lab=VZ}
C {devices/lab_pin.sym} 280 360 0 1 {name=l6 sig_type=std_logic lab=VZ}
N 240 310 220 310 {lab=PDXB}
C {devices/lab_pin.sym} 220 310 0 0 {name=l7 sig_type=std_logic lab=PDXB}
N 280 310 380 310 {lab=VDD}
C {devices/lab_pin.sym} 380 310 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {VZ to VDD in PD (R9); weak for the same reason, L = 2 so that Cc (2.6 pF) still reaches VDD within 2 us at ss_cold} 450 302 0 0 0.25 0.25 {}
T {output hold gate} 200 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 560 0 0 {name=MT1
W=8
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 280 530 280 510 {lab=OUT}
C {devices/lab_pin.sym} 280 510 0 1 {name=l9 sig_type=std_logic lab=OUT}
N 280 590 280 610 {lab=INP}
C {devices/lab_pin.sym} 280 610 0 1 {name=l10 sig_type=std_logic lab=INP}
N 240 560 220 560 {lab=HX}
C {devices/lab_pin.sym} 220 560 0 0 {name=l11 sig_type=std_logic lab=HX}
N 280 560 380 560 {lab=VSS}
C {devices/lab_pin.sym} 380 560 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {OUT held at INP in PD and until HX falls; low threshold for 1.0-1.3 V on 1.62 V; 8/0.5 so that Cc's wake current moves OUT little} 450 552 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 720 0 0 {name=MT2
W=16
L=0.35
nf=4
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
N 280 690 280 670 {lab=INP}
C {devices/lab_pin.sym} 280 670 0 1 {name=l13 sig_type=std_logic lab=INP}
N 280 750 280 770 {lab=OUT}
C {devices/lab_pin.sym} 280 770 0 1 {name=l14 sig_type=std_logic lab=OUT}
N 240 720 220 720 {lab=HXB}
C {devices/lab_pin.sym} 220 720 0 0 {name=l15 sig_type=std_logic lab=HXB}
N 280 720 380 720 {lab=VDD}
C {devices/lab_pin.sym} 380 720 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {p side of the same gate: twice MT1's width for the pfet's lower mobility; 0.35 um is the lvt pfet's least length} 450 712 0 0 0.25 0.25 {}
T {Cc's inner plate to V1 while OUT is held} 200 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 960 0 0 {name=MZ1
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
N 280 930 280 910 {lab=VZ}
C {devices/lab_pin.sym} 280 910 0 1 {name=l20 sig_type=std_logic lab=VZ}
N 280 990 280 1010 {lab=V1}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l21 sig_type=std_logic lab=V1}
N 240 960 220 960 {lab=HX}
C {devices/lab_pin.sym} 220 960 0 0 {name=l22 sig_type=std_logic lab=HX}
N 280 960 380 960 {lab=VSS}
C {devices/lab_pin.sym} 380 960 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {VZ follows V1 at wake, so that Cc's charge moves while OUT is held at INP; n side for V1 at ss_cold (0.68 V); 4/0.15 is under about 1 kohm (square-law estimate), so Cc's 2.6 pF follows V1 within a few ns, well inside the 85 ns hold} 450 952 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1120 0 0 {name=MZ2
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
model=pfet_01v8
spiceprefix=X
}
N 280 1090 280 1070 {lab=V1}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l24 sig_type=std_logic lab=V1}
N 280 1150 280 1170 {lab=VZ}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l25 sig_type=std_logic lab=VZ}
N 240 1120 220 1120 {lab=HXB}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l26 sig_type=std_logic lab=HXB}
N 280 1120 380 1120 {lab=VDD}
C {devices/lab_pin.sym} 380 1120 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {p side of the same gate, for V1 near VDD; the same 4/0.15 as MZ1} 450 1112 0 0 0.25 0.25 {}
T {hold release delay} 200 1230 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1340 0 0 {name=MD1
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
model=pfet_01v8
spiceprefix=X
}
N 280 1310 280 1290 {lab=VDD}
C {devices/lab_pin.sym} 280 1290 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 280 1370 280 1390 {lab=DL}
C {devices/lab_pin.sym} 280 1390 0 1 {name=l29 sig_type=std_logic lab=DL}
N 240 1340 220 1340 {lab=PDXB}
C {devices/lab_pin.sym} 220 1340 0 0 {name=l30 sig_type=std_logic lab=PDXB}
N 280 1340 380 1340 {lab=VDD}
C {devices/lab_pin.sym} 380 1340 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {DL to VDD as soon as PD rises: the hold gate closes at once; least size: it charges only DL's 60 fF} 450 1332 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1500 0 0 {name=MD2
W=2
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
N 280 1470 280 1450 {lab=DL}
C {devices/lab_pin.sym} 280 1450 0 1 {name=l32 sig_type=std_logic lab=DL}
N 280 1530 280 1550 {lab=VSS}
C {devices/lab_pin.sym} 280 1550 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 240 1500 220 1500 {lab=NB}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l34 sig_type=std_logic lab=NB}
N 280 1500 380 1500 {lab=VSS}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {1.25 uA from NB (MB is 16/1 at 10 uA): the delay starts when the bias does, so it tracks V1's settling} 450 1492 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1660 0 0 {name=MD3
W=2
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
N 280 1630 280 1610 {lab=VSS}
C {devices/lab_pin.sym} 280 1610 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 280 1690 280 1710 {lab=VSS}
C {devices/lab_pin.sym} 280 1710 0 1 {name=l37 sig_type=std_logic lab=VSS}
N 240 1660 220 1660 {lab=DL}
C {devices/lab_pin.sym} 220 1660 0 0 {name=l38 sig_type=std_logic lab=DL}
N 280 1660 380 1660 {lab=VSS}
C {devices/lab_pin.sym} 380 1660 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {MOS capacitor, about 35 fF (DL's wiring adds about 25 fF), inverted while DL is above 0.5 V: HX falls 85 to 145 ns after PD (ff_hot to ss_cold)} 450 1652 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1820 0 0 {name=MD4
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
N 280 1790 280 1770 {lab=HXB}
C {devices/lab_pin.sym} 280 1770 0 1 {name=l40 sig_type=std_logic lab=HXB}
N 280 1850 280 1870 {lab=VSS}
C {devices/lab_pin.sym} 280 1870 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 240 1820 220 1820 {lab=DL}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l42 sig_type=std_logic lab=DL}
N 280 1820 380 1820 {lab=VSS}
C {devices/lab_pin.sym} 380 1820 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {inverter on DL; L = 0.5 keeps its leakage low at ff_hot, as in the PD buffer} 450 1812 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1980 0 0 {name=MD5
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
N 280 1950 280 1930 {lab=VDD}
C {devices/lab_pin.sym} 280 1930 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 280 2010 280 2030 {lab=HXB}
C {devices/lab_pin.sym} 280 2030 0 1 {name=l45 sig_type=std_logic lab=HXB}
N 240 1980 220 1980 {lab=DL}
C {devices/lab_pin.sym} 220 1980 0 0 {name=l46 sig_type=std_logic lab=DL}
N 280 1980 380 1980 {lab=VDD}
C {devices/lab_pin.sym} 380 1980 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {inverter on DL; p twice n for balanced edges, L = 0.5 for leakage as MD4} 450 1972 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2140 0 0 {name=MD6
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
N 280 2110 280 2090 {lab=HX}
C {devices/lab_pin.sym} 280 2090 0 1 {name=l48 sig_type=std_logic lab=HX}
N 280 2170 280 2190 {lab=VSS}
C {devices/lab_pin.sym} 280 2190 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 240 2140 220 2140 {lab=HXB}
C {devices/lab_pin.sym} 220 2140 0 0 {name=l50 sig_type=std_logic lab=HXB}
N 280 2140 380 2140 {lab=VSS}
C {devices/lab_pin.sym} 380 2140 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {inverter on HXB; L = 0.5 for leakage as MD4} 450 2132 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2300 0 0 {name=MD7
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
N 280 2270 280 2250 {lab=VDD}
C {devices/lab_pin.sym} 280 2250 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 280 2330 280 2350 {lab=HX}
C {devices/lab_pin.sym} 280 2350 0 1 {name=l53 sig_type=std_logic lab=HX}
N 240 2300 220 2300 {lab=HXB}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l54 sig_type=std_logic lab=HXB}
N 280 2300 380 2300 {lab=VDD}
C {devices/lab_pin.sym} 380 2300 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {inverter on HXB; p twice n for balanced edges, L = 0.5 for leakage as MD4} 450 2292 0 0 0.25 0.25 {}
T {bias kick at wake} 200 2410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2520 0 0 {name=MK3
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
N 280 2490 280 2470 {lab=VDD}
C {devices/lab_pin.sym} 280 2470 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 280 2550 280 2570 {lab=BS}
C {devices/lab_pin.sym} 280 2570 0 1 {name=l57 sig_type=std_logic lab=BS}
N 240 2520 220 2520 {lab=PDX}
C {devices/lab_pin.sym} 220 2520 0 0 {name=l58 sig_type=std_logic lab=PDX}
N 280 2520 380 2520 {lab=VDD}
C {devices/lab_pin.sym} 380 2520 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {supply of the kick, off in PD; L = 0.5 keeps its leakage low at ff_hot} 450 2512 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2680 0 0 {name=MK4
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
N 280 2650 280 2630 {lab=BS}
C {devices/lab_pin.sym} 280 2630 0 1 {name=l60 sig_type=std_logic lab=BS}
N 280 2710 280 2730 {lab=NB}
C {devices/lab_pin.sym} 280 2730 0 1 {name=l61 sig_type=std_logic lab=NB}
N 240 2680 220 2680 {lab=BK}
C {devices/lab_pin.sym} 220 2680 0 0 {name=l62 sig_type=std_logic lab=BK}
N 280 2680 380 2680 {lab=VSS}
C {devices/lab_pin.sym} 380 2680 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {source follower into NB: charges the mirror gates (about 3 pF) in 11 to 30 ns instead of about 110 ns on IBIAS; 0.5 wide, because a stronger kick lets NB overshoot and M7 pull OUT further (2/0.5: 0.45 V against 0.27 V at ff_hot)} 450 2672 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2840 0 0 {name=MK1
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
N 280 2810 280 2790 {lab=BK}
C {devices/lab_pin.sym} 280 2790 0 1 {name=l64 sig_type=std_logic lab=BK}
N 280 2870 280 2890 {lab=VSS}
C {devices/lab_pin.sym} 280 2890 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 240 2840 220 2840 {lab=NB}
C {devices/lab_pin.sym} 220 2840 0 0 {name=l66 sig_type=std_logic lab=NB}
N 280 2840 380 2840 {lab=VSS}
C {devices/lab_pin.sym} 380 2840 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {pulls BK down, and ends the kick, as NB comes within a few mV of its level (8/1 carries MK2's current at less overdrive than MB)} 450 2832 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 3000 0 0 {name=MK2
W=0.42
L=8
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
N 280 2970 280 2950 {lab=VDD}
C {devices/lab_pin.sym} 280 2950 0 1 {name=l68 sig_type=std_logic lab=VDD}
N 280 3030 280 3050 {lab=BK}
C {devices/lab_pin.sym} 280 3050 0 1 {name=l69 sig_type=std_logic lab=BK}
N 240 3000 220 3000 {lab=HXB}
C {devices/lab_pin.sym} 220 3000 0 0 {name=l70 sig_type=std_logic lab=HXB}
N 280 3000 380 3000 {lab=VDD}
C {devices/lab_pin.sym} 380 3000 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {weak pull-up of BK while the hold gate is closed; off afterwards, so no current flows once awake} 450 2992 0 0 0.25 0.25 {}
