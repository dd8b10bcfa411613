# Test cases

`datasheet/` is a small project in the layout that `python3 -m datasheet.build` and `python3 -m datasheet.plots`
read, with `runs/` standing for `build/signoff/` (the tests move it there, since `build/` is not committed).

The configurations, and the channel's and lna_core's `table.md` and `values.csv`, are copies of a `signoff run` on
the extracted core. Both `report.json` are trimmed copies, and the channel's verdict reads PASS. The channel's
`model_gain` row, the model folders, the start-up tables, `doc/records/crossings.csv`, `doc/records/model_tt.json`
and the one-pixel pictures are invented in the shape of the real records. None of their figures is a result.

`make/model_missed.log` is the log of `make model CORNER=tt` on a copy with `tests/faults/lpf_well_on_vdd.patch`
applied, in which the `lpf_passband` row is missed. `make/model_met.log` is the same log with that row's line taken
out, an edited input that stands for a run where every row is met.

`cells/` holds two netlists written for the device-range test: one with five devices outside the kit's range and
one inside it, and one whose width is a parameter that cannot be read.
