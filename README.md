# FURB

FURB is a Python library of layout primitives for RF front ends in IHP SG13G2 (PDK ihp-sg13g2). Each primitive
is a function that takes a cell name and its parameters and returns a cell with its layout, a SPICE subcircuit,
an xschem symbol and a netlist for the kit's LVS deck. A 1.2 V ultra-wideband LNA (common gate, common source,
common drain) will be built from these primitives and signed off over corners, mismatch and RC extraction.

The multi-finger MOS transistors, the common-centroid bias mirror, the matched pair, the rppd and rsil
resistor arrays, the MIM capacitor arrays, the guard rings, the RF pad and the spiral inductors with FURB's
own pi model are built so far. They are described in the note "FURB primitives" in doc/, and each inductor
has a datasheet in `doc/datasheets`. The LNA exists as a sized schematic and a layout, both written from its block
description `blocks/uwb_lna/design.py` (note "The uwb_lna block", section "Layout"); its RC extraction comes
later.

## Tools

| Tool | Used for |
|------|----------|
| Python 3.11 with venv | the package, its tests and the testbench post scripts, in `.venv` |
| Python 3.12 | klayout-pex, in `.venv-kpex` |
| KLayout 0.30 | the kit's PCells (inductors), DRC and extraction |
| ngspice 45 with `vlnggen` | every testbench, and the build of `control.v` for d_cosim |
| Verilator | `control.v`, compiled through `ngspice vlnggen` |
| Icarus Verilog | the control register's own testbench |
| xschem 3.4.7 | the test that netlists a schematic of a FURB symbol |
| Magic, Netgen | signoff's checks |
| signoff | the sign-off (see below) |

`.ci/run` installs with apt what a fresh Debian machine lacks of make, git and python3-venv, and Debian's
xschem, ngspice, KLayout, Verilator and Icarus Verilog where the machine has none of its own. Magic, Netgen and
signoff come with the machine, and `.ci/run` stops with `missing tool: NAME` when one is absent.

PDK_ROOT must name the folder that holds `ihp-sg13g2` (here `/opt/pdk`) in every shell that runs make, the
tests or a primitive, so set it in the shell's profile. Every rule value and layer number is read from the kit,
and a run without PDK_ROOT ends with "PDK_ROOT is not set".

```
export PDK_ROOT=/opt/pdk
make setup          # .venv with the package and its test extra, .venv-kpex with klayout-pex
```

## Using a primitive

A primitive is built from its kind and parameters, lengths in um. From the command line, the cell takes the
grid's name for its parameters unless `--name` gives one, and its GDS, SPICE subcircuit, xschem symbol and
netlist for the kit's LVS deck go under `--out` (`gds/`, `spice/`, `sym/` and `lvs/`, by default in `cells/`):

```
.venv/bin/python -m furb.build nmos w=2 l=0.13 nf=4 ring=0.6 --out cells
.venv/bin/python -m furb.build mirror w=4 l=4 nf=2 ratios=1,4 --name bias_mirror --out cells
```

Keep your own cells out of `build/`: signoff's rebuilt check holds every view found there against the committed
ones, and an extra cell fails it.

A bad value ends in one line naming what was refused and what is accepted, with exit status 2. From Python,
every primitive is imported from `furb.primitives`:

```python
from furb.primitives import nmos

cell = nmos("nmos_in", w=2, l=0.13, nf=4, ring=0.6)
cell.write_gds("nmos_in.gds")
open("nmos_in.spice", "w").write(cell.spice())
open("nmos_in.sym", "w").write(cell.symbol())
open("nmos_in.cdl", "w").write(cell.lvs_spice())
```

| Kind | Parameters (defaults) | Ports |
|------|------------------------|-------|
| nmos, pmos | w, l, nf, ring (0.5) | D G S B |
| mirror | w, l, nf, ratios, rows (1), ring (0.5), kind (nmos) | D0 ... Dn-1 G S B |
| pair | w, l, nf, ring (0.5), kind (nmos) | DA DB GA GB S B |
| rppd_array, rsil_array | w, l, units, connect (series, parallel, separate), dummies (false) | A B SUB |
| cmim_array | w, l, cols, rows, joined (true) | TOP BOT |
| guard_ring | inner_w, inner_h, ring, kind (p+ or nwell) | VSS or VDD |
| rf_pad | size, shield (Metal1 or Metal2) | PAD VSS |
| inductor | w, s, d, turns, kind (inductor2) | LA LB VSS |

w of a MOS kind is the total width over nf fingers. The notes "FURB primitives" and "FURB layout rules" in
`doc/` give each primitive's layout and limits. The symbols are of xschem's type primitive: a schematic that
places one netlists to an instance line of the cell's subcircuit, so the testbench must include the cell's SPICE
(`.include cells/spice/NAME.spice` for a cell built as above, `views/spice/NAME.spice` for a grid cell).

The SPICE subcircuit calls the kit's devices as subcircuits (X lines), the form ngspice simulates. The `.cdl`
netlist holds the same devices in the form of the kit's own KLayout LVS deck (M, R, C and L lines with the
device names of the kit's xschem symbols), and every port is labelled on the text purpose of its metal as well
as on the pin purpose, so a cell can be checked with the kit's flow. Note "FURB primitives", section "Netlists
for the kit's LVS deck", gives the mapping and the deck's result on every grid cell. FURB's sign-off stays
signoff's, which reads the SPICE view.

## Repository

- `furb/` contains the package: the kit reader, drawing helpers, the cell class, the primitives, the grid of
  cells that make builds, and the writers of views and testbenches.
- `blocks/uwb_lna/` holds the LNA's description (`design.py`), the search over its signal path (`search.py`,
  which writes `choice.json`), its sizing (`sizing.py`, which derives the sizes from `choice.json` and the gm/ID
  tables and writes `params.json`) and the writer of its testbenches.
- `views/` holds the committed SPICE subcircuits (`views/spice`), xschem symbols (`views/sym`) and netlists for
  the kit's LVS deck (`views/lvs`) of every grid cell, and the LNA's LEF (`views/lef`).
- `benches/` holds the committed testbenches, generated from the grid (`benches/primitives/*.sp`) and by
  `blocks/uwb_lna/benches.py` (`benches/uwb_lna/*.sp`).
- `models/` holds `inductors.lib`, the inductors' pi model as SPICE subcircuits, generated by
  `furb/models/inductor_pi.py`.
- `signoff/` holds the sign-off configurations (`primitives.toml`, `uwb_lna.toml`) and the list of open items
  (`pending`).
- `rules/` holds FURB's own layout rule script, `furb_rules.py`.
- `tests/` holds the pytest suite. Inputs we write go in `tests/cases`, files from elsewhere in
  `tests/fixtures`.
- `doc/` holds the engineering notes.
- `.ci/run` is the CI script.

Build output goes to `build/`, which is not committed.

## Build and test

```
make                # every layout, netlist, symbol, testbench, model and extraction, then both sign-offs
make gds views      # the layouts, netlists, symbols and testbenches alone, without the sign-offs
make test           # pytest in .venv
make rules          # FURB's own layout rules on every built layout, into build/rules
make geometry       # the common-centroid and symmetry proofs alone
make model-test     # the inductor model against ngspice and the Wheeler expression
make noise-test     # the noise measurement against its hand cases
make iip3-test      # the IIP3 measurement against a cubic transconductor
make pex            # klayout-pex on every inductor, into build/pex
make pad-hand       # the pads' extracted capacitance against the hand value
make search         # the search over the LNA's signal path, into blocks/uwb_lna/choice.json (18 min with --jobs 6 on six cores)
make sizing         # the LNA's sizes derived and evaluated at nine points, into blocks/uwb_lna/params.json
make gmid           # gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the nine points, into build/gmid
make cosim          # control.v built by Verilator (ngspice vlnggen), for the test that holds the benches' flip-flops against it
make register-test  # the control register in Icarus Verilog, and the benches' flip-flops against it
make datasheets     # the inductor datasheets, from the last sign-off run
make update-views   # copy the built views, testbenches and model library into the repository
bash .ci/run        # what CI runs
```

klayout-pex needs Python 3.12. `make setup` takes it from pyenv where it has one, or else `python3.12` on
the PATH (set KPEX_PYTHON to choose another).

`make` builds every cell of the grid and the LNA's layout from source into `build/gds` (the LNA's LEF into
`build/lef`), runs FURB's own layout rules on them (note
"FURB layout rules" in doc/), writes `build/spice`, `build/sym`, `build/benches`, the model library and the
inductors' extracted netlists, and then runs `signoff run` on `signoff/primitives.toml` and on
`signoff/uwb_lna.toml`. Both sign-offs run on every `make`, even with nothing changed, so use `make gds views`
while working on a cell. Each report is kept as `build/<config>.signoff.txt`, and its last line is the
verdict. `make` exits 0 on `SIGNOFF OPEN` as well as on `SIGNOFF PASS`, so read that line rather than the exit
status.

These times were taken on two cores (`taskset -c 4,5`) with an empty HOME on a fresh clone of commit 072dee8,
running the commands of this README in the order below:

| Command | Time |
|---------|-----:|
| `make setup` | 39 s |
| `make gds views` | 45 s |
| `make`, after `make gds views` | 506 s |
| `make` again, nothing changed | 414 s |
| `make test` | 294 s |

The rebuilt check of signoff compares the committed views and testbenches with the ones just built, and a test
compares `models/inductors.lib` with the one the model writes (signoff would read a `.lib` as Liberty). After a
change to a primitive, the grid, a testbench writer or the model, run `make update-views` and commit the
result along with the change.

## Time-outs

Every limit of a design is a count of steps or samples. Time-outs only guard against a hang. They are set at
more than ten times the slowest run of each kind measured on 2 cores with both cores held busy by two spinning
processes (`taskset -c 6,7 pytest` over the inductor, LNA hand model, IIP3, bench, view, mismatch and
scikit-rf tests on commit 609241f):

| Run | Slowest | Time-out |
|-----|--------:|---------:|
| ngspice through `furb.measure.ngspice` | 0.81 s | 120 s |
| the inductor PCell in klayout | 5.44 s | 300 s |
| the tests' own ngspice, xschem and post-script runs | 0.51 s | 60 s |
| klayout-pex on a bare coil (`furb/pex/winding.py`) | 7.5 s on an idle machine, not yet under the load | 600 s |

The sizing runs of `blocks/uwb_lna/sizing.py` took at most 0.33 s each on the same two cores without the load.
A run that reaches its time-out fails.

## Sign-off

The project needs `signoff`, a sign-off command installed on the build machine. It is not part of this
repository. It runs DRC, LVS, RC extraction and the testbenches named in a configuration and ends with its
verdict on the last line. A configuration is signed off only when that line reads `SIGNOFF PASS`. A verdict of
`SIGNOFF OPEN` means that every check that failed is listed as an open item.

## Open items

Open items are kept in `signoff/pending`, one row per item with its reason. They cover the LNA's RC
extraction and the rows that wait for it, its listed misses, six primitive cells that signoff's lvs cannot judge,
and the next release's blocks. CI prints the list at the end of every run.

The list is locked with the specification. Rows can be dropped or narrowed as items close, and a new row is accepted only
when its reason starts with `tool:`.
