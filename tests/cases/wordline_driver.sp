Word-line driver current of the extracted decoder pair
* Both inputs of row 0's NAND2 are high, so its driver's pfets are on. A source
* holds the word line at 0 V, then at half the supply, and the current that it
* sinks is the driver's. Their mean over the first half of the swing, with the
* word-line load, gives the hand estimate t = C (vdd / 2) / I of the driver's
* stage in the row bench.

xpair vdd vss vdd wl0 wl1 vdd vss row_driver_pair
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwl0 wl0 0 0
Cwl1 wl1 0 34.3f

.control
setplot const
let supply = @vdd[dc]
op
let low_ua = i(vwl0) * 1e6
setplot const
alter vwl0 dc = $&const.supply / 2
op
let half_ua = i(vwl0) * 1e6
let mean_ua = (op1.low_ua + half_ua) / 2
echo "driver_low_ua = $&op1.low_ua"
echo "driver_half_ua = $&half_ua"
echo "driver_mean_ua = $&mean_ua"
.endc

.end
