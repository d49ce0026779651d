sense_amplifier offset bench: input offset by bisection, and resolution time
* One run is one mismatch sample. A search lowers one bitline below the supply
* (bl for a negative difference, blb for a positive one, as a read does), fires
* the sense enable and reads dout. It decides both ends of -100 mV to +100 mV,
* then halves the range eleven times, and echoes every decision as an offset_step
* line. benches/offset_post.py checks the search and prints the figures.

xdut bl blb en dout doutb vdd vss sense_amplifier

* supplies and the sense enable, which rises at 0.2 ns in 50 ps
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Ven en 0 PWL(0 0 0.2n 0 0.25n {vdd})

* loads of the output latch's inputs on the two latch nodes
Cdout dout 0 5f
Cdoutb doutb 0 5f

.control
* Each analysis makes a new current plot, so the search's numbers live in the
* const plot and every finished plot is destroyed.
setplot const
let supply = @vdd[dc]
let low = -0.1
let high = 0.1
let difference = low
let step = 0

while step lt 13
  * set the bitlines for this difference
  if difference gt 0
    alter vbl dc = $&const.supply
    let level = const.supply - const.difference
    alter vblb dc = $&level
  else
    let level = const.supply + const.difference
    alter vbl dc = $&level
    alter vblb dc = $&const.supply
  end

  * fire the latch and read dout 1 ns after the enable
  tran 5p 1.25n
  meas tran level_out find v(dout) at=1.2n
  let decision = level_out gt const.supply / 2
  set decided = "$&decision"
  echo "offset_step $&const.step $&const.difference $decided"

  * the first two runs decide the ends, the rest halve the range
  setplot const
  if step lt 0.5
    let difference = high
  else
    if step gt 1.5
      if $decided gt 0.5
        let high = difference
      else
        let low = difference
      end
    end
    let difference = (low + high) / 2
  end
  destroy all
  setplot const
  let step = step + 1
end

* time from the enable's midpoint until doutb falls through half the supply at a 50 mV difference
alter vbl dc = $&const.supply
let level = const.supply - 0.05
alter vblb dc = $&level
tran 5p 1.25n
let half = const.supply / 2
meas tran resolve_s trig v(en) val=$&half rise=1 targ v(doutb) val=$&half fall=1
let resolve_ps = resolve_s * 1e12
print resolve_ps
.endc

.end
