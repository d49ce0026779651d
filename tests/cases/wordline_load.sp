Word-line load of the extracted array, small signal and over a full swing
* Every cell holds a checkerboard (q = 1 where row + column is odd) with every
* bitline at vdd, as the row bench holds them. Rows 0 and 15 are measured: a 1 V AC
* source on the word line at 0 V gives its small-signal capacitance at 10 MHz, and a
* ramp from 0 V to the supply in 200 ps gives the charge that a driver must deliver,
* whose ratio to the supply is the load that the row bench's hand estimate uses.

xarr vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 vdd 0 bitcell_array_16x16
Vdd vdd 0 {vdd}
Vwl0 wl0 0 DC 0 AC 0 PWL(0 0 1n 0 1.2n {vdd})
Vwl15 wl15 0 DC 0 AC 0 PWL(0 0 3n 0 3.2n {vdd})

.nodeset
+ v(xarr.xr0_c0.q)=0 v(xarr.xr0_c0.qb)={vdd} v(xarr.xr0_c1.q)={vdd} v(xarr.xr0_c1.qb)=0 v(xarr.xr0_c2.q)=0 v(xarr.xr0_c2.qb)={vdd} v(xarr.xr0_c3.q)={vdd} v(xarr.xr0_c3.qb)=0
+ v(xarr.xr0_c4.q)=0 v(xarr.xr0_c4.qb)={vdd} v(xarr.xr0_c5.q)={vdd} v(xarr.xr0_c5.qb)=0 v(xarr.xr0_c6.q)=0 v(xarr.xr0_c6.qb)={vdd} v(xarr.xr0_c7.q)={vdd} v(xarr.xr0_c7.qb)=0
+ v(xarr.xr0_c8.q)=0 v(xarr.xr0_c8.qb)={vdd} v(xarr.xr0_c9.q)={vdd} v(xarr.xr0_c9.qb)=0 v(xarr.xr0_c10.q)=0 v(xarr.xr0_c10.qb)={vdd} v(xarr.xr0_c11.q)={vdd} v(xarr.xr0_c11.qb)=0
+ v(xarr.xr0_c12.q)=0 v(xarr.xr0_c12.qb)={vdd} v(xarr.xr0_c13.q)={vdd} v(xarr.xr0_c13.qb)=0 v(xarr.xr0_c14.q)=0 v(xarr.xr0_c14.qb)={vdd} v(xarr.xr0_c15.q)={vdd} v(xarr.xr0_c15.qb)=0
+ v(xarr.xr1_c0.q)={vdd} v(xarr.xr1_c0.qb)=0 v(xarr.xr1_c1.q)=0 v(xarr.xr1_c1.qb)={vdd} v(xarr.xr1_c2.q)={vdd} v(xarr.xr1_c2.qb)=0 v(xarr.xr1_c3.q)=0 v(xarr.xr1_c3.qb)={vdd}
+ v(xarr.xr1_c4.q)={vdd} v(xarr.xr1_c4.qb)=0 v(xarr.xr1_c5.q)=0 v(xarr.xr1_c5.qb)={vdd} v(xarr.xr1_c6.q)={vdd} v(xarr.xr1_c6.qb)=0 v(xarr.xr1_c7.q)=0 v(xarr.xr1_c7.qb)={vdd}
+ v(xarr.xr1_c8.q)={vdd} v(xarr.xr1_c8.qb)=0 v(xarr.xr1_c9.q)=0 v(xarr.xr1_c9.qb)={vdd} v(xarr.xr1_c10.q)={vdd} v(xarr.xr1_c10.qb)=0 v(xarr.xr1_c11.q)=0 v(xarr.xr1_c11.qb)={vdd}
+ v(xarr.xr1_c12.q)={vdd} v(xarr.xr1_c12.qb)=0 v(xarr.xr1_c13.q)=0 v(xarr.xr1_c13.qb)={vdd} v(xarr.xr1_c14.q)={vdd} v(xarr.xr1_c14.qb)=0 v(xarr.xr1_c15.q)=0 v(xarr.xr1_c15.qb)={vdd}
+ v(xarr.xr2_c0.q)=0 v(xarr.xr2_c0.qb)={vdd} v(xarr.xr2_c1.q)={vdd} v(xarr.xr2_c1.qb)=0 v(xarr.xr2_c2.q)=0 v(xarr.xr2_c2.qb)={vdd} v(xarr.xr2_c3.q)={vdd} v(xarr.xr2_c3.qb)=0
+ v(xarr.xr2_c4.q)=0 v(xarr.xr2_c4.qb)={vdd} v(xarr.xr2_c5.q)={vdd} v(xarr.xr2_c5.qb)=0 v(xarr.xr2_c6.q)=0 v(xarr.xr2_c6.qb)={vdd} v(xarr.xr2_c7.q)={vdd} v(xarr.xr2_c7.qb)=0
+ v(xarr.xr2_c8.q)=0 v(xarr.xr2_c8.qb)={vdd} v(xarr.xr2_c9.q)={vdd} v(xarr.xr2_c9.qb)=0 v(xarr.xr2_c10.q)=0 v(xarr.xr2_c10.qb)={vdd} v(xarr.xr2_c11.q)={vdd} v(xarr.xr2_c11.qb)=0
+ v(xarr.xr2_c12.q)=0 v(xarr.xr2_c12.qb)={vdd} v(xarr.xr2_c13.q)={vdd} v(xarr.xr2_c13.qb)=0 v(xarr.xr2_c14.q)=0 v(xarr.xr2_c14.qb)={vdd} v(xarr.xr2_c15.q)={vdd} v(xarr.xr2_c15.qb)=0
+ v(xarr.xr3_c0.q)={vdd} v(xarr.xr3_c0.qb)=0 v(xarr.xr3_c1.q)=0 v(xarr.xr3_c1.qb)={vdd} v(xarr.xr3_c2.q)={vdd} v(xarr.xr3_c2.qb)=0 v(xarr.xr3_c3.q)=0 v(xarr.xr3_c3.qb)={vdd}
+ v(xarr.xr3_c4.q)={vdd} v(xarr.xr3_c4.qb)=0 v(xarr.xr3_c5.q)=0 v(xarr.xr3_c5.qb)={vdd} v(xarr.xr3_c6.q)={vdd} v(xarr.xr3_c6.qb)=0 v(xarr.xr3_c7.q)=0 v(xarr.xr3_c7.qb)={vdd}
+ v(xarr.xr3_c8.q)={vdd} v(xarr.xr3_c8.qb)=0 v(xarr.xr3_c9.q)=0 v(xarr.xr3_c9.qb)={vdd} v(xarr.xr3_c10.q)={vdd} v(xarr.xr3_c10.qb)=0 v(xarr.xr3_c11.q)=0 v(xarr.xr3_c11.qb)={vdd}
+ v(xarr.xr3_c12.q)={vdd} v(xarr.xr3_c12.qb)=0 v(xarr.xr3_c13.q)=0 v(xarr.xr3_c13.qb)={vdd} v(xarr.xr3_c14.q)={vdd} v(xarr.xr3_c14.qb)=0 v(xarr.xr3_c15.q)=0 v(xarr.xr3_c15.qb)={vdd}
+ v(xarr.xr4_c0.q)=0 v(xarr.xr4_c0.qb)={vdd} v(xarr.xr4_c1.q)={vdd} v(xarr.xr4_c1.qb)=0 v(xarr.xr4_c2.q)=0 v(xarr.xr4_c2.qb)={vdd} v(xarr.xr4_c3.q)={vdd} v(xarr.xr4_c3.qb)=0
+ v(xarr.xr4_c4.q)=0 v(xarr.xr4_c4.qb)={vdd} v(xarr.xr4_c5.q)={vdd} v(xarr.xr4_c5.qb)=0 v(xarr.xr4_c6.q)=0 v(xarr.xr4_c6.qb)={vdd} v(xarr.xr4_c7.q)={vdd} v(xarr.xr4_c7.qb)=0
+ v(xarr.xr4_c8.q)=0 v(xarr.xr4_c8.qb)={vdd} v(xarr.xr4_c9.q)={vdd} v(xarr.xr4_c9.qb)=0 v(xarr.xr4_c10.q)=0 v(xarr.xr4_c10.qb)={vdd} v(xarr.xr4_c11.q)={vdd} v(xarr.xr4_c11.qb)=0
+ v(xarr.xr4_c12.q)=0 v(xarr.xr4_c12.qb)={vdd} v(xarr.xr4_c13.q)={vdd} v(xarr.xr4_c13.qb)=0 v(xarr.xr4_c14.q)=0 v(xarr.xr4_c14.qb)={vdd} v(xarr.xr4_c15.q)={vdd} v(xarr.xr4_c15.qb)=0
+ v(xarr.xr5_c0.q)={vdd} v(xarr.xr5_c0.qb)=0 v(xarr.xr5_c1.q)=0 v(xarr.xr5_c1.qb)={vdd} v(xarr.xr5_c2.q)={vdd} v(xarr.xr5_c2.qb)=0 v(xarr.xr5_c3.q)=0 v(xarr.xr5_c3.qb)={vdd}
+ v(xarr.xr5_c4.q)={vdd} v(xarr.xr5_c4.qb)=0 v(xarr.xr5_c5.q)=0 v(xarr.xr5_c5.qb)={vdd} v(xarr.xr5_c6.q)={vdd} v(xarr.xr5_c6.qb)=0 v(xarr.xr5_c7.q)=0 v(xarr.xr5_c7.qb)={vdd}
+ v(xarr.xr5_c8.q)={vdd} v(xarr.xr5_c8.qb)=0 v(xarr.xr5_c9.q)=0 v(xarr.xr5_c9.qb)={vdd} v(xarr.xr5_c10.q)={vdd} v(xarr.xr5_c10.qb)=0 v(xarr.xr5_c11.q)=0 v(xarr.xr5_c11.qb)={vdd}
+ v(xarr.xr5_c12.q)={vdd} v(xarr.xr5_c12.qb)=0 v(xarr.xr5_c13.q)=0 v(xarr.xr5_c13.qb)={vdd} v(xarr.xr5_c14.q)={vdd} v(xarr.xr5_c14.qb)=0 v(xarr.xr5_c15.q)=0 v(xarr.xr5_c15.qb)={vdd}
+ v(xarr.xr6_c0.q)=0 v(xarr.xr6_c0.qb)={vdd} v(xarr.xr6_c1.q)={vdd} v(xarr.xr6_c1.qb)=0 v(xarr.xr6_c2.q)=0 v(xarr.xr6_c2.qb)={vdd} v(xarr.xr6_c3.q)={vdd} v(xarr.xr6_c3.qb)=0
+ v(xarr.xr6_c4.q)=0 v(xarr.xr6_c4.qb)={vdd} v(xarr.xr6_c5.q)={vdd} v(xarr.xr6_c5.qb)=0 v(xarr.xr6_c6.q)=0 v(xarr.xr6_c6.qb)={vdd} v(xarr.xr6_c7.q)={vdd} v(xarr.xr6_c7.qb)=0
+ v(xarr.xr6_c8.q)=0 v(xarr.xr6_c8.qb)={vdd} v(xarr.xr6_c9.q)={vdd} v(xarr.xr6_c9.qb)=0 v(xarr.xr6_c10.q)=0 v(xarr.xr6_c10.qb)={vdd} v(xarr.xr6_c11.q)={vdd} v(xarr.xr6_c11.qb)=0
+ v(xarr.xr6_c12.q)=0 v(xarr.xr6_c12.qb)={vdd} v(xarr.xr6_c13.q)={vdd} v(xarr.xr6_c13.qb)=0 v(xarr.xr6_c14.q)=0 v(xarr.xr6_c14.qb)={vdd} v(xarr.xr6_c15.q)={vdd} v(xarr.xr6_c15.qb)=0
+ v(xarr.xr7_c0.q)={vdd} v(xarr.xr7_c0.qb)=0 v(xarr.xr7_c1.q)=0 v(xarr.xr7_c1.qb)={vdd} v(xarr.xr7_c2.q)={vdd} v(xarr.xr7_c2.qb)=0 v(xarr.xr7_c3.q)=0 v(xarr.xr7_c3.qb)={vdd}
+ v(xarr.xr7_c4.q)={vdd} v(xarr.xr7_c4.qb)=0 v(xarr.xr7_c5.q)=0 v(xarr.xr7_c5.qb)={vdd} v(xarr.xr7_c6.q)={vdd} v(xarr.xr7_c6.qb)=0 v(xarr.xr7_c7.q)=0 v(xarr.xr7_c7.qb)={vdd}
+ v(xarr.xr7_c8.q)={vdd} v(xarr.xr7_c8.qb)=0 v(xarr.xr7_c9.q)=0 v(xarr.xr7_c9.qb)={vdd} v(xarr.xr7_c10.q)={vdd} v(xarr.xr7_c10.qb)=0 v(xarr.xr7_c11.q)=0 v(xarr.xr7_c11.qb)={vdd}
+ v(xarr.xr7_c12.q)={vdd} v(xarr.xr7_c12.qb)=0 v(xarr.xr7_c13.q)=0 v(xarr.xr7_c13.qb)={vdd} v(xarr.xr7_c14.q)={vdd} v(xarr.xr7_c14.qb)=0 v(xarr.xr7_c15.q)=0 v(xarr.xr7_c15.qb)={vdd}
+ v(xarr.xr8_c0.q)=0 v(xarr.xr8_c0.qb)={vdd} v(xarr.xr8_c1.q)={vdd} v(xarr.xr8_c1.qb)=0 v(xarr.xr8_c2.q)=0 v(xarr.xr8_c2.qb)={vdd} v(xarr.xr8_c3.q)={vdd} v(xarr.xr8_c3.qb)=0
+ v(xarr.xr8_c4.q)=0 v(xarr.xr8_c4.qb)={vdd} v(xarr.xr8_c5.q)={vdd} v(xarr.xr8_c5.qb)=0 v(xarr.xr8_c6.q)=0 v(xarr.xr8_c6.qb)={vdd} v(xarr.xr8_c7.q)={vdd} v(xarr.xr8_c7.qb)=0
+ v(xarr.xr8_c8.q)=0 v(xarr.xr8_c8.qb)={vdd} v(xarr.xr8_c9.q)={vdd} v(xarr.xr8_c9.qb)=0 v(xarr.xr8_c10.q)=0 v(xarr.xr8_c10.qb)={vdd} v(xarr.xr8_c11.q)={vdd} v(xarr.xr8_c11.qb)=0
+ v(xarr.xr8_c12.q)=0 v(xarr.xr8_c12.qb)={vdd} v(xarr.xr8_c13.q)={vdd} v(xarr.xr8_c13.qb)=0 v(xarr.xr8_c14.q)=0 v(xarr.xr8_c14.qb)={vdd} v(xarr.xr8_c15.q)={vdd} v(xarr.xr8_c15.qb)=0
+ v(xarr.xr9_c0.q)={vdd} v(xarr.xr9_c0.qb)=0 v(xarr.xr9_c1.q)=0 v(xarr.xr9_c1.qb)={vdd} v(xarr.xr9_c2.q)={vdd} v(xarr.xr9_c2.qb)=0 v(xarr.xr9_c3.q)=0 v(xarr.xr9_c3.qb)={vdd}
+ v(xarr.xr9_c4.q)={vdd} v(xarr.xr9_c4.qb)=0 v(xarr.xr9_c5.q)=0 v(xarr.xr9_c5.qb)={vdd} v(xarr.xr9_c6.q)={vdd} v(xarr.xr9_c6.qb)=0 v(xarr.xr9_c7.q)=0 v(xarr.xr9_c7.qb)={vdd}
+ v(xarr.xr9_c8.q)={vdd} v(xarr.xr9_c8.qb)=0 v(xarr.xr9_c9.q)=0 v(xarr.xr9_c9.qb)={vdd} v(xarr.xr9_c10.q)={vdd} v(xarr.xr9_c10.qb)=0 v(xarr.xr9_c11.q)=0 v(xarr.xr9_c11.qb)={vdd}
+ v(xarr.xr9_c12.q)={vdd} v(xarr.xr9_c12.qb)=0 v(xarr.xr9_c13.q)=0 v(xarr.xr9_c13.qb)={vdd} v(xarr.xr9_c14.q)={vdd} v(xarr.xr9_c14.qb)=0 v(xarr.xr9_c15.q)=0 v(xarr.xr9_c15.qb)={vdd}
+ v(xarr.xr10_c0.q)=0 v(xarr.xr10_c0.qb)={vdd} v(xarr.xr10_c1.q)={vdd} v(xarr.xr10_c1.qb)=0 v(xarr.xr10_c2.q)=0 v(xarr.xr10_c2.qb)={vdd} v(xarr.xr10_c3.q)={vdd} v(xarr.xr10_c3.qb)=0
+ v(xarr.xr10_c4.q)=0 v(xarr.xr10_c4.qb)={vdd} v(xarr.xr10_c5.q)={vdd} v(xarr.xr10_c5.qb)=0 v(xarr.xr10_c6.q)=0 v(xarr.xr10_c6.qb)={vdd} v(xarr.xr10_c7.q)={vdd} v(xarr.xr10_c7.qb)=0
+ v(xarr.xr10_c8.q)=0 v(xarr.xr10_c8.qb)={vdd} v(xarr.xr10_c9.q)={vdd} v(xarr.xr10_c9.qb)=0 v(xarr.xr10_c10.q)=0 v(xarr.xr10_c10.qb)={vdd} v(xarr.xr10_c11.q)={vdd} v(xarr.xr10_c11.qb)=0
+ v(xarr.xr10_c12.q)=0 v(xarr.xr10_c12.qb)={vdd} v(xarr.xr10_c13.q)={vdd} v(xarr.xr10_c13.qb)=0 v(xarr.xr10_c14.q)=0 v(xarr.xr10_c14.qb)={vdd} v(xarr.xr10_c15.q)={vdd} v(xarr.xr10_c15.qb)=0
+ v(xarr.xr11_c0.q)={vdd} v(xarr.xr11_c0.qb)=0 v(xarr.xr11_c1.q)=0 v(xarr.xr11_c1.qb)={vdd} v(xarr.xr11_c2.q)={vdd} v(xarr.xr11_c2.qb)=0 v(xarr.xr11_c3.q)=0 v(xarr.xr11_c3.qb)={vdd}
+ v(xarr.xr11_c4.q)={vdd} v(xarr.xr11_c4.qb)=0 v(xarr.xr11_c5.q)=0 v(xarr.xr11_c5.qb)={vdd} v(xarr.xr11_c6.q)={vdd} v(xarr.xr11_c6.qb)=0 v(xarr.xr11_c7.q)=0 v(xarr.xr11_c7.qb)={vdd}
+ v(xarr.xr11_c8.q)={vdd} v(xarr.xr11_c8.qb)=0 v(xarr.xr11_c9.q)=0 v(xarr.xr11_c9.qb)={vdd} v(xarr.xr11_c10.q)={vdd} v(xarr.xr11_c10.qb)=0 v(xarr.xr11_c11.q)=0 v(xarr.xr11_c11.qb)={vdd}
+ v(xarr.xr11_c12.q)={vdd} v(xarr.xr11_c12.qb)=0 v(xarr.xr11_c13.q)=0 v(xarr.xr11_c13.qb)={vdd} v(xarr.xr11_c14.q)={vdd} v(xarr.xr11_c14.qb)=0 v(xarr.xr11_c15.q)=0 v(xarr.xr11_c15.qb)={vdd}
+ v(xarr.xr12_c0.q)=0 v(xarr.xr12_c0.qb)={vdd} v(xarr.xr12_c1.q)={vdd} v(xarr.xr12_c1.qb)=0 v(xarr.xr12_c2.q)=0 v(xarr.xr12_c2.qb)={vdd} v(xarr.xr12_c3.q)={vdd} v(xarr.xr12_c3.qb)=0
+ v(xarr.xr12_c4.q)=0 v(xarr.xr12_c4.qb)={vdd} v(xarr.xr12_c5.q)={vdd} v(xarr.xr12_c5.qb)=0 v(xarr.xr12_c6.q)=0 v(xarr.xr12_c6.qb)={vdd} v(xarr.xr12_c7.q)={vdd} v(xarr.xr12_c7.qb)=0
+ v(xarr.xr12_c8.q)=0 v(xarr.xr12_c8.qb)={vdd} v(xarr.xr12_c9.q)={vdd} v(xarr.xr12_c9.qb)=0 v(xarr.xr12_c10.q)=0 v(xarr.xr12_c10.qb)={vdd} v(xarr.xr12_c11.q)={vdd} v(xarr.xr12_c11.qb)=0
+ v(xarr.xr12_c12.q)=0 v(xarr.xr12_c12.qb)={vdd} v(xarr.xr12_c13.q)={vdd} v(xarr.xr12_c13.qb)=0 v(xarr.xr12_c14.q)=0 v(xarr.xr12_c14.qb)={vdd} v(xarr.xr12_c15.q)={vdd} v(xarr.xr12_c15.qb)=0
+ v(xarr.xr13_c0.q)={vdd} v(xarr.xr13_c0.qb)=0 v(xarr.xr13_c1.q)=0 v(xarr.xr13_c1.qb)={vdd} v(xarr.xr13_c2.q)={vdd} v(xarr.xr13_c2.qb)=0 v(xarr.xr13_c3.q)=0 v(xarr.xr13_c3.qb)={vdd}
+ v(xarr.xr13_c4.q)={vdd} v(xarr.xr13_c4.qb)=0 v(xarr.xr13_c5.q)=0 v(xarr.xr13_c5.qb)={vdd} v(xarr.xr13_c6.q)={vdd} v(xarr.xr13_c6.qb)=0 v(xarr.xr13_c7.q)=0 v(xarr.xr13_c7.qb)={vdd}
+ v(xarr.xr13_c8.q)={vdd} v(xarr.xr13_c8.qb)=0 v(xarr.xr13_c9.q)=0 v(xarr.xr13_c9.qb)={vdd} v(xarr.xr13_c10.q)={vdd} v(xarr.xr13_c10.qb)=0 v(xarr.xr13_c11.q)=0 v(xarr.xr13_c11.qb)={vdd}
+ v(xarr.xr13_c12.q)={vdd} v(xarr.xr13_c12.qb)=0 v(xarr.xr13_c13.q)=0 v(xarr.xr13_c13.qb)={vdd} v(xarr.xr13_c14.q)={vdd} v(xarr.xr13_c14.qb)=0 v(xarr.xr13_c15.q)=0 v(xarr.xr13_c15.qb)={vdd}
+ v(xarr.xr14_c0.q)=0 v(xarr.xr14_c0.qb)={vdd} v(xarr.xr14_c1.q)={vdd} v(xarr.xr14_c1.qb)=0 v(xarr.xr14_c2.q)=0 v(xarr.xr14_c2.qb)={vdd} v(xarr.xr14_c3.q)={vdd} v(xarr.xr14_c3.qb)=0
+ v(xarr.xr14_c4.q)=0 v(xarr.xr14_c4.qb)={vdd} v(xarr.xr14_c5.q)={vdd} v(xarr.xr14_c5.qb)=0 v(xarr.xr14_c6.q)=0 v(xarr.xr14_c6.qb)={vdd} v(xarr.xr14_c7.q)={vdd} v(xarr.xr14_c7.qb)=0
+ v(xarr.xr14_c8.q)=0 v(xarr.xr14_c8.qb)={vdd} v(xarr.xr14_c9.q)={vdd} v(xarr.xr14_c9.qb)=0 v(xarr.xr14_c10.q)=0 v(xarr.xr14_c10.qb)={vdd} v(xarr.xr14_c11.q)={vdd} v(xarr.xr14_c11.qb)=0
+ v(xarr.xr14_c12.q)=0 v(xarr.xr14_c12.qb)={vdd} v(xarr.xr14_c13.q)={vdd} v(xarr.xr14_c13.qb)=0 v(xarr.xr14_c14.q)=0 v(xarr.xr14_c14.qb)={vdd} v(xarr.xr14_c15.q)={vdd} v(xarr.xr14_c15.qb)=0
+ v(xarr.xr15_c0.q)={vdd} v(xarr.xr15_c0.qb)=0 v(xarr.xr15_c1.q)=0 v(xarr.xr15_c1.qb)={vdd} v(xarr.xr15_c2.q)={vdd} v(xarr.xr15_c2.qb)=0 v(xarr.xr15_c3.q)=0 v(xarr.xr15_c3.qb)={vdd}
+ v(xarr.xr15_c4.q)={vdd} v(xarr.xr15_c4.qb)=0 v(xarr.xr15_c5.q)=0 v(xarr.xr15_c5.qb)={vdd} v(xarr.xr15_c6.q)={vdd} v(xarr.xr15_c6.qb)=0 v(xarr.xr15_c7.q)=0 v(xarr.xr15_c7.qb)={vdd}
+ v(xarr.xr15_c8.q)={vdd} v(xarr.xr15_c8.qb)=0 v(xarr.xr15_c9.q)=0 v(xarr.xr15_c9.qb)={vdd} v(xarr.xr15_c10.q)={vdd} v(xarr.xr15_c10.qb)=0 v(xarr.xr15_c11.q)=0 v(xarr.xr15_c11.qb)={vdd}
+ v(xarr.xr15_c12.q)={vdd} v(xarr.xr15_c12.qb)=0 v(xarr.xr15_c13.q)=0 v(xarr.xr15_c13.qb)={vdd} v(xarr.xr15_c14.q)={vdd} v(xarr.xr15_c14.qb)=0 v(xarr.xr15_c15.q)=0 v(xarr.xr15_c15.qb)={vdd}

.control
setplot const
let supply = @vdd[dc]

* small signal at 0 V, each line alone
foreach source vwl0 vwl15
  alter $source acmag = 1
  ac lin 1 10meg 10meg
  let femtofarads = -real(imag(i($source))) / (2 * 3.141592653589793 * 1e7) * 1e15
  echo "{$source}_ac_ff = $&femtofarads"
  setplot const
  destroy all
  alter $source acmag = 0
end

* charge over a full swing, each line in its own window
tran 1p 5n
let q0 = -integ(i(vwl0))
let q15 = -integ(i(vwl15))
meas tran charge0 find q0 at=2.5n
meas tran charge15 find q15 at=4.9n
let swing0_ff = charge0 / const.supply * 1e15
let swing15_ff = charge15 / const.supply * 1e15
print swing0_ff swing15_ff
.endc

.end
