bitcell_6t read SNM by series noise sources in both inverter inputs
* The deck is preceded by the model header and a .param line with the sizes.
* Positive vn raises the right inverter's input and lowers the left one's,
* pushing the state q = 0 toward flipping.

Vdd vdd 0 {vdd}
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vn vn 0 0
Er gr q vn 0 1
El gl qb vn 0 -1

Xpgl bl wl q 0 sky130_fd_pr__nfet_01v8 L={access_l} W={access_w} nf=1
Xpgr blb wl qb 0 sky130_fd_pr__nfet_01v8 L={access_l} W={access_w} nf=1
Xpul q gl vdd vdd sky130_fd_pr__pfet_01v8 L={pullup_l} W={pullup_w} nf=1
Xpdl q gl 0 0 sky130_fd_pr__nfet_01v8 L={pulldown_l} W={pulldown_w} nf=1
Xpur qb gr vdd vdd sky130_fd_pr__pfet_01v8 L={pullup_l} W={pullup_w} nf=1
Xpdr qb gr 0 0 sky130_fd_pr__nfet_01v8 L={pulldown_l} W={pulldown_w} nf=1

.control
set wr_singlescale
set wr_vecnames
dc vn -1 1 0.0005
wrdata noise_up.txt v(q) v(qb)
dc vn 1 -1 -0.0005
wrdata noise_down.txt v(q) v(qb)
.endc

.end
