# Test cases

`datasheet/` is a small project in the layout that `python3 -m datasheet.build` and `python3 -m datasheet.plots`
read, with `runs/` standing for `build/signoff/` (the tests move it there, since `build/` is not committed).

The configurations, and the channel's and lna_core's `table.md` and `values.csv`, are copies of a `signoff run` on
the extracted core. Both `report.json` are trimmed copies, and the channel's verdict reads PASS. The channel's
`model_gain` row, the model folders, the start-up tables, `doc/records/crossings.csv`, `doc/records/model_tt.json`
and the one-pixel pictures are invented in the shape of the real records. None of their figures is a result.
