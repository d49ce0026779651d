column_pair standby current from its blocks, one operating point
* Each block of one column pair stands alone in the state that benches/column.sp
* leaves it in at standby, on its own supply and bitline sources: the bitlines
* at vdd, the word line, write pulse and sense enable low, the input latches
* closed on din = (1, 0) and dout = (1, 0). Two cells, one in each state, stand
* for the 32 of the pair. Current drawn from a bitline counts as supply current,
* because the precharge feeds the bitlines from vdd in the pair.

* cells, q = 1 and q = 0
xcell1 bl_cell1 blb_cell1 vss vdd_cell1 vss bitcell_6t
xcell0 bl_cell0 blb_cell0 vss vdd_cell0 vss bitcell_6t
Vdd_cell1 vdd_cell1 0 {vdd}
Vbl_cell1 bl_cell1 0 {vdd}
Vblb_cell1 blb_cell1 0 {vdd}
Vdd_cell0 vdd_cell0 0 {vdd}
Vbl_cell0 bl_cell0 0 {vdd}
Vblb_cell0 blb_cell0 0 {vdd}

* precharge, on
xprecharge bl_precharge blb_precharge vss vdd_precharge precharge
Vdd_precharge vdd_precharge 0 {vdd}
Vbl_precharge bl_precharge 0 {vdd}
Vblb_precharge blb_precharge 0 {vdd}

* write drivers, off, on the data latches' outputs
xwrite1 bl_write1 blb_write1 data1 vss vdd_write1 vss write_driver
xwrite0 bl_write0 blb_write0 data0 vss vdd_write0 vss write_driver
Vdd_write1 vdd_write1 0 {vdd}
Vbl_write1 bl_write1 0 {vdd}
Vblb_write1 blb_write1 0 {vdd}
Vdd_write0 vdd_write0 0 {vdd}
Vbl_write0 bl_write0 0 {vdd}
Vblb_write0 blb_write0 0 {vdd}

* data latches, closed on din = 1 and 0; din comes from its own source in the bench
xdata1 din1 enable_b data1 vdd_data1 vss data_latch
xdata0 din0 enable_b data0 vdd_data0 vss data_latch
Vdd_data1 vdd_data1 0 {vdd}
Vdd_data0 vdd_data0 0 {vdd}
Vdin1 din1 0 {vdd}
Vdin0 din0 0 0
Venable_b enable_b 0 {vdd}

* sense amplifier, off, its latch nodes on the bitlines
xsense bl_sense blb_sense vss amp amp_b vdd_sense vss sense_amplifier
Vdd_sense vdd_sense 0 {vdd}
Vbl_sense bl_sense 0 {vdd}
Vblb_sense blb_sense 0 {vdd}

* output latches, holding dout = 1 and 0, their inputs at vdd as the amplifier's latch nodes are
xoutput1 amp amp vss dout1 vdd_output1 vss output_latch
xoutput0 amp amp vss dout0 vdd_output0 vss output_latch
Vdd_output1 vdd_output1 0 {vdd}
Vdd_output0 vdd_output0 0 {vdd}

Vss vss 0 0

* Pick each latch's state for the operating point
.nodeset v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell0.q)=0 v(xcell0.qb)={vdd}
+ v(xoutput1.held)={vdd} v(xoutput1.held_b)=0 v(xoutput0.held)=0 v(xoutput0.held_b)={vdd}
+ v(xdata1.store)={vdd} v(xdata1.store_b)=0 v(xdata0.store)=0 v(xdata0.store_b)={vdd}

.control
op

* supply current of each block, bitlines included
let cell1_a = -(i(vdd_cell1) + i(vbl_cell1) + i(vblb_cell1))
let cell0_a = -(i(vdd_cell0) + i(vbl_cell0) + i(vblb_cell0))
let precharge_a = -(i(vdd_precharge) + i(vbl_precharge) + i(vblb_precharge))
let write_a = -(i(vdd_write1) + i(vbl_write1) + i(vblb_write1) + i(vdd_write0) + i(vbl_write0) + i(vblb_write0))
let data_a = -(i(vdd_data1) + i(vdd_data0))
let sense_a = -(i(vdd_sense) + i(vbl_sense) + i(vblb_sense))
let output_a = -(i(vdd_output1) + i(vdd_output0))

* Add up one pair: 16 cells in each state, and two of each block. The write
* drivers, data latches and output latches already stand twice, once per column.
let cells_na = 16 * (cell1_a + cell0_a) * 1e9
let periphery_na = (2 * (precharge_a + sense_a) + write_a + data_a + output_a) * 1e9
let pair_na = cells_na + periphery_na
let cell_q1_na = cell1_a * 1e9
let cell_q0_na = cell0_a * 1e9
let precharge_na = precharge_a * 1e9
let write_na = write_a * 1e9
let data_na = data_a * 1e9
let sense_na = sense_a * 1e9
let output_na = output_a * 1e9
print cell_q1_na cell_q0_na precharge_na write_na data_na sense_na output_na
print cells_na periphery_na pair_na
print v(xcell1.q) v(xcell0.q) v(xoutput1.held) v(xoutput0.held) v(data1) v(data0) v(dout1) v(dout0)
.endc

.end
