# Sign-off guide

`sram16x16` is signed off by `signoff`, the project's sign-off tool, on the configuration `signoff/sram16x16.toml`. The configuration includes the locked specification, `signoff/sram16x16.limits.toml`, which is never edited here, and adds the project's own rows, benches and planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and no release is cut while that list holds a row.

## What make test runs

`make test` runs five steps and prints the wall time and exit status of each.

| Step | What it checks |
|---|---|
| build | every layout and netlist is written, as by `make` |
| cut-check | every router via of the routed cells is a pair of cuts, and at least as many router vias are found as the registry gives for the cell (the router guide describes the check) |
| ring-check | the sense amplifier's guard ring is closed and carries its hand-worked cut counts (sense amplifier guide, section Guard-ring check) |
| unit-tests | the unit tests under `tests`, as `make unit` runs them |
| signoff | `signoff run signoff/sram16x16.toml`, then the wall time of every bench from its run folders (`scripts/bench_times.py`, which fails if a bench did not run), then the rows of `signoff/pending` |

`signoff` exits with status 0 on `SIGNOFF OPEN` as on `SIGNOFF PASS`, so a `make test` that succeeds does not mean that the macro is signed off. The verdict is the last line of the sign-off's output.

## What signoff run judges

For every cell of the configuration that is laid out, `signoff run` judges the following.

| Check | What must hold |
|---|---|
| DRC | no error in the kit's KLayout deck or in Magic's full rules |
| LVS | netgen matches the layout to its schematic, with the pins and the device sizes |
| extraction | the cell is extracted, with R and C for the bitcell, the sense amplifier, the column blocks and the column pair, and the benches simulate that netlist |
| specification rows | each row's figure meets its limit at its corners, over the mismatch samples that the row states |
| planted faults | each fault, applied and built on its own, makes its named check fail |

The specification's rows are measured by three benches, `bitcell` on the extracted bitcell, `offset` on the extracted sense amplifier and `column` on the extracted column pair. The bitcell guide, the sense amplifier guide and the column periphery guide describe them.

| Fault | What it plants | What must catch it |
|---|---|---|
| `pulldown_narrow` | the bitcell's pull-down at the access width | the row `read_snm_design` |
| `trunk_cut_dropped` | the lowest trunk via of `route_trunk_branch` left out after the router's checks | LVS of `route_trunk_branch` |
| `guard_ring_deleted` | the sense amplifier's guard ring left undrawn | the guard-ring check (`found 0 licon`) |

## Status

The run that `make test` makes ends `SIGNOFF OPEN`. The bitcell, the 16 by 16 array, the sense amplifier, the precharge, write driver, data latch and output latch, the column pair, the demonstration cells of the primitives and the route demonstration cells pass DRC in both decks, LVS with pins and device sizes, and extraction. The bitcell meets the read_snm and write_trip rows at tt, ss and ff after extraction and the project's `read_snm_design` row. The sense amplifier's offset is measured on the extracted cell at all six corners and meets the project's budget rows. The column pair reads and writes its far and near rows at all six corners with no read error and no write that disturbs dout, which the project's rows `column_read_errors` and `column_write_disturb` hold. Its output latch misses the architecture's target for the time from the sense enable to dout, which the row `column_sense_to_dout` shows and `signoff/pending` lists with the measured figure. The planted faults `pulldown_narrow`, `trunk_cut_dropped` and `guard_ring_deleted` are caught.

The macro's rows other than these have no bench yet, and the macro, the rest of the periphery, the views and the replica fault are not built. Each of these is a row of `signoff/pending`, which gives its reason.

The figures of each block are in its guide: the bitcell's in the bitcell guide, section Figures, the array's in the bitcell array guide, section Sign-off, the sense amplifier's in the sense amplifier guide, sections Offset and Resolution, and the column pair's in the column periphery guide, section The column bench.

## Run times

In the `signoff` output the time on the `spec` line is the wall time of every bench's runs (the bitcell Monte Carlo, 3 corners of 40 runs; the sense amplifier's, 6 corners of 40 runs; and the column bench, one run at each of the six corners), and the time on the `faults` line is that of the three faults, each a run of its own. After the sign-off, `make test` prints each bench's wall time from its run folders. The times below are from `.ci/run` on a clean clone of commit 70915af held on 2 cores (`taskset -c 2,3` of 8), with an empty HOME, from 18:34 to 18:50 UTC on 2026-12-25. Another run of `.ci/run` held two other cores for the first half of it.

| Part | Wall time |
|---|---|
| `spec` line, all three benches | 589 s |
| the bitcell bench, 120 runs | 191 s |
| the offset bench, 240 runs | 111 s |
| the column bench, 6 runs of about 94 s | 286 s |
| `faults` line, the three planted faults | 290 s |
| layout checks, DRC, LVS and extraction of 31 cells | 8 s, 21 s and 21 s |
| unit tests, 692 at that commit | 28 s |
| the whole job | 940 s (15.7 minutes) |
