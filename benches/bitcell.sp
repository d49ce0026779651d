bitcell_6t bench: butterfly curves, N-curve, write trip and retention
* Each run writes its curves into the run folder, and benches/bitcell_post.py
* turns them into the figures, so one run is one Monte Carlo sample.

xdut bl blb wl vdd vss bitcell_6t

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwl wl 0 {vdd}

* Bitlines follow the supply, scaled by control sources that sit at 1 in the
* DC sweeps. The transient first writes q = 1 through blb, so it starts from a
* single state, then lowers bl slowly until the cell flips, raises it again and
* lowers blb the same way. Each ramp takes 500 ns, so the flip lags a DC sweep
* by a few millivolts. A DC sweep cannot serve, because the kit's HSPICE mode
* solves every point afresh and loses the state.
Vbl_level bl_level 0 DC 1 PWL(0 1 10n 1 510n 0 515n 0 520n 1)
Vblb_level blb_level 0 DC 1 PWL(0 0 1n 0 5n 1 530n 1 1030n 0)
Bbl bl 0 V = v(vdd) * v(bl_level)
Bblb blb 0 V = v(vdd) * v(blb_level)

* Forcing sources on the storage nodes. Each is joined through 1 mOhm while it
* sweeps its node and parked behind 1e18 Ohm otherwise.
Vfq fq 0 0
Rfq fq xdut.q 1e18
Vfqb fqb 0 0
Rfqb fqb xdut.qb 1e18

* At the bottom of the retention grid the cell runs on well under a femtoampere
* at -40 C, so gmin and the parked sources sit far below that. The retention
* voltage of one ff sample moved by less than 0.1 mV from 1e-18 to 1e-20 S.
.option gmin=1e-18

.control
set wr_singlescale
set wr_vecnames

* Each analysis makes a new current plot, so the loop's numbers live in the
* const plot and every finished plot is destroyed.
setplot const
let supply = @vdd[dc]

* Sweep each node 10% past both rails, so that the stable points and the
* N-curve's last crossing lie inside the sweep.
let low = -0.1 * supply
let high = 1.1 * supply
let step = supply / 400

* read: word line and both bitlines at the supply
alter rfq = 1e-3
dc vfq $&low $&high $&step
let current_q = -i(vfq)
wrdata read_q.txt v(xdut.qb) current_q
alter rfq = 1e18
alter rfqb = 1e-3
dc vfqb $&const.low $&const.high $&const.step
wrdata read_qb.txt v(xdut.q)
alter rfqb = 1e18

* write trip from each side
tran 0.5n 1035n 0 0.5n
wrdata write.txt v(bl) v(blb) v(xdut.q) v(xdut.qb)
destroy all

* hold at the supply, then down a 20 mV grid for the retention voltage
alter vwl dc = 0
setplot const
let level = supply
while level > 0.035
  alter vdd dc = $&level
  let low = -0.1 * level
  let high = 1.1 * level
  alter rfq = 1e-3
  dc vfq $&const.low $&const.high $&const.step
  wrdata hold_q.txt v(xdut.qb) v(vdd)
  alter rfq = 1e18
  alter rfqb = 1e-3
  dc vfqb $&const.low $&const.high $&const.step
  wrdata hold_qb.txt v(xdut.q) v(vdd)
  alter rfqb = 1e18
  destroy all
  set appendwrite
  setplot const
  if level > 0.805
    let level = 0.8
  else
    let level = level - 0.02
  end
  let step = level / 100
end
.endc

.end
