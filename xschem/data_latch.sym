v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=latch_enable_b dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {d} -55 -26 0 0 0.2 0.2 {}
T {latch_enable_b} -55 14 0 0 0.2 0.2 {}
T {q} 55 -26 0 1 0.2 0.2 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
T {vss} 4 44 0 0 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.2 0.2 {hcenter=true}
T {@name} 62 -76 0 0 0.2 0.2 {}
