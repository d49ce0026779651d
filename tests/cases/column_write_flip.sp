bitcell_6t write flip: the word line rises on a cell whose bitline is held low
* The cell alone, with ideal bitline sources, against write_flip_ps of
* benches/column.sp. bl sits at bitline_low before the word line rises with the
* column bench's 50 ps edge, and the time from the word line's midpoint to q
* crossing qb is printed. Set bitline_low to the low bitline level that the column
* bench prints at the flip (low_bitline_*) to match its write.

xdut bl blb wl vdd vss bitcell_6t
.param bitline_low=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbl bl 0 {bitline_low}
Vblb blb 0 {vdd}
Vwl wl 0 PWL(0 0 1n 0 1.05n {vdd})

* start at q = 1, which the write turns over
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
setplot const
let half = @vdd[dc] / 2
tran 1p 2n
meas tran wordline when v(wl)=$&const.half rise=1
meas tran flip when v(xdut.q)=v(xdut.qb) cross=1
let flip_ps = (flip - wordline) * 1e12
print flip_ps
.endc

.end
