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
T {OUT to VSS in PD, never to IN (W2, W3); VSS, not VDD: the SAR's gate then holds Cs with its NMOS at Vgs = 0 (about 2 nA at ff_hot), where at VDD its low-threshold PMOS leaks 1.2 uA (that PMOS still leaks Cs at 1.62 V, 85 C and Cs = 1.3 V: README, Power-down); 1/0.5 sinks M6's last current while V1 rises; L = 0.5 for leakage while awake} 450 462 0 0 0.25 0.25 {}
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
