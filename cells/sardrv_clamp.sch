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
model=nfet_01v8_lvt
spiceprefix=X
}
N 280 530 280 510 {lab=OUT}
C {devices/lab_pin.sym} 280 510 0 1 {name=l9 sig_type=std_logic lab=OUT}
N 280 590 280 610 {lab=INP}
C {devices/lab_pin.sym} 280 610 0 1 {name=l10 sig_type=std_logic lab=INP}
N 240 560 220 560 {lab=PDX}
C {devices/lab_pin.sym} 220 560 0 0 {name=l11 sig_type=std_logic lab=PDX}
N 280 560 380 560 {lab=VSS}
C {devices/lab_pin.sym} 380 560 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {OUT held at INP in PD; low threshold for 1.0-1.3 V on 1.62 V} 450 552 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 720 0 0 {name=MT2
W=4
L=0.35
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
N 280 690 280 670 {lab=INP}
C {devices/lab_pin.sym} 280 670 0 1 {name=l13 sig_type=std_logic lab=INP}
N 280 750 280 770 {lab=OUT}
C {devices/lab_pin.sym} 280 770 0 1 {name=l14 sig_type=std_logic lab=OUT}
N 240 720 220 720 {lab=PDXB}
C {devices/lab_pin.sym} 220 720 0 0 {name=l15 sig_type=std_logic lab=PDXB}
N 280 720 380 720 {lab=VDD}
C {devices/lab_pin.sym} 380 720 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {p side of the same gate} 450 712 0 0 0.25 0.25 {}
