v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=V1}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=NB}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=PDX}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=PDXB}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=WH}
T {mirror load} 200 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 150 0 0 {name=M3
W=368
L=0.22
nf=46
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
N 280 180 280 200 {lab=N1}
C {devices/lab_pin.sym} 280 200 0 1 {name=l2 sig_type=std_logic lab=N1}
N 240 150 220 150 {lab=N1}
C {devices/lab_pin.sym} 220 150 0 0 {name=l3 sig_type=std_logic lab=N1}
N 280 150 380 150 {lab=VDD}
C {devices/lab_pin.sym} 380 150 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {65 uA} 272 92 0 1 0.25 0.25 {layer=5}
T {standard pfet like M6, L and W set for Vsg3 = Vsg6: N1 tracks V1 over process and temperature, so M1 and M2 see equal Vds (window and PSRR at the sf crossings)} 450 142 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 310 0 0 {name=M4
W=368
L=0.22
nf=46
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
N 280 340 280 360 {lab=V1}
C {devices/lab_pin.sym} 280 360 0 1 {name=l6 sig_type=std_logic lab=V1}
N 240 310 220 310 {lab=N1}
C {devices/lab_pin.sym} 220 310 0 0 {name=l7 sig_type=std_logic lab=N1}
N 280 310 380 310 {lab=VDD}
C {devices/lab_pin.sym} 380 310 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {65 uA} 272 252 0 1 0.25 0.25 {layer=5}
T {mirror output, same as M3; W L = 81 um^2 for offset} 450 302 0 0 0.25 0.25 {}
T {input pair} 200 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 560 0 0 {name=M1
W=24
L=1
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
N 280 530 280 510 {lab=N1}
C {devices/lab_pin.sym} 280 510 0 1 {name=l9 sig_type=std_logic lab=N1}
N 280 590 280 610 {lab=T}
C {devices/lab_pin.sym} 280 610 0 1 {name=l10 sig_type=std_logic lab=T}
N 240 560 220 560 {lab=INN}
C {devices/lab_pin.sym} 220 560 0 0 {name=l11 sig_type=std_logic lab=INN}
N 280 560 380 560 {lab=VSS}
C {devices/lab_pin.sym} 380 560 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {65 uA} 272 502 0 1 0.25 0.25 {layer=5}
T {diode side; W/L 24 in 0.5 um fingers (narrow-width Vt): Vgs1 keeps the tail node 40 mV inside the window at the sf cold crossing, IN = 1.3 V} 450 552 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 720 0 0 {name=M2
W=24
L=1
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
N 280 690 280 670 {lab=V1}
C {devices/lab_pin.sym} 280 670 0 1 {name=l13 sig_type=std_logic lab=V1}
N 280 750 280 770 {lab=T}
C {devices/lab_pin.sym} 280 770 0 1 {name=l14 sig_type=std_logic lab=T}
N 240 720 220 720 {lab=INP}
C {devices/lab_pin.sym} 220 720 0 0 {name=l15 sig_type=std_logic lab=INP}
N 280 720 380 720 {lab=VSS}
C {devices/lab_pin.sym} 380 720 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {65 uA} 272 662 0 1 0.25 0.25 {layer=5}
T {same as M1; W L = 24 um^2 for offset} 450 712 0 0 0.25 0.25 {}
T {tail} 200 830 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 970 0 0 {name=M5
W=208
L=1
nf=26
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
N 280 940 280 920 {lab=T}
C {devices/lab_pin.sym} 280 920 0 1 {name=l17 sig_type=std_logic lab=T}
N 280 1000 280 1020 {lab=VSS}
C {devices/lab_pin.sym} 280 1020 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 240 970 220 970 {lab=NB}
C {devices/lab_pin.sym} 220 970 0 0 {name=l19 sig_type=std_logic lab=NB}
N 280 970 380 970 {lab=VSS}
C {devices/lab_pin.sym} 380 970 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {130 uA} 272 912 0 1 0.25 0.25 {layer=5}
T {26 units = 130 uA: lowers the tail node for the window at IN = 1.3 V and keeps the UGB at 28 MHz at ss_hot; saturated at T = 0.18 V (IN = 1.0 V, slow NMOS cold)} 450 962 0 0 0.25 0.25 {}
T {power-down switches} 1141 10 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1201 150 0 0 {name=MS4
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
N 1221 120 1221 100 {lab=VDD}
C {devices/lab_pin.sym} 1221 100 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 1221 180 1221 200 {lab=N1}
C {devices/lab_pin.sym} 1221 200 0 1 {name=l22 sig_type=std_logic lab=N1}
N 1181 150 1161 150 {lab=PDXB}
C {devices/lab_pin.sym} 1161 150 0 0 {name=l23 sig_type=std_logic lab=PDXB}
N 1221 150 1321 150 {lab=VDD}
C {devices/lab_pin.sym} 1321 150 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {mirror node to VDD in PD: M3, M4 off with no Vds; least size: it holds a node and carries no current} 1391 142 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1201 310 0 0 {name=MS5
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
N 1221 280 1221 260 {lab=VDD}
C {devices/lab_pin.sym} 1221 260 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 1221 340 1221 360 {lab=T}
C {devices/lab_pin.sym} 1221 360 0 1 {name=l26 sig_type=std_logic lab=T}
N 1181 310 1161 310 {lab=WH}
C {devices/lab_pin.sym} 1161 310 0 0 {name=l27 sig_type=std_logic lab=WH}
N 1221 310 1321 310 {lab=VDD}
C {devices/lab_pin.sym} 1321 310 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {tail node to VDD in PD and at wake until M6 conducts (WH low): holds T against NB's rise through M5's gate, which lifted it 0.4 V above VDD; weak: M5 overpowers it as the tail starts, and on PD entry it does not yank V1 up through M2} 1391 302 0 0 0.25 0.25 {}
T {charge cancelling dummy on INP (W4)} 1141 420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1201 560 0 0 {name=MDM
W=8
L=1
nf=8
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
N 1221 530 1221 510 {lab=SD}
C {devices/lab_pin.sym} 1221 510 0 1 {name=lw1 sig_type=std_logic lab=SD}
N 1221 590 1221 610 {lab=SD}
C {devices/lab_pin.sym} 1221 610 0 1 {name=lw2 sig_type=std_logic lab=SD}
N 1181 560 1161 560 {lab=INP}
C {devices/lab_pin.sym} 1161 560 0 0 {name=lw3 sig_type=std_logic lab=INP}
N 1221 560 1321 560 {lab=VSS}
C {devices/lab_pin.sym} 1321 560 0 1 {name=lw4 sig_type=std_logic lab=VSS}
T {gate only: channel on in sleep (SD at VSS), off awake (SD at VDD), so it gives back at wake what M2 takes and takes at PD entry what M2 gives back; 8 um^2 returns about 39 fC at tt, IN = 1.15 V (M2 moves 41 fC), 30 to 47 fC from 1.0 to 1.3 V} 1391 552 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1201 720 0 0 {name=MSD1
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
N 1221 690 1221 670 {lab=VDD}
C {devices/lab_pin.sym} 1221 670 0 1 {name=lw5 sig_type=std_logic lab=VDD}
N 1221 750 1221 770 {lab=SD}
C {devices/lab_pin.sym} 1221 770 0 1 {name=lw6 sig_type=std_logic lab=SD}
N 1181 720 1161 720 {lab=T}
C {devices/lab_pin.sym} 1161 720 0 0 {name=lw7 sig_type=std_logic lab=T}
N 1221 720 1321 720 {lab=VDD}
C {devices/lab_pin.sym} 1321 720 0 1 {name=lw8 sig_type=std_logic lab=VDD}
T {SD follows the tail node inverted: at wake it rises as T falls, when M2 forms its channel} 1391 712 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1201 880 0 0 {name=MSD2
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
N 1221 850 1221 830 {lab=SD}
C {devices/lab_pin.sym} 1221 830 0 1 {name=lw9 sig_type=std_logic lab=SD}
N 1221 910 1221 930 {lab=VSS}
C {devices/lab_pin.sym} 1221 930 0 1 {name=lw10 sig_type=std_logic lab=VSS}
N 1181 880 1161 880 {lab=PDX}
C {devices/lab_pin.sym} 1161 880 0 0 {name=lw11 sig_type=std_logic lab=PDX}
N 1221 880 1321 880 {lab=VSS}
C {devices/lab_pin.sym} 1321 880 0 1 {name=lw12 sig_type=std_logic lab=VSS}
T {SD to VSS in PD; 0.42/2 against MSD1, so that at PD entry SD falls as T rises, with M2's channel, not at PDX} 1391 872 0 0 0.25 0.25 {}
