bitcell_6t read current: the cell's pull on a bitline held at the supply
* A DC operating point with the word line high, both bitlines at the supply and
* the cell holding q = 0, for the hand calculation of the column bench's split.

xdut bl blb wl vdd vss bitcell_6t

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}

* start the solution at q = 0, which the read keeps
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.control
op
let read_current_ua = -i(vbl) * 1e6
let blb_current_ua = -i(vblb) * 1e6
let q_mv = v(xdut.q) * 1e3
print read_current_ua blb_current_ua q_mv
.endc

.end
