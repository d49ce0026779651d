* Route demonstration cells, one subcircuit for each route shape and option
* Each device is a tapped nfet of two or four fingers (W is the total width), with its body on vss.

* straight on met1, gate to gate
.subckt route_straight g d1 s1 d2 s2 vss
XM1 d1 g s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d2 g s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_straight

* straight on met3, with start and end cuts from met1
.subckt route_straight_cuts g d1 s1 d2 s2 vss
XM1 d1 g s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d2 g s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_straight_cuts

* straight on met2 between the source bars, filled with 2x1 cuts
.subckt route_straight_fillhcut s g1 d1 g2 d2 vss
XM1 d1 g1 s vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=4
XM2 d2 g2 s vss sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 nf=4
.ends route_straight_fillhcut

* straight on met2 between the body taps, filled with 1x2 cuts
.subckt route_straight_fillvcut vss g1 d1 s1 g2 d2 s2
XM1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2
XM2 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2
.ends route_straight_fillvcut

* left on met2: two drains in the left column to one in the right
.subckt route_left d g1 s1 g2 s2 g3 s3 vss
XM1 d g1 s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d g2 s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM3 d g3 s3 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_left

* right on met2: one drain in the left column to two in the right
.subckt route_right d g1 s1 g2 s2 g3 s3 vss
XM1 d g1 s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d g2 s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM3 d g3 s3 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_right

* vertical on met2 between stacked drains
.subckt route_vertical d g1 s1 g2 s2 vss
XM1 d g1 s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d g2 s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_vertical

* vertical with antenna: the trunk rises to met4
.subckt route_vertical_antenna d g1 s1 g2 s2 vss
XM1 d g1 s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d g2 s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_vertical_antenna
