bitcell_6t hold N-curve at one supply
* The deck is preceded by the model header, the cell's subcircuit and a .param
* line with level, the supply. The word line is off and the bitlines sit at the
* supply, and the current into q is swept as in the bench's N-curve.

xdut bl blb wl vdd 0 bitcell_6t
Vdd vdd 0 {level}
Vwl wl 0 0
Vbl bl 0 {level}
Vblb blb 0 {level}
Vfq xdut.q 0 0

* The cell runs on femtoamperes here, as at the bottom of the bench's grid.
.option gmin=1e-18

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let low = -0.1 * supply
let high = 1.1 * supply
let step = supply / 400
dc vfq $&low $&high $&step
let current_q = -i(vfq)
wrdata hold_ncurve.txt current_q
.endc

.end
