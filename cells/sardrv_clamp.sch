v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=V1}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VZ}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=PDX}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=PDXB}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=WH}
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
T {V1 to VDD in PD (M6 off); weak (0.42/4): V1, and VZ with it through Mz, rise over about 1 us, so that Cc never lifts OUT while MO takes it down} 450 142 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 310 0 0 {name=MS9
W=0.42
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
N 280 280 280 260 {lab=VDD}
C {devices/lab_pin.sym} 280 260 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 280 340 280 360 {lab=VZ}
C {devices/lab_pin.sym} 280 360 0 1 {name=l6 sig_type=std_logic lab=VZ}
N 240 310 220 310 {lab=PDXB}
C {devices/lab_pin.sym} 220 310 0 0 {name=l7 sig_type=std_logic lab=PDXB}
N 280 310 380 310 {lab=VDD}
C {devices/lab_pin.sym} 380 310 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {VZ to VDD in PD (R9); Mz's body is V1, so VZ must follow V1 up; 0.42/0.5 charges Cc (2.6 pF, VDD across it in sleep) within 2 us at ss_cold, where 0.42/2 left VZ 33 mV short} 450 302 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 470 0 0 {name=MO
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
N 280 440 280 420 {lab=OUT}
C {devices/lab_pin.sym} 280 420 0 1 {name=l9 sig_type=std_logic lab=OUT}
N 280 500 280 520 {lab=VSS}
C {devices/lab_pin.sym} 280 520 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 240 470 220 470 {lab=PDX}
C {devices/lab_pin.sym} 220 470 0 0 {name=l11 sig_type=std_logic lab=PDX}
N 280 470 380 470 {lab=VSS}
C {devices/lab_pin.sym} 380 470 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {OUT to VSS in PD, never to IN (W2, W3); VSS, not VDD: the SAR's gate then holds Cs with its NMOS at Vgs = 0 (about 2 nA at ff_hot), where at VDD its low-threshold PMOS leaks 1.2 uA (that PMOS still leaks Cs at 1.62 V, 85 C and Cs = 1.3 V: doc/hold.md); 1/0.5 sinks M6's last current while V1 rises; L = 0.5 for leakage while awake} 450 462 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 630 0 0 {name=MZC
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 280 600 280 580 {lab=VZ}
C {devices/lab_pin.sym} 280 580 0 1 {name=l13 sig_type=std_logic lab=VZ}
N 280 660 280 680 {lab=V1}
C {devices/lab_pin.sym} 280 680 0 1 {name=l14 sig_type=std_logic lab=V1}
N 240 630 220 630 {lab=VZ}
C {devices/lab_pin.sym} 220 630 0 0 {name=l15 sig_type=std_logic lab=VZ}
N 280 630 380 630 {lab=VSS}
C {devices/lab_pin.sym} 380 630 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {VZ to V1 when VZ rises a threshold above it: at wake OUT rises from VSS faster than Mz (weak inversion, about 100 uA at most) carries Cc's current, and VZ would follow OUT 1.1 to 1.4 V above VDD (MS9's drain junction forward-biased); off while awake (|VZ - V1| is tens of mV), so Rz is Mz alone; lvt 8/0.15 keeps VZ within 0.15 V of VDD at ff_hot, where the body effect at V1 = 1.4 V is largest} 450 622 0 0 0.25 0.25 {}
T {sleep hold of OUT and its release at wake (H3)} 200 730 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 850 0 0 {name=MO2
W=32
L=0.15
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
N 280 820 280 800 {lab=OUT}
C {devices/lab_pin.sym} 280 800 0 1 {name=lh1 sig_type=std_logic lab=OUT}
N 280 880 280 900 {lab=VSS}
C {devices/lab_pin.sym} 280 900 0 1 {name=lh2 sig_type=std_logic lab=VSS}
N 240 850 220 850 {lab=G}
C {devices/lab_pin.sym} 220 850 0 0 {name=lh3 sig_type=std_logic lab=G}
N 280 850 380 850 {lab=VSS}
C {devices/lab_pin.sym} 380 850 0 1 {name=lh4 sig_type=std_logic lab=VSS}
T {OUT to VSS in sleep once MO has taken OUT down, and at wake until M6 conducts: 32/0.15 (about 50 ohm) holds OUT within 0.2 V while the SAR's gate dumps Cs into it (mA for a ns), so Cc does not lift VZ above VDD} 450 842 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1010 0 0 {name=MG1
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
N 280 980 280 960 {lab=VDD}
C {devices/lab_pin.sym} 280 960 0 1 {name=lh5 sig_type=std_logic lab=VDD}
N 280 1040 280 1060 {lab=G}
C {devices/lab_pin.sym} 280 1060 0 1 {name=lh6 sig_type=std_logic lab=G}
N 240 1010 220 1010 {lab=PDXB}
C {devices/lab_pin.sym} 220 1010 0 0 {name=lh7 sig_type=std_logic lab=PDXB}
N 280 1010 380 1010 {lab=VDD}
C {devices/lab_pin.sym} 380 1010 0 1 {name=lh8 sig_type=std_logic lab=VDD}
T {G's pull-up in PD; weak (0.42/8), so that MG3 holds G low until OUT is below about 0.3 V and MO2 does not hasten OUT's fall at PD entry} 450 1002 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1170 0 0 {name=MG3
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
N 280 1140 280 1120 {lab=G}
C {devices/lab_pin.sym} 280 1120 0 1 {name=lh9 sig_type=std_logic lab=G}
N 280 1200 280 1220 {lab=VSS}
C {devices/lab_pin.sym} 280 1220 0 1 {name=lh10 sig_type=std_logic lab=VSS}
N 240 1170 220 1170 {lab=OUT}
C {devices/lab_pin.sym} 220 1170 0 0 {name=lh11 sig_type=std_logic lab=OUT}
N 280 1170 380 1170 {lab=VSS}
C {devices/lab_pin.sym} 380 1170 0 1 {name=lh12 sig_type=std_logic lab=VSS}
T {G low while OUT is up: awake, and at PD entry until MO has taken OUT down} 450 1162 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1330 0 0 {name=MG2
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
N 280 1300 280 1280 {lab=G}
C {devices/lab_pin.sym} 280 1280 0 1 {name=lh13 sig_type=std_logic lab=G}
N 280 1360 280 1380 {lab=VSS}
C {devices/lab_pin.sym} 280 1380 0 1 {name=lh14 sig_type=std_logic lab=VSS}
N 240 1330 220 1330 {lab=WH}
C {devices/lab_pin.sym} 220 1330 0 0 {name=lh15 sig_type=std_logic lab=WH}
N 280 1330 380 1330 {lab=VSS}
C {devices/lab_pin.sym} 380 1330 0 1 {name=lh16 sig_type=std_logic lab=VSS}
T {G low once WH rises: MO2 lets go at wake when M6 conducts; G floats high between PD's fall and that} 450 1322 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1490 0 0 {name=MD1
W=8
L=0.18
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
N 280 1460 280 1440 {lab=VDD}
C {devices/lab_pin.sym} 280 1440 0 1 {name=lh17 sig_type=std_logic lab=VDD}
N 280 1520 280 1540 {lab=WH}
C {devices/lab_pin.sym} 280 1540 0 1 {name=lh18 sig_type=std_logic lab=WH}
N 240 1490 220 1490 {lab=V1}
C {devices/lab_pin.sym} 220 1490 0 0 {name=lh19 sig_type=std_logic lab=V1}
N 280 1490 380 1490 {lab=VDD}
C {devices/lab_pin.sym} 380 1490 0 1 {name=lh20 sig_type=std_logic lab=VDD}
T {WH high when V1 is down: a 1/48 copy of M6 at M6's own Vsg, so the hold ends when M6 carries some tens of uA; off in PD (V1 at VDD)} 450 1482 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1650 0 0 {name=MD2
W=0.42
L=16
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
N 280 1620 280 1600 {lab=WH}
C {devices/lab_pin.sym} 280 1600 0 1 {name=lh21 sig_type=std_logic lab=WH}
N 280 1680 280 1700 {lab=VSS}
C {devices/lab_pin.sym} 280 1700 0 1 {name=lh22 sig_type=std_logic lab=VSS}
N 240 1650 220 1650 {lab=G}
C {devices/lab_pin.sym} 220 1650 0 0 {name=lh23 sig_type=std_logic lab=G}
N 280 1650 380 1650 {lab=VSS}
C {devices/lab_pin.sym} 380 1650 0 1 {name=lh24 sig_type=std_logic lab=VSS}
T {WH's pull-down while G is high; 0.42/16 is what MD1 must overcome} 450 1642 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1810 0 0 {name=MD3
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
model=nfet_01v8
spiceprefix=X
}
N 280 1780 280 1760 {lab=WH}
C {devices/lab_pin.sym} 280 1760 0 1 {name=lh25 sig_type=std_logic lab=WH}
N 280 1840 280 1860 {lab=VSS}
C {devices/lab_pin.sym} 280 1860 0 1 {name=lh26 sig_type=std_logic lab=VSS}
N 240 1810 220 1810 {lab=PDX}
C {devices/lab_pin.sym} 220 1810 0 0 {name=lh27 sig_type=std_logic lab=PDX}
N 280 1810 380 1810 {lab=VSS}
C {devices/lab_pin.sym} 380 1810 0 1 {name=lh28 sig_type=std_logic lab=VSS}
T {WH low in PD once V1 is up, so that G can rise and MS5, MS6 hold T and GZ; off awake} 450 1802 0 0 0.25 0.25 {}
