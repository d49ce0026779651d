sense_amplifier offset bench in a read's conditions: bisection and resolution time
* One run is one mismatch sample. Each bitline is the column pair's extracted
* capacitance, precharged to the supply. Every step first fires the sense enable
* once with no difference, as the read before it would, and precharges again,
* because the amplifier's tail floats between reads and an operating point leaves
* it higher than a read does. It then discharges one bitline with the read current
* of a bitcell (bl for a negative difference, blb for a positive one) until the
* enable driver's input falls, fires the sense enable through that driver and
* reads dout. It decides both ends of -100 mV to +100 mV, then halves
* the range eleven times. Every step echoes its target and the difference that the
* bitlines held as en started to rise, as an offset_step line, and
* benches/offset_post.py checks the search and prints the figures.

xdut bl blb en dout doutb vdd vss sense_amplifier

* Bitline capacitance in front of the amplifier: the column pair's bl1 and blb1
* less the amplifier's own bitline inputs, at 1 GHz, the pace of a read, where the
* part behind the isolation devices no longer follows (benches/bitline_capacitance.sp
* at tt, 1.62 V: 43.0 fF and 44.5 fF less 26.7 fF each). The odd column has the
* smaller part in front, and the smaller part gives the larger offset.
Cbl bl 0 16.3f
Cblb blb 0 17.8f

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* cell discharge, set by the control block
Ibl bl 0 PULSE(0 0 4.5n 1p 1p 1p 10n)
Iblb blb 0 PULSE(0 0 4.5n 1p 1p 1p 10n)

* The enable comes from an inverter of 48/0.15 pfet and 24/0.15 nfet, the last
* stage that the sense-enable chain must match, into the rest of the enable net:
* eight column pairs of 40.9 fF less this amplifier's 11.0 fF. The earlier read
* fires at 0.2 ns and the measured one at 4.6 ns.
Vdrive drive 0 PWL(0 {vdd} 0.2n {vdd} 0.25n 0 1.0n 0 1.05n {vdd} 4.6n {vdd} 4.65n 0)
Xdriver_p en drive vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15
Xdriver_n en drive vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15
Cenable en 0 316.6f

* Precharge between the two reads, a switch standing in for the column's precharge.
* It holds the bitlines for 3 ns after the first read and lets go 0.55 ns before
* the second, as the column bench's cycle does, because the tail recharges through
* the latch for about a nanosecond after a read and pulls on the bitlines.
Sbl bl vdd precharge 0 precharge_switch
Sblb blb vdd precharge 0 precharge_switch
.model precharge_switch sw vt=0.8 vh=0.1 ron=100 roff=1e12
Vprecharge precharge 0 PWL(0 0 1.05n 0 1.1n {vdd} 4.0n {vdd} 4.05n 0)

* loads of the output latch's inputs on the two latch nodes
Cdout dout 0 5f
Cdoutb doutb 0 5f

* a bitcell of the same sample, read with its bitlines held at the supply
xcell cell_bl cell_blb cell_wl vdd vss bitcell_6t
Vcell_bl cell_bl 0 {vdd}
Vcell_blb cell_blb 0 {vdd}
Vcell_wl cell_wl 0 PWL(0 0 0.1n 0 0.15n {vdd})
.ic v(bl)={vdd} v(blb)={vdd} v(xcell.q)=0 v(xcell.qb)={vdd}

.control
* Each analysis makes a new current plot, so the search's numbers live in the
* const plot and every finished plot is destroyed.
setplot const
let supply = @vdd[dc]
let tenth = const.supply / 10
let nine_tenths = const.supply * 0.9
let half = const.supply / 2
let line_bl = 43.0e-15
let line_blb = 44.5e-15

* measure the cell's read current
tran 1p 0.4n
meas tran read_a find i(vcell_bl) at=0.35n
let read_current_ua = abs(read_a) * 1e6
print read_current_ua
set read_amps = "$&read_a"
destroy all
setplot const
let read_current = abs($read_amps)

let low = -0.1
let high = 0.1
let difference = low
let step = 0
let last_step = 13

* search, then run once more at a 50 mV target for the resolution time
while step le last_step
  * Discharge one bitline until 1 ps before the driver's input starts to fall at
  * 4.6 ns; a pulse that ended on the driver's edge stopped ngspice on a time step
  * too small. The pulse's 1 ps edges carry charge too, so its flat top is 1 ps
  * shorter than the discharge, and a discharge under 1 ps is a 1 ps pulse of
  * smaller current.
  if difference gt 0
    let duration = const.difference * const.line_blb / const.read_current
  else
    let duration = -const.difference * const.line_bl / const.read_current
  end
  let amplitude = const.read_current
  let flat = const.duration - 1e-12
  if const.flat lt 1e-15
    let amplitude = const.read_current * const.duration / 1e-12
    let flat = 1e-15
  end
  let start = 4.599e-9 - const.flat - 2e-12
  if difference gt 0
    alter @ibl[pulse] = [ 0 0 4.5e-9 1e-12 1e-12 1e-12 10e-9 ]
    alter @iblb[pulse] = [ 0 $&const.amplitude $&const.start 1e-12 1e-12 $&const.flat 10e-9 ]
  else
    alter @ibl[pulse] = [ 0 $&const.amplitude $&const.start 1e-12 1e-12 $&const.flat 10e-9 ]
    alter @iblb[pulse] = [ 0 0 4.5e-9 1e-12 1e-12 1e-12 10e-9 ]
  end

  * fire the latch twice and read dout 1 ns after the driver's input falls again
  tran 2p 5.65n 0 5p
  meas tran enable_start when v(en)=$&const.tenth rise=2
  meas tran enable_end when v(en)=$&const.nine_tenths rise=2
  meas tran held_bl find v(bl) at=$&enable_start
  meas tran held_blb find v(blb) at=$&enable_start
  meas tran level_out find v(dout) at=5.6n

  if step lt last_step
    let decision = level_out gt const.supply / 2
    set decided = "$&decision"
    let held_difference = held_bl - held_blb
    echo "offset_step $&const.step $&const.difference $&held_difference $decided"
  else
    meas tran enable_half when v(en)=$&const.half rise=2
    meas tran doutb_half when v(doutb)=$&const.half fall=1 td=4.5n
    let resolve_ps = (doutb_half - enable_half) * 1e12
    let enable_rise_ps = (enable_end - enable_start) * 1e12
    print resolve_ps enable_rise_ps
  end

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
  if step eq last_step - 1
    let difference = 0.05
  end
  destroy all
  setplot const
  let step = step + 1
end
.endc

.end
