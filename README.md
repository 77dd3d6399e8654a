# FURB

FURB is a Python library of layout primitives for RF front ends in IHP SG13G2 (PDK ihp-sg13g2). Each primitive
is a function that takes a cell name and its parameters and returns a GDS cell, a SPICE subcircuit and an xschem
symbol. A 1.2 V ultra-wideband LNA (common gate, common source, common drain) will be built from these
primitives and signed off over corners, mismatch and RC extraction.

The multi-finger MOS transistors, the common-centroid bias mirror, the matched pair, the rppd and rsil
resistor arrays, the MIM capacitor arrays, the guard rings and the RF pad are built so far.
They are described in the note "FURB primitives" in doc/.

## Repository

- `furb/` contains the package: the kit reader, drawing helpers, the cell class, the primitives, the grid of
  cells that make builds, and the writers of views and testbenches.
- `views/` holds the committed SPICE subcircuits (`views/spice`) and xschem symbols (`views/sym`) of every grid
  cell.
- `benches/` holds the committed testbenches, generated from the grid (`benches/primitives/*.sp`).
- `signoff/` holds the sign-off configurations (`primitives.toml`, `uwb_lna.toml`) and the list of open items
  (`pending`).
- `tests/` holds the pytest suite. Inputs we write go in `tests/cases`, files from elsewhere in
  `tests/fixtures`.
- `doc/` holds the engineering notes.
- `.ci/run` is the CI script.

Build output goes to `build/`, which is not committed.

## Build and test

PDK_ROOT must point at the folder that contains the ihp-sg13g2 kit. Every rule value and layer number is read
from the kit, so nothing in the repository holds a path into it.

```
make setup          # .venv with the package and its test extra
make                # every layout, netlist, symbol and testbench, then signoff
make test           # pytest in .venv
make geometry       # the common-centroid and symmetry proofs alone
make pad-hand       # the pads' extracted capacitance against the hand value
make update-views   # copy the built views and testbenches into views/ and benches/primitives/
bash .ci/run        # what CI runs
```

`make` builds every cell of the grid from source into `build/gds`, `build/spice`, `build/sym` and
`build/benches`, and then runs `signoff run` on `signoff/primitives.toml` and on `signoff/uwb_lna.toml`.
Each report is kept as `build/<config>.signoff.txt`.

The rebuilt check of signoff compares the committed views and testbenches with the ones just built. After a
change to a primitive, the grid or a testbench writer, run `make update-views` and commit the result along with
the change.

## Sign-off

The project needs `signoff`, a sign-off command installed on the build machine. It is not part of this
repository. It runs DRC, LVS, RC extraction and the testbenches named in a configuration and ends with its
verdict on the last line. A configuration is signed off only when that line reads `SIGNOFF PASS`. A verdict of
`SIGNOFF OPEN` means that every check that failed is listed as an open item.

## Open items

Open items are kept in `signoff/pending`, one row per item with its reason. They cover the LNA, which is not
built yet, and the primitives still to come. CI prints the list at the end of every run.

The list is locked with the specification. Rows can be dropped or narrowed as items close, and a new row is accepted only
when its reason starts with `tool:`.
