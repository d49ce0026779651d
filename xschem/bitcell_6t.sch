v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T SRAM bitcell} 360 -480 0 0 0.5 0.5 {}
N 220 -250 220 -280 {lab=bl}
N 220 -190 220 -160 {lab=q}
N 180 -220 160 -220 {lab=wl}
N 220 -220 260 -220 {lab=vss}
N 820 -250 820 -280 {lab=blb}
N 820 -190 820 -160 {lab=qb}
N 860 -220 880 -220 {lab=wl}
N 820 -220 780 -220 {lab=vss}
N 420 -270 420 -220 {lab=q}
N 420 -220 420 -170 {lab=q}
N 420 -220 480 -220 {lab=q}
N 380 -300 380 -220 {lab=qb}
N 380 -220 380 -140 {lab=qb}
N 380 -220 340 -220 {lab=qb}
N 420 -330 420 -360 {lab=vdd}
N 420 -300 460 -300 {lab=vdd}
N 420 -110 420 -80 {lab=vss}
N 420 -140 460 -140 {lab=vss}
N 620 -270 620 -220 {lab=qb}
N 620 -220 620 -170 {lab=qb}
N 620 -220 560 -220 {lab=qb}
N 660 -300 660 -220 {lab=q}
N 660 -220 660 -140 {lab=q}
N 660 -220 700 -220 {lab=q}
N 620 -330 620 -360 {lab=vdd}
N 620 -300 580 -300 {lab=vdd}
N 620 -110 620 -80 {lab=vss}
N 620 -140 580 -140 {lab=vss}
C {devices/iopin.sym} 40 -520 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} 40 -490 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} 60 -460 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} 40 -430 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -400 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=Mpgl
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 840 -220 0 1 {name=Mpgr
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Mpul
W=0.42
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 0 {name=Mpdl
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 -300 0 1 {name=Mpur
W=0.42
L=0.25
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
C {sky130_fd_pr/nfet_01v8.sym} 640 -140 0 1 {name=Mpdr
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l1 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l2 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 160 -220 0 0 {name=l3 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 260 -220 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l5 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l6 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 880 -220 0 1 {name=l7 sig_type=std_logic lab=wl}
C {devices/lab_pin.sym} 780 -220 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -220 0 1 {name=l9 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 340 -220 0 0 {name=l10 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -140 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -220 0 0 {name=l15 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l16 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l20 sig_type=std_logic lab=vss}
