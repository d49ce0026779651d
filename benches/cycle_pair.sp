column_pair cycle: write row 15, then read it back
* The first two cycles of benches/column.sp with its sources, .ic and step limit,
* timed for the CI budget. Cycle 0 writes (0, 1) into row 15 over the opposite
* data, and cycle 1 reads it while dout still holds the opposite (1, 0).

xdut wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15
+ bl0 blb0 bl1 blb1 din0 din1 dout0 dout1
+ precharge_b write_pulse sense_enable latch_enable_b vdd vss column_pair

.param sense_delay=100p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* output load
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f

* input latches, closed from t0 to t0 + 2.5 ns
Vlatch latch_enable_b 0 PWL(0 0
+ 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0
+ 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0
+ 11n 0 11.05n {vdd})

* data, swung away during the write and moved to the next write's values at 3.7 ns
Vdin0 din0 0 PWL(0 0
+ 1.4n 0 1.45n {vdd} 2.4n {vdd} 2.45n 0
+ 3.7n 0 3.75n {vdd})
Vdin1 din1 0 PWL(0 {vdd}
+ 1.4n {vdd} 1.45n 0 2.4n 0 2.45n {vdd}
+ 3.7n {vdd} 3.75n 0)

* precharge, off from t0 + 0.2 ns to t0 + 2.2 ns
Vprecharge precharge_b 0 PWL(0 0
+ 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0
+ 6.2n 0 6.25n {vdd} 8.2n {vdd} 8.25n 0)

* word lines
Vwl15 wl15 0 PWL(0 0
+ 1.6n 0 1.65n {vdd} 2.6n {vdd} 2.65n 0
+ 6.6n 0 6.65n {vdd} 7.6n {vdd} 7.65n 0)
Vwl0 wl0 0 0

* write pulse in cycle 0
Vwrite write_pulse 0 PWL(0 0
+ 1.3n 0 1.35n {vdd} 2.7n {vdd} 2.75n 0)

* sense enable in cycle 1
Vsense sense_enable 0 PWL(0 0
+ {6.6n+sense_delay} 0 {6.65n+sense_delay} {vdd} 8n {vdd} 8.05n 0)

* start from the column bench's checkerboard, dout at (1, 0)
.ic
+ v(xdut.xr0_c0.q)=0 v(xdut.xr0_c0.qb)={vdd} v(xdut.xr0_c1.q)={vdd} v(xdut.xr0_c1.qb)=0
+ v(xdut.xr1_c0.q)={vdd} v(xdut.xr1_c0.qb)=0 v(xdut.xr1_c1.q)=0 v(xdut.xr1_c1.qb)={vdd}
+ v(xdut.xr2_c0.q)=0 v(xdut.xr2_c0.qb)={vdd} v(xdut.xr2_c1.q)={vdd} v(xdut.xr2_c1.qb)=0
+ v(xdut.xr3_c0.q)={vdd} v(xdut.xr3_c0.qb)=0 v(xdut.xr3_c1.q)=0 v(xdut.xr3_c1.qb)={vdd}
+ v(xdut.xr4_c0.q)=0 v(xdut.xr4_c0.qb)={vdd} v(xdut.xr4_c1.q)={vdd} v(xdut.xr4_c1.qb)=0
+ v(xdut.xr5_c0.q)={vdd} v(xdut.xr5_c0.qb)=0 v(xdut.xr5_c1.q)=0 v(xdut.xr5_c1.qb)={vdd}
+ v(xdut.xr6_c0.q)=0 v(xdut.xr6_c0.qb)={vdd} v(xdut.xr6_c1.q)={vdd} v(xdut.xr6_c1.qb)=0
+ v(xdut.xr7_c0.q)={vdd} v(xdut.xr7_c0.qb)=0 v(xdut.xr7_c1.q)=0 v(xdut.xr7_c1.qb)={vdd}
+ v(xdut.xr8_c0.q)=0 v(xdut.xr8_c0.qb)={vdd} v(xdut.xr8_c1.q)={vdd} v(xdut.xr8_c1.qb)=0
+ v(xdut.xr9_c0.q)={vdd} v(xdut.xr9_c0.qb)=0 v(xdut.xr9_c1.q)=0 v(xdut.xr9_c1.qb)={vdd}
+ v(xdut.xr10_c0.q)=0 v(xdut.xr10_c0.qb)={vdd} v(xdut.xr10_c1.q)={vdd} v(xdut.xr10_c1.qb)=0
+ v(xdut.xr11_c0.q)={vdd} v(xdut.xr11_c0.qb)=0 v(xdut.xr11_c1.q)=0 v(xdut.xr11_c1.qb)={vdd}
+ v(xdut.xr12_c0.q)=0 v(xdut.xr12_c0.qb)={vdd} v(xdut.xr12_c1.q)={vdd} v(xdut.xr12_c1.qb)=0
+ v(xdut.xr13_c0.q)={vdd} v(xdut.xr13_c0.qb)=0 v(xdut.xr13_c1.q)=0 v(xdut.xr13_c1.qb)={vdd}
+ v(xdut.xr14_c0.q)=0 v(xdut.xr14_c0.qb)={vdd} v(xdut.xr14_c1.q)={vdd} v(xdut.xr14_c1.qb)=0
+ v(xdut.xr15_c0.q)={vdd} v(xdut.xr15_c0.qb)=0 v(xdut.xr15_c1.q)=0 v(xdut.xr15_c1.qb)={vdd}
+ v(xdut.xoutput0.held)={vdd} v(xdut.xoutput0.held_b)=0
+ v(xdut.xoutput1.held)=0 v(xdut.xoutput1.held_b)={vdd}

.control
setplot const
let half = @vdd[dc] / 2

* print the set-up cost, then run both cycles with the column bench's step limit
rusage
tran 10p 11n 0 50p
rusage everything

* count the columns whose dout misses the written data 0.5 ns after the read
meas tran dout0_read find v(dout0) at=10.5n
meas tran dout1_read find v(dout1) at=10.5n
let read_errors = (dout0_read gt const.half) + (dout1_read lt const.half)
echo "read_errors = $&read_errors"
.endc

.end
