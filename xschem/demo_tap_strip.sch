v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two pfet fingers on an n tap strip} 40 -400 0 0 0.5 0.5 {}
N 220 -250 220 -280 {lab=d}
N 220 -190 220 -160 {lab=s}
N 180 -220 160 -220 {lab=g}
N 220 -220 260 -220 {lab=vdd}
N 420 -250 420 -280 {lab=d}
N 420 -190 420 -160 {lab=s}
N 380 -220 360 -220 {lab=g}
N 420 -220 460 -220 {lab=vdd}
C {devices/ipin.sym} 60 -340 0 0 {name=p1 lab=g}
C {devices/iopin.sym} 40 -310 0 0 {name=p2 lab=s}
C {devices/iopin.sym} 40 -280 0 0 {name=p3 lab=d}
C {devices/iopin.sym} 40 -250 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=M1
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -220 0 0 {name=M2
W=0.84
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
C {devices/lab_pin.sym} 220 -280 0 0 {name=l1 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l2 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 160 -220 0 0 {name=l3 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 260 -220 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l5 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l6 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 360 -220 0 0 {name=l7 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 460 -220 0 1 {name=l8 sig_type=std_logic lab=vdd}
