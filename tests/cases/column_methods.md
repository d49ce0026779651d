# Column bench second methods

Two figures of the `column` bench were each compared once with a second method, on the schematic of the column pair without mismatch, at tt, 1.98 V, 25 C and at ss, 1.62 V, 125 C. The comparisons must be run again once the pair is extracted. The two decks named here are run through `signoff sim`, which needs a `[[bench]]` entry for each (`deck = "tests/cases/column_write_flip.sp"`, `deck = "tests/cases/column_standby.sp"`) and, for the standby deck, `[[cell]]` entries for `precharge`, `write_driver`, `data_latch` and `output_latch`. Those entries are not in `signoff/sram16x16.toml` while the leaf cells have no layout, so a scratch copy of the configuration was used.

## Write flip

The bench prints, besides `write_flip_ps`, the low bitline's level at the moment q crosses qb (`low_bitline_w*`). That level was expected to lie near the bitcell bench's `write_trip_mv`, and it does not.

| Figure | tt, 1.98 V, 25 C | ss, 1.62 V, 125 C |
|---|---|---|
| `write_flip_ps`, column bench | 39.3 ps | 70.1 ps |
| low bitline at the flip, column bench | 115 mV | 84 mV |
| `write_trip_mv`, bitcell bench on the schematic | 824 mV | 530 mV |
| flip of the cell alone, bitline held at the bench's level | 39.9 ps | 67.5 ps |
| flip of the cell alone, bitline held at 0 V | 34.9 ps | 58.0 ps |
| flip of the extracted cell alone, bitline at the bench's level | 57.8 ps | 100.5 ps |

The write driver pulls the bitline to its floor 0.3 ns before the word line rises, and the floor is set by the driver's series pair against the cell's access device. The cell therefore turns over as the word line rises, with the bitline already far below the trip level, and the bitline at the flip is about a sixth of the write trip. A scratch run with the write pulse moved to 0.2 ns after the word line still flipped the cell at 85 mV, because the driver pulls the line down faster than the cell turns over. The bitline at the flip shows the write margin, not the trip.

The flip time was compared instead with the cell alone (`tests/cases/column_write_flip.sp`): ideal bitline sources, bl held at the level that the bench gives at the flip (`--at bitline_low=0.115` and `0.084`), and the bench's 50 ps word-line edge. It agrees within 2% at tt and 4% at ss. The extracted cell alone is about 45% slower than its schematic, so `write_flip_ps` should rise by about that much on the extracted pair.

## Standby current

`tests/cases/column_standby.sp` solves one operating point of every block of the pair on its own supply and bitline sources, in the state that the bench leaves at standby: bitlines at vdd, the input latches closed on din = (1, 0), dout = (1, 0), and one cell in each state standing for 16. Current drawn from a bitline is counted, because the precharge feeds the bitlines from vdd in the pair. Without `--schematic` the deck takes the extracted `bitcell_6t` and `sense_amplifier`, and the rows below the two sums are the parts of the second.

| Figure (nA) | tt, 1.98 V, 25 C | ss, 1.62 V, 125 C |
|---|---|---|
| `standby_na`, column bench, 300 ns to 500 ns | 5.64 | 64.8 |
| sum of the blocks, schematic | 5.32 | 64.2 |
| sum of the blocks, extracted cell and amplifier | 5.32 | 65.4 |
| 32 cells | 0.60 | 2.93 |
| two output latches | 3.06 | 40.5 |
| two data latches | 1.27 | 17.4 |
| two write drivers | 0.32 | 4.36 |
| two sense amplifiers | 0.07 | 0.23 |
| two precharges | under 0.001 | under 0.001 |

The bench agrees with the sum within 6% at tt and 1% at ss. An operating point of the whole pair in the same state gave 5.32 nA and 64.2 nA.

The comparison first failed. With the window 5 ns to 15 ns after the clock stopped, the bench read 20.3 nA at tt, and 13.3 nA to 20.3 nA as the step limit went from 1 ns to 10 ps. The supply current decays for a few hundred ns after the clock stops, while the keeper stacks of the data latches, the held stacks of the output latches and the amplifiers' tails leak to their levels: 8 nA from 56 ns to 100 ns, 5.7 nA from 300 ns to 400 ns and 5.37 nA from 1 us to 2 us. The window now runs from 300 ns to 500 ns, where the figure no longer depends on the step limit.

The output and data latches draw 81% of the standby current at tt and 88% at ss, and the 32 cells 11% and 4%.
