bitcell_6t N-curve current, also summed from every other source
* The deck is preceded by the model header and the cell's subcircuit. The
* current into q is taken from the forcing source and, by Kirchhoff's current
* law, from the sum over the supplies, the word line and both bitlines.

xdut bl blb wl vdd vss bitcell_6t
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vfq xdut.q 0 0

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let low = -0.1 * supply
let high = 1.1 * supply
let step = supply / 400
dc vfq $&low $&high $&step
let forced = -i(vfq)
let summed = i(vdd) + i(vss) + i(vwl) + i(vbl) + i(vblb)
wrdata kcl.txt forced summed
.endc

.end
