# Read-path measurements beside the sign-off: the decks that `make read-path` runs
# on the extracted cells, and the offset with ideal bitline sources for comparison.
include = "signoff/sram16x16.toml"
name = "read_path"

[[bench]]
name = "bitline_capacitance"
deck = "benches/bitline_capacitance.sp"

[[bench]]
name = "bitline_discharge"
deck = "tests/cases/bitline_discharge.sp"

[[bench]]
name = "cell_read_current"
deck = "tests/cases/cell_read_current.sp"

[[bench]]
name = "enable_edge"
deck = "tests/cases/enable_edge.sp"

# written from benches/offset.sp by scripts/offset_ideal_deck.py
[[bench]]
name = "offset_ideal"
deck = "build/offset_ideal.sp"
post = "python3 benches/offset_post.py"

[[spec]]
name = "offset_ideal_low_tail"
figure = "offset_ideal.offset_mv"
stretch = true
unit = "mV"
cell = "sense_amplifier"
samples = 40
statistic = "3sigma"
corners = ["tt_025C_1v62", "tt_025C_1v98", "ss_125C_1v62", "ss_125C_1v98", "ff_n40C_1v62", "ff_n40C_1v98"]
reason = "the comparison is made at every corner of the offset rows"
about = "the offset with ideal bitline sources, mean minus 3 sigma, for comparison"

[[spec]]
name = "offset_ideal_high_tail"
figure = "offset_ideal.negated_offset_mv"
stretch = true
unit = "mV"
cell = "sense_amplifier"
samples = 40
statistic = "3sigma"
corners = ["tt_025C_1v62", "tt_025C_1v98", "ss_125C_1v62", "ss_125C_1v98", "ff_n40C_1v62", "ff_n40C_1v98"]
reason = "the comparison is made at every corner of the offset rows"
about = "the same with its sign turned"
