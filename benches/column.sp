column_pair bench: writes and reads of the far and near rows, then standby
* The sources stand in for the macro's control logic. Cycle k starts at
* t0 = 1 ns + 5 ns * k, and the data (column 0, column 1) of each write is the
* opposite of dout before it, so that a write leaking onto dout changes it:
*   0 W row15 (0,1)  1 R row15  2 W row0 (1,0)  3 R row0
*   4 W row0 (0,1)   5 R row0   6 W row15 (1,0) 7 R row15
* sram/column_figures.py holds the same schedule.

xdut wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15
+ bl0 blb0 bl1 blb1 din0 din1 dout0 dout1
+ precharge_b write_pulse sense_enable latch_enable_b vdd vss column_pair

* word line to sense enable, between the 50% points
.param sense_delay=100p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* the macro's output load on each dout
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f

* input latches, closed from t0 until t0 + 2.5 ns, then for good when the clock stops at 41 ns
Vlatch latch_enable_b 0 PWL(0 0
+ 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0
+ 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0
+ 11n 0 11.05n {vdd} 13.5n {vdd} 13.55n 0
+ 16n 0 16.05n {vdd} 18.5n {vdd} 18.55n 0
+ 21n 0 21.05n {vdd} 23.5n {vdd} 23.55n 0
+ 26n 0 26.05n {vdd} 28.5n {vdd} 28.55n 0
+ 31n 0 31.05n {vdd} 33.5n {vdd} 33.55n 0
+ 36n 0 36.05n {vdd} 38.5n {vdd} 38.55n 0
+ 41n 0 41.05n {vdd})

* data, moved at t0 + 2.7 ns of cycles 0, 2 and 4 to the next write's values, so
* that every read runs with the opposite value on din. In every write din swings
* to the opposite value from t0 + 0.4 ns to t0 + 1.4 ns, while the latch is closed,
* so that a latch that does not hold writes the wrong data.
Vdin0 din0 0 PWL(0 0
+ 1.4n 0 1.45n {vdd} 2.4n {vdd} 2.45n 0
+ 3.7n 0 3.75n {vdd}
+ 11.4n {vdd} 11.45n 0 12.4n 0 12.45n {vdd}
+ 13.7n {vdd} 13.75n 0
+ 21.4n 0 21.45n {vdd} 22.4n {vdd} 22.45n 0
+ 23.7n 0 23.75n {vdd}
+ 31.4n {vdd} 31.45n 0 32.4n 0 32.45n {vdd})
Vdin1 din1 0 PWL(0 {vdd}
+ 1.4n {vdd} 1.45n 0 2.4n 0 2.45n {vdd}
+ 3.7n {vdd} 3.75n 0
+ 11.4n 0 11.45n {vdd} 12.4n {vdd} 12.45n 0
+ 13.7n 0 13.75n {vdd}
+ 21.4n {vdd} 21.45n 0 22.4n 0 22.45n {vdd}
+ 23.7n {vdd} 23.75n 0
+ 31.4n 0 31.45n {vdd} 32.4n {vdd} 32.45n 0)

* precharge, off from t0 + 0.2 ns to t0 + 2.2 ns of every cycle
Vprecharge precharge_b 0 PWL(0 0
+ 1.2n 0 1.25n {vdd} 3.2n {vdd} 3.25n 0
+ 6.2n 0 6.25n {vdd} 8.2n {vdd} 8.25n 0
+ 11.2n 0 11.25n {vdd} 13.2n {vdd} 13.25n 0
+ 16.2n 0 16.25n {vdd} 18.2n {vdd} 18.25n 0
+ 21.2n 0 21.25n {vdd} 23.2n {vdd} 23.25n 0
+ 26.2n 0 26.25n {vdd} 28.2n {vdd} 28.25n 0
+ 31.2n 0 31.25n {vdd} 33.2n {vdd} 33.25n 0
+ 36.2n 0 36.25n {vdd} 38.2n {vdd} 38.25n 0)

* word lines from t0 + 0.6 ns to t0 + 1.6 ns: row 15 in cycles 0, 1, 6 and 7, row 0 in cycles 2 to 5
Vwl15 wl15 0 PWL(0 0
+ 1.6n 0 1.65n {vdd} 2.6n {vdd} 2.65n 0
+ 6.6n 0 6.65n {vdd} 7.6n {vdd} 7.65n 0
+ 31.6n 0 31.65n {vdd} 32.6n {vdd} 32.65n 0
+ 36.6n 0 36.65n {vdd} 37.6n {vdd} 37.65n 0)
Vwl0 wl0 0 PWL(0 0
+ 11.6n 0 11.65n {vdd} 12.6n {vdd} 12.65n 0
+ 16.6n 0 16.65n {vdd} 17.6n {vdd} 17.65n 0
+ 21.6n 0 21.65n {vdd} 22.6n {vdd} 22.65n 0
+ 26.6n 0 26.65n {vdd} 27.6n {vdd} 27.65n 0)

* write pulse from t0 + 0.3 ns to t0 + 1.7 ns in the even cycles
Vwrite write_pulse 0 PWL(0 0
+ 1.3n 0 1.35n {vdd} 2.7n {vdd} 2.75n 0
+ 11.3n 0 11.35n {vdd} 12.7n {vdd} 12.75n 0
+ 21.3n 0 21.35n {vdd} 22.7n {vdd} 22.75n 0
+ 31.3n 0 31.35n {vdd} 32.7n {vdd} 32.75n 0)

* sense enable from sense_delay after the word line to t0 + 2 ns in the odd cycles
Vsense sense_enable 0 PWL(0 0
+ {6.6n+sense_delay} 0 {6.65n+sense_delay} {vdd} 8n {vdd} 8.05n 0
+ {16.6n+sense_delay} 0 {16.65n+sense_delay} {vdd} 18n {vdd} 18.05n 0
+ {26.6n+sense_delay} 0 {26.65n+sense_delay} {vdd} 28n {vdd} 28.05n 0
+ {36.6n+sense_delay} 0 {36.65n+sense_delay} {vdd} 38n {vdd} 38.05n 0)

* Start every cell in a checkerboard, q = 1 where row + column is odd, and the
* output latches at dout = (1, 0). Without it the operating point leaves each
* symmetric latch at its metastable point. Rows 15 and 0 then hold the opposite
* of their first writes, so that both writes flip the cells.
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
let supply = @vdd[dc]
let half = const.supply / 2
echo "column_supply $&const.supply"

* The supply current settles for a few hundred ns after the clock stops, as the
* stack nodes of the latches and the amplifiers' tails leak to their levels, so
* the standby window starts at 300 ns. A 50 ps step limit keeps the run short; the
* flips and splits moved by under 2% against a 10 ps limit.
tran 10p 500n 0 50p

* sample dout 0.5 ns before every cycle and before the standby
let sample = 0
while sample le 8
  let at = 0.5e-9 + 5e-9 * sample
  meas tran dout0_s$&sample find v(dout0) at=$&at
  meas tran dout1_s$&sample find v(dout1) at=$&at
  let sample = sample + 1
end

* bitlines at the sense enable's midpoint in the reads of row 15
meas tran sense_r1 when v(sense_enable)=$&const.half rise=1 td=6n
meas tran bl0_r1 find v(bl0) at=$&sense_r1
meas tran blb0_r1 find v(blb0) at=$&sense_r1
meas tran bl1_r1 find v(bl1) at=$&sense_r1
meas tran blb1_r1 find v(blb1) at=$&sense_r1
meas tran sense_r7 when v(sense_enable)=$&const.half rise=1 td=36n
meas tran bl0_r7 find v(bl0) at=$&sense_r7
meas tran blb0_r7 find v(blb0) at=$&sense_r7
meas tran bl1_r7 find v(bl1) at=$&sense_r7
meas tran blb1_r7 find v(blb1) at=$&sense_r7

* sense enable to dout in the same reads, where both columns' dout turn over
meas tran dout0_r1 when v(dout0)=$&const.half cross=1 td=$&sense_r1
meas tran dout1_r1 when v(dout1)=$&const.half cross=1 td=$&sense_r1
meas tran dout0_r7 when v(dout0)=$&const.half cross=1 td=$&sense_r7
meas tran dout1_r7 when v(dout1)=$&const.half cross=1 td=$&sense_r7

* word line midpoint and cell flip in the writes of row 15, and the low bitline at the flip
meas tran wordline_w0 when v(wl15)=$&const.half rise=1 td=1n
meas tran flip_w0_c0 when v(xdut.xr15_c0.q)=v(xdut.xr15_c0.qb) cross=1 td=1n
meas tran flip_w0_c1 when v(xdut.xr15_c1.q)=v(xdut.xr15_c1.qb) cross=1 td=1n
meas tran low_bitline_w0_c0 find v(bl0) at=$&flip_w0_c0
meas tran low_bitline_w0_c1 find v(blb1) at=$&flip_w0_c1
meas tran wordline_w6 when v(wl15)=$&const.half rise=1 td=31n
meas tran flip_w6_c0 when v(xdut.xr15_c0.q)=v(xdut.xr15_c0.qb) cross=1 td=31n
meas tran flip_w6_c1 when v(xdut.xr15_c1.q)=v(xdut.xr15_c1.qb) cross=1 td=31n
meas tran low_bitline_w6_c0 find v(blb0) at=$&flip_w6_c0
meas tran low_bitline_w6_c1 find v(bl1) at=$&flip_w6_c1

* the written bitline 150 ps after the word line's midpoint in the writes of row 15
let written_at = wordline_w0 + 150e-12
meas tran written_w0_c0 find v(bl0) at=$&written_at
meas tran written_w0_c1 find v(blb1) at=$&written_at
let written_at = wordline_w6 + 150e-12
meas tran written_w6_c0 find v(blb0) at=$&written_at
meas tran written_w6_c1 find v(bl1) at=$&written_at

* both bitlines of each column as the word line of the read after every write starts to rise
meas tran bl0_p1 find v(bl0) at=6.6n
meas tran blb0_p1 find v(blb0) at=6.6n
meas tran bl1_p1 find v(bl1) at=6.6n
meas tran blb1_p1 find v(blb1) at=6.6n
meas tran bl0_p3 find v(bl0) at=16.6n
meas tran blb0_p3 find v(blb0) at=16.6n
meas tran bl1_p3 find v(bl1) at=16.6n
meas tran blb1_p3 find v(blb1) at=16.6n
meas tran bl0_p5 find v(bl0) at=26.6n
meas tran blb0_p5 find v(blb0) at=26.6n
meas tran bl1_p5 find v(bl1) at=26.6n
meas tran blb1_p5 find v(blb1) at=26.6n
meas tran bl0_p7 find v(bl0) at=36.6n
meas tran blb0_p7 find v(blb0) at=36.6n
meas tran bl1_p7 find v(bl1) at=36.6n
meas tran blb1_p7 find v(blb1) at=36.6n

* standby supply current
meas tran standby_supply_a avg i(vdd) from=300n to=500n

* Echo the lowest and highest level of every latch node over the standby window.
* The offset of 10 V pushes the points outside the window past any real level.
let outside = 1 - ((time ge 300n) and (time le 500n))
echo "column_window 300n 500n"
foreach node
+ xdut.xr0_c0.q xdut.xr0_c0.qb xdut.xr0_c1.q xdut.xr0_c1.qb
+ xdut.xr1_c0.q xdut.xr1_c0.qb xdut.xr1_c1.q xdut.xr1_c1.qb
+ xdut.xr2_c0.q xdut.xr2_c0.qb xdut.xr2_c1.q xdut.xr2_c1.qb
+ xdut.xr3_c0.q xdut.xr3_c0.qb xdut.xr3_c1.q xdut.xr3_c1.qb
+ xdut.xr4_c0.q xdut.xr4_c0.qb xdut.xr4_c1.q xdut.xr4_c1.qb
+ xdut.xr5_c0.q xdut.xr5_c0.qb xdut.xr5_c1.q xdut.xr5_c1.qb
+ xdut.xr6_c0.q xdut.xr6_c0.qb xdut.xr6_c1.q xdut.xr6_c1.qb
+ xdut.xr7_c0.q xdut.xr7_c0.qb xdut.xr7_c1.q xdut.xr7_c1.qb
+ xdut.xr8_c0.q xdut.xr8_c0.qb xdut.xr8_c1.q xdut.xr8_c1.qb
+ xdut.xr9_c0.q xdut.xr9_c0.qb xdut.xr9_c1.q xdut.xr9_c1.qb
+ xdut.xr10_c0.q xdut.xr10_c0.qb xdut.xr10_c1.q xdut.xr10_c1.qb
+ xdut.xr11_c0.q xdut.xr11_c0.qb xdut.xr11_c1.q xdut.xr11_c1.qb
+ xdut.xr12_c0.q xdut.xr12_c0.qb xdut.xr12_c1.q xdut.xr12_c1.qb
+ xdut.xr13_c0.q xdut.xr13_c0.qb xdut.xr13_c1.q xdut.xr13_c1.qb
+ xdut.xr14_c0.q xdut.xr14_c0.qb xdut.xr14_c1.q xdut.xr14_c1.qb
+ xdut.xr15_c0.q xdut.xr15_c0.qb xdut.xr15_c1.q xdut.xr15_c1.qb
+ xdut.xoutput0.held xdut.xoutput0.held_b xdut.xoutput1.held xdut.xoutput1.held_b
  let low = vecmin(v($node) + 10 * outside)
  let high = vecmax(v($node) - 10 * outside)
  echo "column_state $node $&low $&high"
end
.endc

.end
