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
T {PD buffer} 200 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 150 0 0 {name=MI2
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
N 280 120 280 100 {lab=VDD}
C {devices/lab_pin.sym} 280 100 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 280 180 280 200 {lab=PDXB}
C {devices/lab_pin.sym} 280 200 0 1 {name=l2 sig_type=std_logic lab=PDXB}
N 240 150 220 150 {lab=PD}
C {devices/lab_pin.sym} 220 150 0 0 {name=l3 sig_type=std_logic lab=PD}
N 280 150 380 150 {lab=VDD}
C {devices/lab_pin.sym} 380 150 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {2x for balanced edges, L = 0.5 for leakage} 450 142 0 0 0.25 0.25 {}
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
N 280 280 280 260 {lab=PDXB}
C {devices/lab_pin.sym} 280 260 0 1 {name=l5 sig_type=std_logic lab=PDXB}
N 280 340 280 360 {lab=VSS}
C {devices/lab_pin.sym} 280 360 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 240 310 220 310 {lab=PD}
C {devices/lab_pin.sym} 220 310 0 0 {name=l7 sig_type=std_logic lab=PD}
N 280 310 380 310 {lab=VSS}
C {devices/lab_pin.sym} 380 310 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input inverter; L = 0.5: the off pfet of a 0.15 um inverter leaks about 100 nA at ff_hot} 450 302 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 470 0 0 {name=MI4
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
N 280 440 280 420 {lab=VDD}
C {devices/lab_pin.sym} 280 420 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 280 500 280 520 {lab=PDX}
C {devices/lab_pin.sym} 280 520 0 1 {name=l10 sig_type=std_logic lab=PDX}
N 240 470 220 470 {lab=PDXB}
C {devices/lab_pin.sym} 220 470 0 0 {name=l11 sig_type=std_logic lab=PDXB}
N 280 470 380 470 {lab=VDD}
C {devices/lab_pin.sym} 380 470 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {2x for balanced edges} 450 462 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 630 0 0 {name=MI3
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
N 280 600 280 580 {lab=PDX}
C {devices/lab_pin.sym} 280 580 0 1 {name=l13 sig_type=std_logic lab=PDX}
N 280 660 280 680 {lab=VSS}
C {devices/lab_pin.sym} 280 680 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 240 630 220 630 {lab=PDXB}
C {devices/lab_pin.sym} 220 630 0 0 {name=l15 sig_type=std_logic lab=PDXB}
N 280 630 380 630 {lab=VSS}
C {devices/lab_pin.sym} 380 630 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {second inverter; L = 0.5 for leakage, as MI1} 450 622 0 0 0.25 0.25 {}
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
