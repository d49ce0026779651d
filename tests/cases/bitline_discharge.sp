column_pair bitline discharge: capacitance from a constant current
* Second method for benches/bitline_capacitance.sp. The pair sits as a read finds
* it before the sense enable, bl1 starts at the supply and a sink draws it down by
* 0.2 V, first 2 uA, slow enough for every node to follow, then 100 uA, about a
* cell's read current at tt. The capacitance is the current times the time over
* the drop.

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

* the sink, from 0.1 ns, its current set by the control block
Isink bl1 0 PWL(0 0 0.1n 0 0.101n 2u)
.ic v(bl1)={vdd}

.control
setplot const
let supply = @vdd[dc]
let first = const.supply - 0.02
let second = const.supply - 0.22

foreach current 2u 100u
  alter @isink[pwl] = [ 0 0 0.1e-9 0 0.101e-9 $current ]
  tran 1p 20n 0 20p
  meas tran start when v(bl1)=$&const.first fall=1
  meas tran end when v(bl1)=$&const.second fall=1
  let amperes = $current
  let femtofarads = amperes * (end - start) / 0.2 * 1e15
  echo "discharge_{$current}_ff = $&femtofarads"
  setplot const
  destroy all
end
.endc

.end
