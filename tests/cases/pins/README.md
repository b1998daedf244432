# Pin list cases

Small netlists for `tests/test_pins.py`, each compared with `frontend.spice`. The device lines only give each `.subckt` a body.

| File | Written | Expected |
|---|---|---|
| `frontend.spice` | the front end's eight pins on one `.subckt` line | pass |
| `continued.spice` | the same pins over `+` lines with a comment between them and parameters after them, after another cell | pass |
| `swapped.spice` | OUT and HOLD0 swapped | fail, positions 2 and 3 |
| `no_bias.spice` | IBIAS missing | fail, position 5 |
| `extra.spice` | VSUB after VSS | fail, position 9 |
| `other_cell.spice` | `quench_frontend_lv` only | fail, no `.subckt quench_frontend` |
| `twice.spice` | the cell defined twice | fail |
| `no_ends.spice` | no `.ends` | fail |
| `no_pins.spice` | a parameter and no pins | fail |
| `stray_continuation.spice` | a `+` line as the first card | fail |
| `bad_continuation.spice` | pins separated by commas on a `+` line | fail |
| `pin_after_parameter.spice` | VSS after `hold=1` | fail |
| `empty.spice` | a file of no bytes | fail |
