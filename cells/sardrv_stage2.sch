v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=V1}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=NB}
T {second stage} 200 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 150 0 0 {name=M6
W=384
L=0.18
nf=64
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
N 280 180 280 200 {lab=OUT}
C {devices/lab_pin.sym} 280 200 0 1 {name=l2 sig_type=std_logic lab=OUT}
N 240 150 220 150 {lab=V1}
C {devices/lab_pin.sym} 220 150 0 0 {name=l3 sig_type=std_logic lab=V1}
N 280 150 380 150 {lab=VDD}
C {devices/lab_pin.sym} 380 150 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {120 uA} 272 92 0 1 0.25 0.25 {layer=5}
T {wide, short, at low current density: Vsg6 < 1.0 V at ss_cold for the V1 window (R1, R4); gm6 >= 2.7 GBW CL_eff} 450 142 0 0 0.25 0.25 {}
T {sink} 200 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M7
W=192
L=1
nf=24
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
N 280 370 280 350 {lab=OUT}
C {devices/lab_pin.sym} 280 350 0 1 {name=l5 sig_type=std_logic lab=OUT}
N 280 430 280 450 {lab=VSS}
C {devices/lab_pin.sym} 280 450 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 240 400 220 400 {lab=NB}
C {devices/lab_pin.sym} 220 400 0 0 {name=l7 sig_type=std_logic lab=NB}
N 280 400 380 400 {lab=VSS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {120 uA} 272 342 0 1 0.25 0.25 {layer=5}
T {24 units = 120 uA, L = 1 for output resistance} 450 392 0 0 0.25 0.25 {}
