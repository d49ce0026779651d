column_pair bitline discharge: capacitance from a constant current
* Second method for benches/bitline_capacitance.sp. The pair sits as a read finds
* it before the sense enable, bl1 starts at the supply and a 100 uA sink, about a cell's read current at tt, draws it
* down. The capacitance over each drop is the current times the time over the drop.

xpair vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ bl0 blb0 bl1 blb1 din0 din1 dout0 dout1
+ precharge_b write_pulse sense_enable latch_enable_b vdd vss column_pair

* supplies and controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbl0 bl0 0 {vdd}
Vblb0 blb0 0 {vdd}
Vblb1 blb1 0 {vdd}
Vdin0 din0 0 0
Vdin1 din1 0 {vdd}
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f
Vprecharge precharge_b 0 {vdd}
Vwrite write_pulse 0 0
Vsense sense_enable 0 0
Vlatch latch_enable_b 0 {vdd}

* the sink, from 0.1 ns
Isink bl1 0 PWL(0 0 0.1n 0 0.101n 100u)
.ic v(bl1)={vdd}

.control
setplot const
let supply = @vdd[dc]
tran 1p 1n
let first = const.supply - 0.02
let second = const.supply - 0.22
meas tran start when v(bl1)=$&first fall=1
meas tran end when v(bl1)=$&second fall=1
let discharge_ff = 100e-6 * (end - start) / 0.2 * 1e15
print discharge_ff
.endc

.end
