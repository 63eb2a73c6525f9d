v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=V1}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=PB}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=PDX}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=PDXB}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=VZ}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=WH}
T {Miller capacitor} 200 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 150 0 0 {name=CC model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
N 260 120 260 100 {lab=VZ}
C {devices/lab_pin.sym} 260 100 0 1 {name=l1 sig_type=std_logic lab=VZ}
N 260 180 260 200 {lab=OUT}
C {devices/lab_pin.sym} 260 200 0 1 {name=l2 sig_type=std_logic lab=OUT}
T {Cc 2.6 pF: GBW = gm1/(2 pi Cc), 31 MHz at tt; top plate VZ, bottom (substrate side) OUT} 510 142 0 0 0.25 0.25 {}
T {nulling resistor} 200 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MZ
W=216
L=0.5
nf=48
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
N 280 370 280 350 {lab=V1}
C {devices/lab_pin.sym} 280 350 0 1 {name=l3 sig_type=std_logic lab=V1}
N 280 430 280 450 {lab=VZ}
C {devices/lab_pin.sym} 280 450 0 1 {name=l4 sig_type=std_logic lab=VZ}
N 240 400 220 400 {lab=GZ}
C {devices/lab_pin.sym} 220 400 0 0 {name=l5 sig_type=std_logic lab=GZ}
N 280 400 380 400 {lab=V1}
C {devices/lab_pin.sym} 380 400 0 1 {name=l6 sig_type=std_logic lab=V1}
T {Rz: triode at Vds = 0, gate from the replica; 216 um against Mzr's 20 sets Rz gm6 near 1.35 at tt, so the sf_hot crossing keeps 1.05 under mismatch; body V1, own p-well (R3)} 510 392 0 0 0.25 0.25 {}
T {Mz's p-well junction to its deep n-well at VDD (about 135 fF on V1, Mzr's about 30 fF on V1R) is in neither this schematic nor Magic's extraction; doc/design-notes.md gives its effect} 200 510 0 0 0.25 0.25 {}
T {replica} 1390 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 150 0 0 {name=MPR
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
N 1470 120 1470 100 {lab=VDD}
C {devices/lab_pin.sym} 1470 100 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 1470 180 1470 200 {lab=GZ}
C {devices/lab_pin.sym} 1470 200 0 1 {name=l14 sig_type=std_logic lab=GZ}
N 1430 150 1410 150 {lab=PB}
C {devices/lab_pin.sym} 1410 150 0 0 {name=l15 sig_type=std_logic lab=PB}
N 1470 150 1570 150 {lab=VDD}
C {devices/lab_pin.sym} 1570 150 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {5 uA} 1462 92 0 1 0.25 0.25 {layer=5}
T {Ir = 5 uA, copy of the PB diode; low Vdsat for the GZ headroom at ff_hot} 1640 142 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 310 0 0 {name=MZR
W=20
L=0.5
nf=4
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
N 1470 280 1470 260 {lab=GZ}
C {devices/lab_pin.sym} 1470 260 0 1 {name=l17 sig_type=std_logic lab=GZ}
N 1470 340 1470 360 {lab=V1R}
C {devices/lab_pin.sym} 1470 360 0 1 {name=l18 sig_type=std_logic lab=V1R}
N 1430 310 1410 310 {lab=GZ}
C {devices/lab_pin.sym} 1410 310 0 0 {name=l19 sig_type=std_logic lab=GZ}
N 1470 310 1570 310 {lab=V1R}
C {devices/lab_pin.sym} 1570 310 0 1 {name=l20 sig_type=std_logic lab=V1R}
T {5 uA} 1462 252 0 1 0.25 0.25 {layer=5}
T {Mz's diode copy (same L), Ir = 5 uA; weak inversion for GZ headroom at the hot corners (R2); body V1R, own p-well} 1640 302 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 470 0 0 {name=M6R
W=48
L=0.18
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
N 1470 440 1470 420 {lab=VDD}
C {devices/lab_pin.sym} 1470 420 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1470 500 1470 520 {lab=V1R}
C {devices/lab_pin.sym} 1470 520 0 1 {name=l22 sig_type=std_logic lab=V1R}
N 1430 470 1410 470 {lab=V1R}
C {devices/lab_pin.sym} 1410 470 0 0 {name=l23 sig_type=std_logic lab=V1R}
N 1470 470 1570 470 {lab=VDD}
C {devices/lab_pin.sym} 1570 470 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {18 uA (tt)} 1462 412 0 1 0.25 0.25 {layer=5}
T {replica of M6: 8 of its 64 fingers; the servo sets its current so that V1R = VDD - Vsg6 = V1} 1640 462 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 630 0 0 {name=M7RA
W=20
L=1
nf=4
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
N 1470 600 1470 580 {lab=V1R}
C {devices/lab_pin.sym} 1470 580 0 1 {name=l25 sig_type=std_logic lab=V1R}
N 1470 660 1470 680 {lab=VSS}
C {devices/lab_pin.sym} 1470 680 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1430 630 1410 630 {lab=NB}
C {devices/lab_pin.sym} 1410 630 0 0 {name=l27 sig_type=std_logic lab=NB}
N 1470 630 1570 630 {lab=VSS}
C {devices/lab_pin.sym} 1570 630 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {12.5 uA} 1462 572 0 1 0.25 0.25 {layer=5}
T {replica sink, fixed part on NB: 2.5 units, below the 15 uA that M6R + Ir need at the lightest corner, so V1R starts near V1 at wake with NB and the servo only trims} 1640 622 0 0 0.25 0.25 {}
T {power-down switches} 1390 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 880 0 0 {name=MS6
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
N 1470 850 1470 830 {lab=VDD}
C {devices/lab_pin.sym} 1470 830 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 1470 910 1470 930 {lab=GZ}
C {devices/lab_pin.sym} 1470 930 0 1 {name=l30 sig_type=std_logic lab=GZ}
N 1430 880 1410 880 {lab=WH}
C {devices/lab_pin.sym} 1410 880 0 0 {name=l31 sig_type=std_logic lab=WH}
N 1470 880 1570 880 {lab=VDD}
C {devices/lab_pin.sym} 1570 880 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {GZ held high in PD and at wake until M6 conducts (WH low): Mz stays on while V1 falls, so VZ comes down with V1 and Cs's charge landing on OUT finds VZ near V1 (H3); 1/0.15 holds GZ against Mz's gate coupling from V1's fall} 1640 872 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 1040 0 0 {name=MS7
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
N 1470 1010 1470 990 {lab=VDD}
C {devices/lab_pin.sym} 1470 990 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1470 1070 1470 1090 {lab=V1R}
C {devices/lab_pin.sym} 1470 1090 0 1 {name=l34 sig_type=std_logic lab=V1R}
N 1430 1040 1410 1040 {lab=PDXB}
C {devices/lab_pin.sym} 1410 1040 0 0 {name=l35 sig_type=std_logic lab=PDXB}
N 1470 1040 1570 1040 {lab=VDD}
C {devices/lab_pin.sym} 1570 1040 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {V1R to VDD in PD (R9); least size: it holds a node and carries no current} 1640 1032 0 0 0.25 0.25 {}
T {replica servo: holds V1R at V1, so M6's drain voltage does not shift Mz's gate drive} 2450 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2510 150 0 0 {name=MST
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
N 2530 120 2530 100 {lab=VDD}
C {devices/lab_pin.sym} 2530 100 0 1 {name=l100 sig_type=std_logic lab=VDD}
N 2530 180 2530 200 {lab=ST}
C {devices/lab_pin.sym} 2530 200 0 1 {name=l101 sig_type=std_logic lab=ST}
N 2490 150 2470 150 {lab=PB}
C {devices/lab_pin.sym} 2470 150 0 0 {name=l102 sig_type=std_logic lab=PB}
N 2530 150 2630 150 {lab=VDD}
C {devices/lab_pin.sym} 2630 150 0 1 {name=l103 sig_type=std_logic lab=VDD}
T {5 uA} 2522 92 0 1 0.25 0.25 {layer=5}
T {servo tail: 5 uA, copy of the PB diode} 2700 142 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2510 310 0 0 {name=MSA
W=32
L=2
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
N 2530 280 2530 260 {lab=ST}
C {devices/lab_pin.sym} 2530 260 0 1 {name=l104 sig_type=std_logic lab=ST}
N 2530 340 2530 360 {lab=H}
C {devices/lab_pin.sym} 2530 360 0 1 {name=l105 sig_type=std_logic lab=H}
N 2490 310 2470 310 {lab=V1}
C {devices/lab_pin.sym} 2470 310 0 0 {name=l106 sig_type=std_logic lab=V1}
N 2530 310 2630 310 {lab=ST}
C {devices/lab_pin.sym} 2630 310 0 1 {name=l107 sig_type=std_logic lab=ST}
T {2.5 uA} 2522 252 0 1 0.25 0.25 {layer=5}
T {senses V1; lvt keeps the pair on with V1 up to VDD - 0.5 V (ff_hot); 64 um^2 a device for matching (S1): offset sigma 1.8 mV, 5.1 mV at 8 um^2} 2700 302 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2510 470 0 0 {name=MSB
W=32
L=2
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
N 2530 440 2530 420 {lab=ST}
C {devices/lab_pin.sym} 2530 420 0 1 {name=l108 sig_type=std_logic lab=ST}
N 2530 500 2530 520 {lab=HD}
C {devices/lab_pin.sym} 2530 520 0 1 {name=l109 sig_type=std_logic lab=HD}
N 2490 470 2470 470 {lab=V1R}
C {devices/lab_pin.sym} 2470 470 0 0 {name=l110 sig_type=std_logic lab=V1R}
N 2530 470 2630 470 {lab=ST}
C {devices/lab_pin.sym} 2630 470 0 1 {name=l111 sig_type=std_logic lab=ST}
T {2.5 uA} 2522 412 0 1 0.25 0.25 {layer=5}
T {senses V1R; the same 32/2 as MSA, a separate instance so each draws its own mismatch} 2700 462 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2510 630 0 0 {name=MLA
W=8
L=4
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
N 2530 600 2530 580 {lab=HD}
C {devices/lab_pin.sym} 2530 580 0 1 {name=l112 sig_type=std_logic lab=HD}
N 2530 660 2530 680 {lab=VSS}
C {devices/lab_pin.sym} 2530 680 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 2490 630 2470 630 {lab=HD}
C {devices/lab_pin.sym} 2470 630 0 0 {name=l114 sig_type=std_logic lab=HD}
N 2530 630 2630 630 {lab=VSS}
C {devices/lab_pin.sym} 2630 630 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {mirror diode on the V1R side: V1R above V1 raises H; 32 um^2 at W/L = 2 keeps the mirror's share of the offset small at a mirror pole above 10 MHz} 2700 622 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2510 790 0 0 {name=MLB
W=8
L=4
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
N 2530 760 2530 740 {lab=H}
C {devices/lab_pin.sym} 2530 740 0 1 {name=l116 sig_type=std_logic lab=H}
N 2530 820 2530 840 {lab=VSS}
C {devices/lab_pin.sym} 2530 840 0 1 {name=l117 sig_type=std_logic lab=VSS}
N 2490 790 2470 790 {lab=HD}
C {devices/lab_pin.sym} 2470 790 0 0 {name=l118 sig_type=std_logic lab=HD}
N 2530 790 2630 790 {lab=VSS}
C {devices/lab_pin.sym} 2630 790 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {mirror output, the same 8/4 as MLA; H drives M7RB} 2700 782 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 1200 0 0 {name=MS10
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
N 1470 1170 1470 1150 {lab=H}
C {devices/lab_pin.sym} 1470 1150 0 1 {name=l120 sig_type=std_logic lab=H}
N 1470 1230 1470 1250 {lab=VSS}
C {devices/lab_pin.sym} 1470 1250 0 1 {name=l121 sig_type=std_logic lab=VSS}
N 1430 1200 1410 1200 {lab=PDX}
C {devices/lab_pin.sym} 1410 1200 0 0 {name=l122 sig_type=std_logic lab=PDX}
N 1470 1200 1570 1200 {lab=VSS}
C {devices/lab_pin.sym} 1570 1200 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {H to VSS in PD: M7RB off; least size: it holds a node and carries no current} 1640 1192 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 1360 0 0 {name=MS11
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
N 1470 1330 1470 1310 {lab=HD}
C {devices/lab_pin.sym} 1470 1310 0 1 {name=l124 sig_type=std_logic lab=HD}
N 1470 1390 1470 1410 {lab=VSS}
C {devices/lab_pin.sym} 1470 1410 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 1430 1360 1410 1360 {lab=PDX}
C {devices/lab_pin.sym} 1410 1360 0 0 {name=l126 sig_type=std_logic lab=PDX}
N 1470 1360 1570 1360 {lab=VSS}
C {devices/lab_pin.sym} 1570 1360 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {servo mirror node to VSS in PD (R9); least size: it holds a node and carries no current} 1640 1352 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 1520 0 0 {name=MS12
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
N 1470 1490 1470 1470 {lab=VDD}
C {devices/lab_pin.sym} 1470 1470 0 1 {name=l200 sig_type=std_logic lab=VDD}
N 1470 1550 1470 1570 {lab=ST}
C {devices/lab_pin.sym} 1470 1570 0 1 {name=l201 sig_type=std_logic lab=ST}
N 1430 1520 1410 1520 {lab=PDXB}
C {devices/lab_pin.sym} 1410 1520 0 0 {name=l202 sig_type=std_logic lab=PDXB}
N 1470 1520 1570 1520 {lab=VDD}
C {devices/lab_pin.sym} 1570 1520 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {servo tail node to VDD in PD: at wake ST only falls, following V1 down, so it can neither leave the rails nor kick V1R above VDD (S2); least size: it holds a node and carries no current} 1640 1512 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2510 950 0 0 {name=M7RB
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
N 2530 920 2530 900 {lab=V1R}
C {devices/lab_pin.sym} 2530 900 0 1 {name=l204 sig_type=std_logic lab=V1R}
N 2530 980 2530 1000 {lab=VSS}
C {devices/lab_pin.sym} 2530 1000 0 1 {name=l205 sig_type=std_logic lab=VSS}
N 2490 950 2470 950 {lab=H}
C {devices/lab_pin.sym} 2470 950 0 0 {name=l206 sig_type=std_logic lab=H}
N 2530 950 2630 950 {lab=VSS}
C {devices/lab_pin.sym} 2630 950 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {7.5 uA (tt)} 2522 892 0 1 0.25 0.25 {layer=5}
T {replica sink, servo part: 2 units; trims M7RA's fixed 12.5 uA to what M6R + Ir need (15 to 31 uA over the corners)} 2700 942 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2530 1110 0 0 {name=CH model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
N 2530 1080 2530 1060 {lab=H}
C {devices/lab_pin.sym} 2530 1060 0 1 {name=l208 sig_type=std_logic lab=H}
N 2530 1140 2530 1160 {lab=VSS}
C {devices/lab_pin.sym} 2530 1160 0 1 {name=l209 sig_type=std_logic lab=VSS}
T {servo's dominant pole at H, about 1.4 pF: the 64 um^2 pair on V1R and the 8/4 mirror put two poles near 20 to 50 MHz, and without it V1R overshot 50 % (servo bench, tt); 26 x 26 so that V1R slews slowly after wake and Mz's gate charge moves OUT by at most 0.6 mV (1.7 mV at 13 x 13, ss_cold)} 2700 1102 0 0 0.25 0.25 {}
