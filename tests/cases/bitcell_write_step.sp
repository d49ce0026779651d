bitcell_6t transient write: bl stepped to one level and held
* The deck is preceded by the model header, the cell's subcircuit and a .param
* line with level, the bitline voltage held during the write. blb first writes
* q = 1, then bl steps down to level for 20 ns with the word line on.

xdut bl blb wl vdd 0 bitcell_6t
Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 PWL(0 {vdd} 10n {vdd} 10.1n {level} 30n {level} 30.1n {vdd})
Vblb blb 0 PWL(0 0 2n 0 2.1n {vdd})

.control
tran 10p 32n
meas tran q_end find v(xdut.q) at=31.9n
meas tran qb_end find v(xdut.qb) at=31.9n
.endc

.end
