Enable driver edge into the enable net of eight column pairs
* Second method for the offset bench's enable_rise_ps: the bench's driver, an
* inverter of a 48/0.15 pfet and a 24/0.15 nfet, into one amplifier's enable and
* a capacitor for the rest of the net, with the bench's 50 ps input edge.

xamp vdd vdd en latch latch_b vdd 0 sense_amplifier
Clatch latch 0 5f
Clatch_b latch_b 0 5f

Vdd vdd 0 {vdd}
Vdrive drive 0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0)
Xdriver_p en drive vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15
Xdriver_n en drive 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15
Cenable en 0 316.6f

.control
setplot const
let supply = @vdd[dc]
tran 1p 1n
let low = 0.1 * const.supply
let high = 0.9 * const.supply
meas tran start when v(en)=$&low rise=1
meas tran end when v(en)=$&high rise=1
let enable_rise_ps = (end - start) * 1e12
print enable_rise_ps
.endc

.end
