v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three pfet fingers in series} 40 -460 0 0 0.5 0.5 {}
N 220 -330 220 -360 {lab=s}
N 220 -270 220 -230 {lab=n1}
N 220 -170 220 -130 {lab=n2}
N 220 -70 220 -40 {lab=d}
N 180 -300 160 -300 {lab=g}
N 220 -300 260 -300 {lab=vdd}
N 180 -200 160 -200 {lab=g}
N 220 -200 260 -200 {lab=vdd}
N 180 -100 160 -100 {lab=g}
N 220 -100 260 -100 {lab=vdd}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=g}
C {devices/iopin.sym} 40 -370 0 0 {name=p2 lab=s}
C {devices/iopin.sym} 40 -340 0 0 {name=p3 lab=d}
C {devices/iopin.sym} 40 -310 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3
W=0.42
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
C {devices/lab_pin.sym} 220 -360 0 0 {name=l1 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l3 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l4 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l5 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l7 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l9 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l10 sig_type=std_logic lab=vdd}
