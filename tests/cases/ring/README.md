# Ring rule cases

Written by `python tests/cases/ring/make_cases.py` from the repository root. Change the script and run it again rather than editing the GDS files.
Each GDS library is named after that command. Units are um.

| File | Drawn | Expected |
|---|---|---|
| `sky130/closed.gds` | closed double ring around a thick NMOS | pass |
| `sky130/open_p.gds` | p+ ring with 2 um of its right side removed | fail, gap from 3.5, -1 to 3.5, 1 |
| `sky130/open_n.gds` | n+ ring with 2 um of its top side removed | fail, gap from -1, 5 to 1, 5 |
| `sky130/p_only.gds` | p+ ring only | fail, no n+ ring |
| `sky130/outside.gds` | a second thick NMOS outside the rings at 12, 0 | fail, no ring at 12, 0 |
| `sky130/thin_outside.gds` | a thin-oxide NMOS outside the rings | pass |
| `sky130/thin_only.gds` | a thin-oxide NMOS and no ring | pass, 0 thick gates |
| `sky130/tub.gds` | thick NMOS in a deep n-well tub with its own n+ and p+ rings, inside the double ring | pass |
| `sky130/strip.gds` | two thick NMOS with a shared p+ strip across the ring and a loose p+ tie | pass |
| `sky130/wrong_net.gds` | p+ ring labelled VDDL | fail, not tied to VSS |
| `sg13g2/closed.gds` | closed double ring around a thick NMOS | pass |
| `sg13g2/open_p.gds` | p+ ring with 2 um of its right side removed | fail, gap from 3.5, -1 to 3.5, 1 |
| `sky130/empty.gds` | a file of no bytes | fail |
| `sky130/no_cell.gds` | a GDS library with no cell | fail |
| `sky130/garbled.gds` | the first half of `sky130/closed.gds` | fail |
