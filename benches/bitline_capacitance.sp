Bitline capacitance of the column pair and of its parts, small signal
* Every block sits as a read finds it before the sense enable: word lines low,
* precharge off, write pulse and sense enable low. Each bitline in turn carries a
* 1 V AC source on its DC level while every other source is an AC ground, and the
* capacitance is the source's imaginary current over 2 pi f. At 10 MHz every node
* follows, the amplifier's floating tail too; at 1 GHz, the pace of a read, the
* latch node lags behind the isolation devices. The DC level is the supply, then
* the supply less 0.2 V, the bitline at the end of a read.

.param drop=0.2

* supplies, and the bitline drop as a source that the control block can read
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdrop drop 0 {drop}

* column pair
xpair vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ bl0 blb0 bl1 blb1 din0 din1 dout0 dout1
+ precharge_b write_pulse sense_enable latch_enable_b vdd vss column_pair
Vbl0 bl0 0 DC {vdd} AC 0
Vblb0 blb0 0 DC {vdd} AC 0
Vbl1 bl1 0 DC {vdd} AC 0
Vblb1 blb1 0 DC {vdd} AC 0
Vdin0 din0 0 0
Vdin1 din1 0 {vdd}
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f
Vprecharge precharge_b 0 {vdd}
Vwrite write_pulse 0 0
Vsense sense_enable 0 DC 0 AC 0
Vlatch latch_enable_b 0 {vdd}

* array of 16 by 16 cells, its edge column 0 and its middle column 8
xarray
+ abl0 vdd vdd vdd vdd vdd vdd vdd abl8 vdd vdd vdd vdd vdd vdd vdd
+ ablb0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss bitcell_array_16x16
Vabl0 abl0 0 DC {vdd} AC 0
Vablb0 ablb0 0 DC {vdd} AC 0
Vabl8 abl8 0 DC {vdd} AC 0

* sense amplifier with its enable low and the output latch's 5 fF on each latch node
xamp sbl sblb sen sdout sdoutb vdd vss sense_amplifier
Vsbl sbl 0 DC {vdd} AC 0
Vsblb sblb 0 DC {vdd} AC 0
Vsen sen 0 DC 0 AC 0
Csdout sdout 0 5f
Csdoutb sdoutb 0 5f

* write driver, off, with din low
xdriver wbl wblb vss vss vdd vss write_driver
Vwbl wbl 0 DC {vdd} AC 0
Vwblb wblb 0 DC {vdd} AC 0

* output latch, its enable low and 20 fF on dout
xlatch ld ldb vss lq vdd vss output_latch
Vld ld 0 DC {vdd} AC 0
Vldb ldb 0 DC {vdd} AC 0
Clq lq 0 20f

* a detector for the replica bitline, a skewed inverter of 1.68/0.15 pfet and
* 0.42/0.15 nfet (its trip near two thirds of the supply), not yet drawn
Xdetector_p detector_out detector vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
Xdetector_n detector_out detector vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vdetector detector 0 DC {vdd} AC 0

* precharge, off
xprecharge pbl pblb vdd vdd precharge
Vpbl pbl 0 DC {vdd} AC 0
Vpblb pblb 0 DC {vdd} AC 0

.control
setplot const
let supply = @vdd[dc]

* set every bitline source to the supply, then to the supply less the drop
let bias = 0
while bias lt 2
  if bias eq 0
    set suffix = _ff
  else
    set suffix = _low_ff
  end
  let level = const.supply - const.bias * @vdrop[dc]
  foreach source vbl0 vblb0 vbl1 vblb1 vabl0 vablb0 vabl8 vsbl vsblb vpbl vpblb vwbl vwblb vdetector
    alter $source dc = $&level
  end

  * drive each node alone at each frequency and print its capacitance in fF
  foreach frequency 10meg 1g
    foreach source vbl0 vblb0 vbl1 vblb1 vabl0 vablb0 vabl8 vsbl vsblb vpbl vpblb vwbl vwblb vsense vsen vld vldb vdetector
      alter $source acmag = 1
      ac lin 1 $frequency $frequency
      let femtofarads = -real(imag(i($source))) / (2 * 3.141592653589793 * real(frequency)) * 1e15
      echo "{$source}_{$frequency}{$suffix} = $&femtofarads"
      setplot const
      destroy all
      alter $source acmag = 0
    end
  end
  let bias = bias + 1
end
.endc

.end
