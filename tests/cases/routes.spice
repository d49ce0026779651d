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

* U left on met2: a trunk left of two stacked drains
.subckt route_u_left d g1 s1 g2 s2 vss
XM1 d g1 s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d g2 s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_u_left

* U right on met2: a trunk right of two stacked drains
.subckt route_u_right d g1 s1 g2 s2 vss
XM1 d g1 s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d g2 s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_u_right

* U top on met2: a bar above two gates side by side
.subckt route_u_top g d1 s1 d2 s2 vss
XM1 d1 g s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d2 g s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_u_top

* U bottom on met2: a bar below two sources side by side
.subckt route_u_bottom s g1 d1 g2 d2 vss
XM1 d1 g1 s vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d2 g2 s vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_u_bottom

* strap on met2: the first gate strapped along x to two more
.subckt route_strap g d1 s1 d2 s2 d3 s3 vss
XM1 d1 g s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d2 g s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM3 d3 g s3 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_strap

* vertical strap on met2: the first drain strapped up through two more
.subckt route_strap_vertical d g1 s1 g2 s2 g3 s3 vss
XM1 d g1 s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d g2 s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM3 d g3 s3 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_strap_vertical

* trunk and branch: met2 trunk, met3 branches, each the only link of its drain
.subckt route_trunk_branch d g1 s1 g2 s2 g3 s3 vss
XM1 d g1 s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d g2 s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM3 d g3 s3 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_trunk_branch


* trunk and branch to 16 gates at the bitcell's column pitch of 5.1 um
.subckt route_trunk_branch_16 g d0 s0 d1 s1 d2 s2 d3 s3 d4 s4 d5 s5
+ d6 s6 d7 s7 d8 s8 d9 s9 d10 s10 d11 s11
+ d12 s12 d13 s13 d14 s14 d15 s15 vss
XM0 d0 g s0 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM1 d1 g s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM2 d2 g s2 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM3 d3 g s3 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM4 d4 g s4 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM5 d5 g s5 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM6 d6 g s6 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM7 d7 g s7 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM8 d8 g s8 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM9 d9 g s9 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM10 d10 g s10 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM11 d11 g s11 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM12 d12 g s12 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM13 d13 g s13 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM14 d14 g s14 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
XM15 d15 g s15 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
.ends route_trunk_branch_16
