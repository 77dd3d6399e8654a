# FURB primitives

Every primitive is a function that takes a cell name and its parameters and returns a cell with its layout,
ports and devices. Lengths are in um. The table lists what is built so far.

| Primitive | Ports | Parameters |
|-----------|-------|------------|
| `nmos`, `pmos` | D, G, S, B | w, l, nf, ring |
| `mirror` | D0 ... Dn-1, G, S, B | w, l, nf (of one unit), ratios, rows, ring, kind |
| `pair` | DA, DB, GA, GB, S, B | w, l, nf (of each device), ring, kind |
| `rppd_array`, `rsil_array` | A, B (A0, B0 ... when separate), SUB | w, l, units, connect, dummies |
| `cmim_array` | TOP (TOP0 ... when apart), BOT | w, l, cols, rows, joined |
| `guard_ring` | VSS (p+) or VDD (nwell) | inner_w, inner_h, ring, kind |
| `rf_pad` | PAD, VSS | size, shield |
| `inductor` | LA, LB (LC for inductor3), VSS | w, s, d, turns, kind |

The three MOS primitives are drawn by one finger-row drawer: fingers on a shared diffusion, a gate strap on GatPoly and
Metal1 above, drains through Via1 onto Metal2, sources on Metal1 down to a source bar on Metal1 and Metal2,
and a closed substrate ring around everything.

## MOS transistors

`nmos(name, w, l, nf, ring=0.5)` and `pmos(name, w, l, nf, ring=0.5)` draw a multi-finger sg13_lv_nmos or
sg13_lv_pmos inside its own substrate ring. Lengths are in um and `nf` is an integer. The device is split into
`nf` fingers of `w/nf` each, and neighbouring fingers share their diffusion.

### Layout

We draw the device as follows.

- Source and drain columns alternate along the Activ, starting with a source on the left. Every column is
  filled with contacts.
- The gates are joined by a GatPoly strap along the top, contacted to a Metal1 strap over it.
- For more than 8 fingers a second GatPoly strap is placed along the bottom. It is contacted through a Metal1
  pad under each drain column, and the pads are joined on Metal2 and taken up the left side of the device to
  the top strap.
- Each drain column goes up through Via1 onto a Metal2 stripe, and the stripes end in a drain bar above the
  gate strap.
- The source columns are wider than the drain columns and stay on Metal1 down to a source bar below the device.
  The bar is drawn on Metal1 and on Metal2, joined by a Via1 array.
- The ring is a closed Activ ring of width `ring` with Metal1 over it and contacts on all four sides. For nmos
  it is a ptap (Activ in pSD). For pmos it is an ntap, and the NWell covers the ring and the device.

The bottom gate strap is routed through the drain side because the source path must stay free of Via1. The
source resistance degenerates the device and so sets its saturation current, while the drain resistance
barely matters in saturation. We measured this with `signoff sim signoff/primitives.toml mos --corner ff --at
temp=-40` during the layout work. The 40 um nmos read 0.959 with its sources through Via1 onto Metal2 and
0.385 um bars, and 0.975 with the via-free source path, source columns widened to the Metal1 wide-line
spacing and the bars below. Zeroing every extracted resistor of the same netlist gave a ratio of exactly 1, so
the row measures wiring and contacts alone.

The drain and source bars are half as tall as the Activ is wide, and no less than one grid step under the
Metal2 wide-line width (Mn_e_w). A small cell therefore keeps its bars just narrow enough for the ordinary
Metal2 spacing. A bar at or over the wide-line width is spaced by the wide-line rule.

Every coordinate is on the 5 nm grid. Every rule value is read from the kit's `sg13g2_tech.json` by its
techParams key and none is typed into the code. Layer numbers come from the kit's KLayout layer properties
(`sg13g2.lyp`), because the stream map `sg13g2.map` lists only the metals, vias and pins and none of the front-end
layers (Activ, GatPoly, Cont, pSD, NWell).

### Ports

Each port is a pin shape in the top cell, with its label on the metal's pin and text purposes.

| Port | Layer  | Shape                               |
|------|--------|-------------------------------------|
| D    | Metal2 | drain bar above the gate strap      |
| G    | Metal1 | top gate strap                      |
| S    | Metal2 | source bar below the device         |
| B    | Metal1 | bottom side of the substrate ring   |

### Schematic and symbol

The subcircuit holds one kit device, written from the cell's device list and never from its layout, so LVS
compares two independent descriptions.

```
.subckt nmos_w4u_l130n_nf8_r0u5 D G S B
XM1 D G S B sg13_lv_nmos w=4u l=0.13u ng=8
.ends nmos_w4u_l130n_nf8_r0u5
```

No instance carries `m=`. The xschem symbol has the same pins in the same order (D, G, S, B).

The symbol is of xschem type primitive, so the netlister writes only the instance line of its format attribute
and never a `.subckt` of its own. A testbench that places the symbol must include the cell's netlist from
`views/spice` along with the kit's models.

### Parameter limits

An input outside these limits raises ValueError naming the parameter or the rule. The values are those of
ihp-sg13g2 as read from the kit.

| Parameter        | Limit                                   | Source                                         |
|------------------|-----------------------------------------|------------------------------------------------|
| w, l, ring       | finite, on the 5 nm grid, above zero    | grid                                           |
| w                | at most 1000 um                         | nmos_maxNG x nmos_maxW, pmos_maxNG x pmos_maxW |
| w/nf             | at least 0.3 um                         | larger of nmos_minW/pmos_minW (0.15 um) and Cnt_a + 2 Cnt_c (0.3 um) |
| w/nf             | a multiple of 10 nm                     | the kit's contact rows                         |
| w/nf             | at most 10 um                           | nmos_maxW, pmos_maxW                           |
| l                | 0.13 um to 10 um                        | nmos_minL/pmos_minL, nmos_maxL/pmos_maxL       |
| nf               | integer, 1 to 100                       | nmos_maxNG, pmos_maxNG                         |
| ring             | at least 0.3 um, at most the stated bound under Upper bounds | Cnt_a + 2 Cnt_c |
| name             | a letter, then letters, digits or `_`   | cell name                                      |

### Grid

The grid holds 14 MOS cells, 7 of each kind, beside the mirrors and pairs listed further down. A cell's name is made from its parameters, so
`nmos_w4u_l130n_nf8_r0u5` has w = 4 um, l = 130 nm, 8 fingers and a 0.5 um ring. The grid covers one and
16 fingers, gate lengths of 0.13, 1 and 2 um, the 0.3 um finger and rings of 0.5 and 1 um.

| Cell                       | w (um) | l (um) | nf | w/nf (um) | ring (um) |
|----------------------------|-------:|-------:|---:|----------:|----------:|
| nmos_w0u3_l130n_nf1_r0u5   |    0.3 |   0.13 |  1 |       0.3 |       0.5 |
| nmos_w2u_l130n_nf4_r0u5    |      2 |   0.13 |  4 |       0.5 |       0.5 |
| nmos_w4u_l130n_nf8_r0u5    |      4 |   0.13 |  8 |       0.5 |       0.5 |
| nmos_w40u_l130n_nf16_r1u   |     40 |   0.13 | 16 |       2.5 |         1 |
| nmos_w5u_l1u_nf2_r0u5      |      5 |      1 |  2 |       2.5 |       0.5 |
| nmos_w10u_l2u_nf4_r1u      |     10 |      2 |  4 |       2.5 |         1 |
| nmos_w0u6_l130n_nf2_r1u    |    0.6 |   0.13 |  2 |       0.3 |         1 |
| pmos_w0u3_l130n_nf1_r0u5   |    0.3 |   0.13 |  1 |       0.3 |       0.5 |
| pmos_w2u_l130n_nf4_r0u5    |      2 |   0.13 |  4 |       0.5 |       0.5 |
| pmos_w8u_l130n_nf8_r0u5    |      8 |   0.13 |  8 |         1 |       0.5 |
| pmos_w32u_l130n_nf16_r1u   |     32 |   0.13 | 16 |         2 |         1 |
| pmos_w5u_l1u_nf2_r0u5      |      5 |      1 |  2 |       2.5 |       0.5 |
| pmos_w10u_l2u_nf4_r1u      |     10 |      2 |  4 |       2.5 |         1 |
| pmos_w0u6_l130n_nf2_r1u    |    0.6 |   0.13 |  2 |       0.3 |         1 |

### Saturation current row

`signoff` runs DRC, LVS and extraction on every grid cell. Our own spec row, `mos_isat`, checks what the
extracted wiring costs in drive. The testbench `benches/primitives/mos.sp` is generated from the grid. It
drives every extracted cell and a bare kit device of the same size at |VGS| = |VDS| = VDD = 1.2 V, with source
and bulk at 0 V. It prints the ratio of the two drain currents for each cell and the least of them as
`isat_ratio_min`.

The row requires `isat_ratio_min` of at least 0.97 at tt, ss and ff, each at -40, 27 and 125 degC, on the
extraction with wire resistance (`parasitics = "rc"`). The ss corner takes the worst-case resistor and
capacitor corners, and ff the best-case ones.

### Results

The figures below come from `signoff run signoff/primitives.toml` on the commit that adds the mirror and pair
sections of this note (21 cells, 33 s on 8 cores).

| Check     | Result                                                    |
|-----------|-----------------------------------------------------------|
| drc       | 21 of 21 cells clean                                      |
| lvs       | 21 of 21 cells match                                      |
| pex       | 21 of 21 cells extracted                                  |
| rebuilt   | committed views and testbenches equal the built ones      |
| mos_isat  | 0.9753 worst (ff, -40 degC), 0.9753 to 0.9875 over the nine points |
| faults    | 2 of 2 caught                                             |
| verdict   | SIGNOFF PASS                                              |

The worst cells are the 16-finger 40 um nmos (`nmos_w40u_l130n_nf16_r1u`) and the 8-finger 4 um nmos
(`nmos_w4u_l130n_nf8_r0u5`). Almost all of their loss is contact resistance on the source side.

## Common-centroid mirror

`mirror(name, w, l, nf, ratios, rows=1, ring=0.5, kind="nmos")` draws a current mirror whose device k holds
`ratios[k]` units of w, l and nf fingers. All devices share G and S. The cell does not tie D0 to G, so the
block above chooses the diode.

### Placement

A unit is placed as two half-unit slots when nf is a multiple of 4, and as one slot when nf is only even. The
slots begin and end on source columns, so neighbouring slots share their diffusion. One row is a palindrome of
slots, which puts every device's centroid on the row's centre (1:1 becomes ABBA with half units, 1:4 becomes
BBABB). Two rows are point-symmetric, the second row being the first in reverse order. A dummy slot with gate
and drains tied to S stands at each end of every row.

Ratios that cannot be centred raise ValueError and say why. In one row at most one device may have an odd
slot count, and in two rows every device needs an even one. An odd nf is refused because a unit would end on
a drain column.

### Routing

Each device's drain columns go up on Metal2 stripes to its own Metal3 bar, and the bars are stacked above the
gate strap in device order. With two rows, the second row is mirrored about the horizontal axis above the
first, so both rows' bars meet in the middle. Metal4 risers beside the array join each device's two bars, a
Via1 to Via3 stack on a shared source column joins the two gate straps, and a Metal2 riser on the left joins
the two source bars. The mirror's source bar is kept at its narrowest, since it carries bias currents only.

The schematic holds one kit device per mirror device, with w and ng scaled by its ratio, and one shorted
dummy device (`XMD S S S B`) for all dummy slots.

### Geometry proof

`furb/geometry.py` reads a built GDS with klayout.db and extracts the connectivity from the diffusion beside
each gate through Cont and Via1 to Via3 up to the drain labels. Each gate (GatPoly over Activ) is assigned to
the drain net of the diffusion it borders. A gate between two source pieces is a dummy. A short, a gate
between two drains or a drain without gates fails the proof, and a missing drain label raises an error. The
mirror holds when every device's gate-area centroid lies within one grid step (5 nm) of the centroid of all
its device gates. The pair holds when A's gates mirrored about the vertical axis equal B's.

The tests run both proofs on every grid cell, on each cell with its fourth finger moved by 0.5 um (which must
fail), on a 1:4 mirror with one of D0's fingers moved by 10 nm (D0 is 4 nm off, which holds) and by 15 nm
(6 nm off, which fails), and on cells with a drain label removed.

### Mirror grid

| Cell | kind | w, l (um) | nf | ratios | rows | ring (um) |
|------|------|-----------|---:|--------|-----:|----------:|
| mirror_nmos_w4u_l4u_nf4_1x1_row1_r0u5 | nmos | 4, 4 | 4 | 1:1 | 1 | 0.5 |
| mirror_nmos_w4u_l4u_nf2_1x4_row1_r0u5 | nmos | 4, 4 | 2 | 1:4 | 1 | 0.5 |
| mirror_nmos_w4u_l4u_nf2_1x2x4_row1_r0u5 | nmos | 4, 4 | 2 | 1:2:4 | 1 | 0.5 |
| mirror_nmos_w8u_l4u_nf4_1x2x4_row2_r1u | nmos | 8, 4 | 4 | 1:2:4 | 2 | 1 |
| mirror_pmos_w4u_l4u_nf4_1x1_row1_r0u5 | pmos | 4, 4 | 4 | 1:1 | 1 | 0.5 |

## Matched pair

`pair(name, w, l, nf, ring=0.5, kind="nmos")` draws A and B of nf fingers each with a common source,
mirror-symmetric about the vertical axis, with a 2-finger dummy at each end. nf must be even, so that A and B
end on the source column on the axis. The drains go to separate Metal2 bars (DA, DB) and the gates to
separate straps (GA, GB). The grid holds `pair_nmos_w8u_l130n_nf4_r0u5` and `pair_pmos_w4u_l1u_nf2_r1u`.
The pairs have no bench yet, so signoff judges them in drc, lvs and pex only.

## Mirror benches and results

The testbench `benches/primitives/mirror.sp` is generated from the grid. Each mirror's input is fed with
20 uA per unit square (20 uA x W/L per unit) and diode-connected through a 0 V source, and every output is
held at the input's drain voltage by a bench-only VCVS. Channel-length modulation therefore drops out and
the figures show the cell's own matching on its extracted netlist. The bench prints each output's current
over the input's, divided by its nominal ratio (`CELL_ratioK`), each cell's largest error in percent, and the
largest of all (`error_max_pct`).

Our rows are `mirror_error` (at most 1 % at tt, ss and ff, at -40, 27 and 125 degC) and one
`spread_CELL` row per mirror (sigma/mean of `CELL_ratio1` over 30 fixed-seed mismatch samples at tt, at most
0.01).

The hand sigma comes from the kit's mismatch model (`sg13g2_moslv_mismatch.lib`). Every extracted finger is
its own instance with one-sigma draws of delvto (3.9 mV for nmos, 2.2 mV for pmos, over sqrt(w l)), factuo
(0.5 % and 0.33 %, over sqrt(w l)), dw (4 nm) and dl (2 nm). A device of n fingers averages n such draws, and
the threshold term is weighted by gm/Id from a nominal ngspice run of bare instances at the bench's current.
The table comes from `python -m furb.models.mismatch` (hand sigma) and from `signoff run
signoff/primitives.toml` on the commit that adds this section (systematic error and Monte Carlo sigma).

| Cell | Unit area (um2) | gm/Id (1/V) | Hand sigma/mean | Monte Carlo sigma/mean |
|------|----------------:|------------:|----------------:|-----------------------:|
| mirror_nmos_w4u_l4u_nf4_1x1_row1_r0u5 | 16 | 5.71 | 0.855 % | 0.892 % |
| mirror_nmos_w4u_l4u_nf2_1x4_row1_r0u5 | 16 | 5.73 | 0.661 % | 0.548 % |
| mirror_nmos_w4u_l4u_nf2_1x2x4_row1_r0u5 | 16 | 5.73 | 0.724 % | 0.660 % |
| mirror_nmos_w8u_l4u_nf4_1x2x4_row2_r1u | 32 | 5.73 | 0.512 % | 0.508 % |
| mirror_pmos_w4u_l4u_nf4_1x1_row1_r0u5 | 16 | 2.75 | 0.375 % | 0.342 % |

The largest systematic error is 0.139 % (ff, -40 degC), and the nine points lie between 0.082 % and
0.139 %. The 1:1 mirror with 16 um2 units has the least margin on its spread row (0.892 % against 1 %). A test
also holds the hand sigma of that unit against 30 ngspice samples of bare per-finger instances and fails
outside 0.7 to 1.4 times. `pytest -s tests/test_mismatch.py -k hand_sigma_against` on commit 8fb909f printed
0.805 % from the samples against 0.855 % by hand.

Two faults guard these parts in every sign-off run. A patch that moves the Metal4 drain risers of the
two-row mirror 0.1 um too close must fail drc (it is caught as M4.b), and a patch that draws the fourth finger
of every row with dummies 0.5 um to the right must make `make geometry` print "common-centroid proof failed".

## Resistor arrays

`rppd_array(name, w, l, units, connect, dummies=False)` and `rsil_array(...)` place units of w x l in a row,
joined on Metal1 as `connect` says: "series" (a serpentine, alternate ends joined), "parallel" (one bar on
each end) or "separate" (every unit on its own A and B). With dummies, one unit more stands at each end with
both heads tied to the substrate ring. A ptap ring of one contact width surrounds the array and is the SUB
port, the third terminal of the kit's devices.

Each unit is drawn as the kit draws its device: GatPoly with PolyRes over the body, one row of contacts at
each head, and EXTBlock over the row. rppd adds pSD over the row and SalBlock over the body, 0.2 um short of
the contacts (Rppd.c holds that distance exactly, so a head keeps one contact row). rsil adds the RES marker.
Neighbouring units stand 0.4 um apart, so their SalBlocks abut. Widths and lengths under the kit's minimum
(rppd_minW, rppd_minL, rsil_minW, rsil_minL), off the grid or not a multiple of 10 nm raise ValueError.

signoff's lvs does not compare resistor bodies. The row `res_error` stands in for it: the testbench
`benches/primitives/res.sp` drives every path of every extracted array with 0.1 V and compares its current with
that of the cell's own schematic devices (the same kit devices, no wiring). The row holds the largest error at
1 % at tt, ss and ff, -40, 27 and 125 degC, so it also shows that the drawn sizes are the schematic's.

The contacts set how small a unit can be. Magic gives each contact cut 15 ohm and no temperature coefficient,
while the kit's model gives the head rzspec/w (rppd 35 ohm um, of which 4.5 ohm um is left to the extraction;
rsil 4.5 ohm um, all of it left to the extraction) with the body's temperature coefficient. During the layout
work (`signoff sim signoff/primitives.toml res`) a 0.5 um wide rppd with one contact per head read 1.04 %
high at tt, 27 degC, and rsil units of 0.5 x 2, 2 x 20 and 2 x 80 um read up to 27 %, 3.9 % and 1.02 % high
(the last two at ff, -40 degC). The grid therefore uses rppd units of 1 um width and rsil units of 2 x 100 um.

| Cell | Units | Connection | Resistance at tt, 27 degC |
|------|------:|------------|--------------------------:|
| rppd_w1u_l2u_n1_ser | 1 | series | 584.9 ohm |
| rppd_w1u_l10u_n4_ser_dum | 4 | series, dummies | 10562 ohm |
| rppd_w1u_l4u_n3_par_dum | 3 | parallel, dummies | 366.5 ohm |
| rppd_w1u_l2u_n2_sep | 2 | separate | 584.9 ohm each |
| rsil_w2u_l100u_n1_ser | 1 | series | 351.7 ohm |
| rsil_w2u_l100u_n3_ser_dum | 3 | series, dummies | 1056.2 ohm |

## MIM capacitor arrays

`cmim_array(name, w, l, cols, rows, joined=True)` places cols x rows cap_cmim units of w x l on one Metal5
bottom plate (BOT), 0.6 um past the outer MIM edges. The TopVia1 array of a unit is inset by its TopMetal1
enclosure, so the top plate ends on the MIM edge. Joined top plates are one TopMetal1 sheet over every unit
(TOP); apart, each unit keeps its own plate (TOP0, TOP1 ...), and the units stand far enough apart for the
TopMetal1 spacing. Sizes under Mim_a, areas outside Mim_f to Mim_g and off-grid values raise ValueError. The
arrays keep `parasitics = "c"`, because Magic's resistance extraction writes no resistor for a cell without
MOS.

The row `cap_error` compares the capacitance of every top plate at 1 GHz (`benches/primitives/cap.sp`) with
the cell's own schematic and holds it at 2 %. The extracted array adds the fringe between the plates outside
the MIM and from the top plate to the substrate, about 1 fF for a 5 x 5 um unit (2.6 % in the first run), so
the single-unit grid cell is 10 x 10 um.

| Cell | Units | Top plates | Capacitance at tt, 27 degC, 1 GHz |
|------|------:|------------|----------------------------------:|
| cmim_w10u_l10u_1x1_join | 1 | joined | 153.7 fF |
| cmim_w18u_l18u_2x2_join | 4 | joined | 1964.8 fF |
| cmim_w7u_l7u_2x1_apart | 2 | apart | 75.8 fF each |

## Hand values of the passives

The hand values read the kit's figures, which are those of the SG13G2 Process Specification (Section 2.8:
rppd 260 ohm/sq and its contact resistance, 35 ohm um over the width at each end; Section 2.12: MIM 1.5 fF/um2
and 40 aF/um of perimeter). `python -m furb.measure.hand` prints them beside the cell's own schematic simulated
at tt, 27 degC, and a test fails when the two differ by more than 5 %. The extracted figure comes from
`signoff sim signoff/primitives.toml res` (and `cap`) on the commit that adds this section.

| Cell | Hand value | Schematic | Extracted |
|------|-----------:|----------:|----------:|
| rppd_w1u_l10u_n4_ser_dum | 10680 ohm | 10557 ohm (-1.15 %) | 10562 ohm (-1.10 %) |
| cmim_w18u_l18u_2x2_join | 1955.5 fF | 1955.5 fF (0.00 %) | 1964.8 fF (+0.48 %) |

The rppd schematic reads low because the kit's model widens the body by 6 nm (weff).

## Results of the grid

`signoff run signoff/primitives.toml` on commit 63f03bc read OPEN on the 45 cells: drc,
pex and rebuilt clean on all of them, lvs clean on the 39 that hold a device (the rings and pads stand open, as
below), all three faults caught, and the rows at their worst as follows.

| Row | Worst | Where | Limit |
|-----|------:|-------|------:|
| mos_isat | 0.9753 | ff, -40 degC | at least 0.97 |
| mirror_error | 0.139 % | ff, -40 degC | at most 1 % |
| spread (1:1 mirror) | 0.892 % | tt, 30 samples | at most 1 % |
| res_error | 0.819 % | ff, -40 degC | at most 1 % |
| cap_error | 1.777 % | ff, -40 degC | at most 2 % |
| pad_c | 38.23 fF | every corner | at most 60 fF |
| ind_srf | 21.09 GHz | tt, 125 degC | at least 20 GHz |

## Guard rings

`guard_ring(name, inner_w, inner_h, ring, kind="p+")` draws a closed tie of width `ring` around an inner box
from the origin to (inner_w, inner_h): Activ with pSD for "p+" (port VSS), or Activ in an NWell annulus for
"nwell" (port VDD), with Metal1 over it and contacts on all four sides. The implant or well reaches into the
inner box by its enclosure (pSD_c or NW_e), so the inner box must be at least twice that plus the notch rule
(pSD_b or NW_b). The LNA will place one instance of it around its RF core under a name its own layout rule
can find.

## RF pad

`rf_pad(name, size, shield="Metal1")` draws a square TopMetal2 pad with its dfpad mark and a passivation
opening inset by Pas_c, and a TopMetal2 exit of Pad_fR (7 um) towards the core, which carries the PAD port.
Below it lies a shield on Metal1 or Metal2 (port VSS): 5 um strips with 1.5 um slots, joined by one spine on
the far side, so no loop is left for eddy currents. The strips fill the pad's width exactly and the margin
outside it, because a strip across a side of the pad reads as a short metal exit under Pad.fR. The shield
reaches past the pad by the distance from TopMetal2 down to it (10 um for Metal1, 9 um for Metal2), which
catches most of the fringe field. Pads under Pad_aR (30 um) raise ValueError, and so does a size that is no
multiple of 10 nm, because the exit is centred on the pad.

The row `pad_c` holds the largest PAD to VSS capacitance at 1, 6 and 10.6 GHz (`benches/primitives/pad.sp`,
the substrate on VSS) at 60 fF. That is the pad capacitance the sizing of the LNA's input match assumes (the
case of finding O1 in the design review of the FURB plan).

The hand value is the parallel plate through the oxide between TopMetal2 and the shield, read from the itf
stack, plus a fringe term along every edge: C = eps (1.15 A/d + 1.40 (t/d)^0.222 P), the two terms of Sakurai
and Tamaru's strip-over-plane estimate, with the exit counted in A and P and t the TopMetal2 thickness.
`make pad-hand` compares it with the sum of the extracted capacitances on PAD in the last sign-off's netlists
and fails outside 30 %. The figures below come from `signoff run signoff/primitives.toml` and `make pad-hand` on
the commit that adds this section. The capacitance does not change with frequency, since the pad has no
resistance in series worth the name.

| Pad | Shield | d (um) | Hand value | Extracted at 1, 6 and 10.6 GHz | Deviation |
|-----|--------|-------:|-----------:|-------------------------------:|----------:|
| rf_pad_s60u_m1 | Metal1 | 9.73 | 26.0 fF | 22.1 fF | -15.1 % |
| rf_pad_s80u_m2 | Metal2 | 8.74 | 44.9 fF | 38.2 fF | -14.7 % |

## What lvs compares for the ring and the pad

The ring and the pad hold no device, so their schematics are subcircuits with ports only. signoff's lvs
refuses such a schematic ("the schematic holds no device"), and each of these cells stands in
signoff/pending with a reason that starts with "tool:". In its place the geometry tests extract the
connectivity of the built GDS from diffusion through every metal and via and prove what lvs would compare:
every port is labelled on a metal, and no two ports share a net (a pad with a VSS label on its TopMetal2 must
fail). The tests also prove from the GDS that each ring's diffusion and Metal1 close around the inner box (a
ring with one side cut by 5 nm must fail).

## Spiral inductors

`inductor(name, w, s, d, turns, kind="inductor2")` places the kit's SG13_dev PCell (`inductor2`, or the
centre-tapped `inductor3`) inside `klayout -zz -r`, with KLAYOUT_PATH at the kit's klayout folder and the
layout's technology sg13g2, and copies the flattened coil into the cell. `d` is the inner diameter across the
flats of the octagon. Before the PCell is created, the script checks w against its Wmin, s against Smin, the
turns against minNr_t and d against the PCell's own `inductor_minD` for that w, s and turn count. Below that
diameter the PCell quietly draws a larger coil, so FURB raises ValueError instead. A p+ tie ring 5 um outside
the coil gives the substrate terminal a contact and a label.

| Port | Layer | Use |
|------|-------|-----|
| LA, LB | TopMetal2 for one turn, TopMetal1 for more | coil ends, at the PCell's pins |
| LC | TopMetal2 | centre tap, inductor3 only |
| VSS | Metal1 | p+ tie ring, the substrate terminal |

As on every port, the labels go on the text purpose as well as the pin purpose. signoff runs the kit's KLayout
LVS deck on coils, and that deck reads text labels only. The schematic device is `XL1 LA LB VSS inductor2
w=... s=... d=... nr_r=...`, with the substrate as third terminal as the kit's deck extracts it.

### Pi model

Neither the kit nor this machine has a model or a field solver for the coils, so `furb/models/inductor_pi.py`
holds FURB's own lumped model, and `models/inductors.lib` (generated from it, `make models`) writes it as the
subcircuits `inductor2` and `inductor` with the parameters w, s, d and nr_r in metres. Both hold the same
expressions as `.param` lines, the very text that Python evaluates.

- L is the current-sheet expression of Mohan et al. (1999) for an octagon, c1 = 1.07, c2 = 2.29, c3 = 0 and
  c4 = 0.19, with d_in = d and d_out = d + 2 n w + 2 (n - 1)(s + 10 nm) as the PCell steps its turns.
- Rdc counts the TopMetal2 turns along their centre line at 11 mohm/sq (SG13G2 Process Specification,
  Section 2.13), the TopMetal1 feeds and underpasses at 18 mohm/sq, and 2n TopVia2 arrays at 1.1 ohm per cut.
  The PCell puts floor((w + 0.06 um)/1.96 um) squared cuts in an array, so coils under 3.86 um wide have a
  single cut per array, and their vias dominate Rdc.
- Every resistance rises by 3.9e-3 per K from 27 degC. The kit's stack gives no temperature coefficient, so
  this is the value of aluminium films. At 125 degC Rdc is 38 % above its 27 degC value.
- The skin effect is a parallel R-L branch in series with Rdc. At 27 degC its real part at 6 GHz equals
  Rdc t / (delta (1 - exp(-t/delta))) - Rdc, with delta from the sheet resistance times thickness. At DC the
  branch is a short, so Rdc holds there. The branch also takes (Rac - Rdc)/omega off L at 6 GHz, so the
  extracted coils read 2 to 13 % less L at 6 GHz than at 1 GHz.
- The library writes every value at 27 degC and names no `temper`, because ngspice makes a resistor whose
  value depends on `temper` a behavioural element without thermal noise. Rdc carries the temperature by
  tc1 = 3.9e-3. Rskin carries tc1 = 1.530e-3 and tc2 = -1.654e-6, fitted so that TopMetal2's Rac - Rdc, with
  the skin depth growing as the square root of the resistivity, is exact at -40 and 125 degC. TopMetal1 rises
  0.7 % more by 125 degC, and Rdc + Rskin/2 stays within 0.06 % of the model's Rac for every grid coil. The
  inductance of the branch keeps its 27 degC value, because an inductor whose value depends on the
  temperature is a behavioural element too, which failed at the register's edges in the trim bench.
- Cox is the capacitance to the substrate. TopMetal2 lies 11.6 um up, several times the 2 to 4 um gaps
  between turns, so the substrate sees the winding as one band from d to the outer diameter. Cox is that
  band as a line over a plane, eps (1.15 W/H + 2.80 (T/H)^0.222) along its centre line, from Sakurai and
  Tamaru (Simple Formulas for Two- and Three-Dimensional Capacitances, the formula for a single line over a
  ground plane), with H the metal's height, T its thickness and eps the series permittivity of the stack
  below it. The fringe term is 2.6 to 10.5 times the plate term of a lone 8 to 2 um line. Both the band and
  the turns taken as lone lines lie above the true value, so the model takes the lesser (the band for every
  grid coil). The two feeds, 31 um each, are a pair of lines at their metal's height, taken the same way as one
  line or two. The PCell puts them s apart up to two turns and 3.41 w + 3.83 s apart from three. The
  underpasses lie in the band's shadow and add nothing. Cs is the 3 (n - 1) crossings of w x w between
  TopMetal1 and TopMetal2 that hold no via, between LA and LB.
- Cox lies along the winding. With LB grounded the voltage falls evenly from LA, so Cox stores the energy of
  Cox/3 at LA. The network puts Cox/2 at each end and -Cox/6 across the coil, the low-frequency pi of a
  uniform line. The common mode then keeps all of Cox, and the capacitance matrix stays positive.
- Ct is the capacitance between adjacent turns, also between LA and LB. Gap k (k = 0 to n - 2) runs along
  8 tan(pi/8) (d + 2w + s + 2k pitch), the centre line between two turns. Per metre it holds the sidewall
  plate, eps t/s with TopMetal2's 3 um and the oxide beside it, and the fringe of two coplanar strips,
  eps0 eps_f K(k')/K(k) with k = s/(s + 2w), where eps_f is the mean of the permittivities within s above the
  metal (nitride, then air) and within s below it (oxide). The thickness and every permittivity come from
  the itf stack. The fringe term is the conformal mapping of coplanar strips (Gupta, Garg, Bahl and
  Bhartia, Microstrip Lines and Slotlines, the chapter on coplanar lines), with K(k')/K(k) in Hilberg's
  closed form. That form holds up to k = 1/sqrt(2), so Python and ngspice both refuse s of 4.83 w or more.
- The n - 1 gaps lie in series across the turns. Below resonance the voltage falls evenly along the
  conductor, so each gap carries V/n, and the gaps store the energy of Ct = sum(C_k)/n^2 between the ends.
  This is the energy method that Zolfaghari, Chan and Razavi apply to the spirals of a stacked inductor
  (Stacked Inductors and Transformers in CMOS Technology, the section on stacked inductors), here applied
  to the gaps of one spiral. The plain series combination 1/sum(1/C_k) takes each turn as one node at one
  voltage. For two turns it puts the whole gap between the ends, four times the energy form, and for n
  equal gaps (n/(n - 1))^2 times it.
- `ox = 0` leaves Cox and Cs out but keeps Ct, because klayout-pex sees the coil as one net and cannot give
  the capacitance between its own turns (see Extraction).

The kit's stack gives no resistivity for the substrate, so the substrate's loss under the coil is not
modelled, and Q falls above its peak only through the skin branch and the capacitances. Coupling between
coils is not modelled either, so coils must keep one outer diameter apart. A coil whose skin branch would
exceed its own L (the PCell's default 35 pH coil with its 31 um feeds) is refused by Python and by ngspice
alike.

### Against an independent fit

An independent lumped fit of the kit's inductor2 PCell, made from an openEMS simulation of the drawn cell,
was filed with the figures below for w = 8.22 um, s = 3.74 um, d = 141.975 um and four turns at 27 degC.
`pytest -s tests/test_inductor_pi.py -k independent_fit` prints the model's figures beside them. "Plate" is
the model with Cox as the plate under the metal (commit 96fa836), and "series" is the model with the plain
series combination of the gaps in place of the energy form.

| Figure | Plate | Model | Series | Fit |
|--------|------:|------:|-------:|----:|
| L at 1 GHz | 4.60 nH | 4.61 nH | 4.61 nH | 4.27 nH |
| Peak Q | 11.35 at 3.79 GHz | 10.93 at 3.47 GHz | 10.75 at 3.37 GHz | 11.4 at 3.8 GHz |
| Self-resonance, LB and substrate grounded | 10.33 GHz | 9.23 GHz | 8.79 GHz | 9.4 GHz |
| L at 6 GHz | 6.66 nH | 7.64 nH | 8.24 nH | 6.85 nH |

Cox is 155.0 fF here against 76.1 fF as a plate, and Ct 9.06 fF (the plain series form 15.92 fF). The test
holds the self-resonance and L at 1 GHz within 10 % of the fit's, and the model stands at -1.8 % and +8.0 %.
With the fringe the energy form comes nearer the fit in the self-resonance as well, where the series form
came nearer before. L at 6 GHz now reads 11.5 % over the fit. The fit covers one geometry, and no constant of
the model was set from it.

### Against klayout-pex

`tests/test_coil_pex.py` draws four coils at s = 2.1 um, w = 2 and 8 um by 2 and 5 turns (d = 90 um, and
124 um for five 8 um turns, the PCell's least d there), and keeps only their TopMetal2, TopMetal1 and TopVia2
(`furb/pex/winding.py`). klayout-pex 0.11.1 in 2.5D CC mode then gives the capacitance to the substrate of the
coil as one net, and, with the vias left out, the coupling between the TopMetal1 and TopMetal2 pieces. The
test prints both beside the model's Cox and Cs and holds each within 15 % (`pytest -s tests/test_coil_pex.py`
on commit 0219eb3 with the model of 8a29aff, in fF):

| Coil | kpex to substrate | Cox | Ratio | kpex TopMetal1 to TopMetal2 | Cs |
|------|------------------:|----:|------:|----------------------------:|---:|
| w 2 um, 2 turns | 37.84 | 35.20 | 0.930 | 1.633 | 0.156 |
| w 2 um, 5 turns | 76.21 | 57.51 | 0.755 | 5.576 | 0.622 |
| w 8 um, 2 turns | 62.55 | 57.20 | 0.915 | 11.484 | 2.489 |
| w 8 um, 5 turns | 186.61 | 153.11 | 0.820 | 38.715 | 9.957 |

Cox holds on two turns and misses on five, which stay in the test as listed misses. klayout-pex's tech gives
TopMetal2 3.233 aF/um2 of area and 34.37 aF/um of fringe per edge to the substrate, near the model's 3.66 and
38.3, and a hand value of one 100 x 8 um line matches it. It shields each turn's fringe only in part across a
2.1 um gap, so it reads more where there are many turns. A 2D finite-difference solve of the cross-section
(five 2 um strips 2 um apart, 11.6 um over the plane, in `test_band_form_against_a_field_solve`) agrees with
the band within 3 %, where the turns as lone lines count 2.9 times as much, so we keep the band. Cs misses on
every coil by 4 to 10 times. It is the crossings' plate only, where kpex adds the edge fringe of each
crossing (51 and 33 aF/um) and the couplings of the feeds and underpasses to every turn they pass under. Part
of that coupling lies between pieces that a via joins in the drawn coil, so the figure is an upper bound of
what lies across the coil. Cs stays as it is and the misses stay listed.

### Extraction

Magic can't extract the coil, so each inductor is signed off on its own netlist (`extracted` in
signoff/primitives.toml), made by `make pex`. klayout-pex 0.11.1 (2.5D, RC mode) runs in its own Python 3.12
environment, `.venv-kpex`, which `make setup` creates. The PCell covers the coil with NoRCX, so klayout-pex
extracts the wiring around it and leaves the coil out. `furb/pex/coil.py` then measures the coil's metal
under IND in the GDS and writes its Cox (half at each end, -Cox/6 across) and Cs beside the device, which gets
`ox=0` so that the model does not count them again. It closes the gaps of the drawn turns and underpasses at
s to find the band, and takes the feeds outside it as a pair, as the model does. Ct stays in the model under
`ox=0`, since the extraction sees the coil as one net and cannot
give the capacitance between its own turns. signoff asks an extracted netlist to hold at least half of the capacitance that Magic finds
on the coil metal, and this netlist holds it. klayout-pex takes about 6 s a coil. Its own netlist check is
off (`--check n`), because it refuses a schematic whose only device has no model in its catalog. signoff's
pex check compares the netlist with the schematic instead.

### Checks of the model

- ngspice on `models/inductors.lib` recovers Rdc, L at 100 MHz and Q at 6 GHz within 1 % of Python, for one
  turn and five turns at -40, 27 and 125 degC.
- The current-sheet L agrees with the modified Wheeler expression (K1 = 2.25, K2 = 3.55) within 10 % for
  three grid coils (within 1.4 %), and with the PCell's own estimate of its default coil (33.3 pH) within 10 %
  (35.2 pH). For a single 2 um turn of d = 60 um the two expressions part by 13 %, which stays as a listed miss.
- The lengths behind Rdc agree with the drawn TopMetal2 and TopMetal1 areas over w within 5 % for every grid
  coil, and the TopVia2 count is exact. The Cox and Cs measured from the GDS agree with the closed form
  within 3 %.
- Cox of one 8 um turn and of five 2 um turns agrees within 5 % with a hand value worked from the stack's
  heights and permittivities (28.3 and 57.5 fF). Halving the plate or the fringe moves either by 14 % or more.
- The coil's output noise in .noise at 1 MHz, where it is its Rdc, equals sqrt(4kT Rdc) within 2 % at -40,
  27 and 125 degC for five turns of 2 um.
- Rdc and Q at 6 GHz of ind2_w5u_s2u1_d60u_n2 in ngspice agree within 3 % with a hand value from its GDS
  and the kit's stack. Each metal's length is its drawn area over w, at the stack's sheet resistance, and
  each TopVia2 array counts its cuts in parallel at the stack's resistance per cut. Rac adds each metal's
  skin factor (t/delta)/(1 - exp(-t/delta)), with delta = sqrt(rho/(pi f mu0)) and rho = sheet resistance x
  thickness. The simulated impedance at 6 GHz, with the model's shunt at LA (Cox/3 + Cs + Ct) taken off,
  gives the series branch, and the hand Q is its reactance over Rac. The hand values are 2.526 ohm and 3.56,
  against 2.538 ohm and 3.53 (the whole network reads 3.49). A factor of 2 on one term moves Rdc or R at
  6 GHz by at least 7.6 %
  (rdc1 halved), so each of rdc2, rdc1, rvias and rskin halved or doubled fails.
- Ct of the fit's coil agrees within 2 % with a hand value from the stack's figures, with K(k')/K(k) taken
  through the arithmetic-geometric mean in place of Hilberg's form (9.06 fF; the plain series form, 1.76
  times, fails). The fringe's reach through the stack is held at s = 12 um, where it crosses four dielectrics.
- The gaps drawn in every grid coil of two turns or more, measured as the facing TopMetal2 edges at spacing
  s, run 92 to 97 % of the centre-line length the model counts; the crossings cut them short.
- ngspice places the self-resonance of the fit's coil and of five 2 um turns within 1 % of Python, with
  ox = 1 and with ox = 0, where Ct alone stays.
- A missing or garbled parameter fails in ngspice. A planted swap of c2 and c4 (fault `inductor_formula`)
  fails the Wheeler comparison, and rdc2 halved with the library regenerated (fault `inductor_loss`) fails
  the hand value.

### Grid and results

The grid spans 0.1 to 3.8 nH, and its last four coils are those of the uwb_lna block (Ls, the gate coil Lg, L1
and Ld as one coil, and the output coil). ind2_w8u_s2u1_d150u_n2 is the wide coil of design review L4: its 8 um TopMetal2
sides lie 2.1 um apart under IND. The row `ind_srf` holds the least self-resonance of an extracted coil, with
LB and the substrate grounded, above 20 GHz at every corner and temperature. The figures below come from
`signoff run signoff/primitives.toml` on commit e8b955e (ind bench, klayout-pex netlists, tt), and for Ls, Lg
and the output coil of the signal path's third attempt on commit fdd807a. Each coil's datasheet in
doc/datasheets gives all nine points.

| Cell | L at 1 GHz | L at 6 GHz | Q at 6 GHz | Q at 6 GHz, 125 degC | Self-resonance, 27 degC | Least |
|------|-----------:|-----------:|-----------:|---------------------:|------------------------:|------:|
| ind2_w8u_s2u1_d60u_n1 | 0.135 nH | 0.118 nH | 4.05 | 3.65 | 159.2 GHz | 159.2 GHz |
| ind2_w5u_s2u1_d60u_n2 | 0.505 nH | 0.454 nH | 3.49 | 2.95 | 57.9 GHz | 57.8 GHz |
| ind2_w8u_s2u1_d150u_n2 | 1.382 nH | 1.430 nH | 8.79 | 7.68 | 20.6 GHz | 20.6 GHz |
| ind2_w4u_s2u1_d72u_n4 | 2.311 nH | 2.321 nH | 5.60 | 4.79 | 21.7 GHz | 21.6 GHz |
| ind2_w2u_s2u1_d60u_n5 | 3.000 nH | 2.831 nH | 2.75 | 2.28 | 23.6 GHz | 23.4 GHz |
| ind2_w2u4_s2u1_d63u_n4 (Ls) | 2.057 nH | 1.904 nH | 2.69 | 2.22 | 28.4 GHz | 28.3 GHz |
| ind2_w5u_s2u1_d131u_n2 (Lg) | 1.266 nH | 1.231 nH | 5.39 | 4.64 | 26.0 GHz | 25.9 GHz |
| ind2_w2u_s2u1_d54u_n6 (L1, Ld) | 3.816 nH | 3.727 nH | 2.92 | 2.41 | 20.3 GHz | 20.2 GHz |
| ind2_w3u_s2u1_d135u_n2 (output coil) | 1.415 nH | 1.310 nH | 2.92 | 2.45 | 27.4 GHz | 27.2 GHz |

The least self-resonance, 20.18 GHz at 125 degC, belongs to L1 and Ld. Under the band's fringe no coil of
3.7 nH or more reaches 21 GHz in Python at the PCell's least d, so the grid stops there.

Cox with its fringe took every coil down. The table gives the extracted self-resonance at tt 27 degC before
(commit 63f03bc, plate Cox) and after, and for the coils that left the grid the model's own figure
(`inductor_pi.resonance` at 27 degC on commit 8a29aff), which is under the ind_srf row for all six:

| Cell | Plate Cox | With the fringe |
|------|----------:|----------------:|
| ind2_w8u_s2u1_d60u_n1 | 243.9 GHz | 159.2 GHz |
| ind2_w5u_s2u1_d60u_n2 | 70.5 GHz | 57.9 GHz |
| ind2_w8u_s2u1_d150u_n2 | 23.9 GHz | 20.6 GHz |
| ind2_w4u_s2u1_d90u_n4 (left the grid) | 21.9 GHz | 17.8 GHz in Python |
| ind2_w2u_s2u1_d90u_n5 (left the grid) | 22.7 GHz | 15.9 GHz in Python |
| ind2_w4u_s3u_d97u5_n4 (former Ls) | 21.1 GHz | 16.6 GHz in Python |
| ind2_w2u_s2u1_d91u6_n5 (former L1) | 22.3 GHz | 15.7 GHz in Python |
| ind2_w2u3_s2u1_d113u2_n4 (former Ld) | 22.1 GHz | 15.9 GHz in Python |
| ind2_w4u4_s2u1_d87u3_n4 (former output coil) | 21.5 GHz | 17.8 GHz in Python |

The LNA's coils were redrawn to the least Python self-resonance of about 20.5 to 21.4 GHz (the uwb_lna
block, section "The coils under the fringe"). Ls and the output coil keep their L at 1 GHz within 2 %, and L1
and Ld fall from 4.83 and 4.07 nH to 3.82 nH. Their Q at 6 GHz falls from about 6 to 3.2 and 3.4 for Ls and
the output coil, because narrow turns on a small d are what keeps the band's area down.

## Netlists for the kit's LVS deck

`Cell.lvs_spice()` (`furb/views/lvs.py`) writes the cell's device list a second time, in the form that the
kit's KLayout LVS deck reads. The subcircuit keeps the cell's name and port order. The deck reads only M, R, C,
Q, L and D lines as devices, so each device takes the prefix, device name and parameters that the `lvs_format`
of the kit's xschem symbol gives, in place of the X call of the simulation view. The mapping is kept as a
table in the module.

| FURB model | Line | Kit device | Parameters | Symbol (sg13g2_pr) |
|------------|------|------------|------------|--------------------|
| sg13_lv_nmos, sg13_lv_pmos | M | same name | w, l, ng, m | sg13_lv_nmos.sym, sg13_lv_pmos.sym |
| rppd, rsil | R | same name, as `$[rppd]` | value, `$SUB=`, w, l, b, m | rppd.sym, rsil.sym |
| cap_cmim | C | cap_cmim | w, l, m | cap_cmim.sym |
| inductor2 | L | inductor | w, s, d, nr_r, m | inductor.sym |
| inductor3 | L | inductor3 | w, s, d, nr_r, m | inductor3.sym |

Lengths keep FURB's values in um (`w=2u`), and m is always 1. A poly resistor's value is the resistance that
the symbol's own `expr_eng` expression gives, read from the kit at run time. The deck replaces it with 0 when
it reads the line, so only w, l and b are compared. The substrate goes into `$SUB=`. The coil is `inductor`
because that is the class the deck extracts. inductor3 puts its pins in the symbol's order (LA, LC, LB, B),
and no grid cell holds one, so that row has not been run through the deck. A device of a model outside the
table raises ValueError.

```
.subckt rppd_w1u_l2u_n1_ser A B SUB
RR0 A B 586.9 $SUB=SUB $[rppd] w=1u l=2u b=0 m=1
.ends rppd_w1u_l2u_n1_ser
```

The deck takes net names from the text purpose of each metal only (8/25, 10/25 and so on), so every port's
label is placed on the text purpose as well as on the pin purpose. A port on a layer that the kit's layer map
gives no text purpose raises KitError. The extra labels left signoff's drc and lvs as they were: with
`signoff run signoff/primitives.toml --only drc` and `--only lvs` on the parent commit af8820e and on 4ab484a,
drc passed 44 of 44 cells and lvs 38 of 44, with the same six rings and pads open in signoff/pending.

The view serves users who run the kit's deck themselves. signoff keeps judging the simulation view, and CI
does not run the deck. The study `furb/studies/kit_lvs.py` builds each grid cell, writes its netlist and runs
the kit's `run_lvs.py` on the pair in a folder of its own, two cells at a time. It reads the verdict from the
deck's log and the reasons from the cross-reference of its database, and a run that leaves neither fails.
`.venv/bin/python -m furb.studies.kit_lvs --out build/kit_lvs` on commit 4ab484a gave this table.

| Cell | Devices | Kit LVS | Reason |
|---|---:|---|---|
| nmos_w0u3_l130n_nf1_r0u5 | 1 | match |  |
| nmos_w2u_l130n_nf4_r0u5 | 1 | match |  |
| nmos_w4u_l130n_nf8_r0u5 | 1 | match |  |
| nmos_w40u_l130n_nf16_r1u | 1 | match |  |
| nmos_w5u_l1u_nf2_r0u5 | 1 | match |  |
| nmos_w10u_l2u_nf4_r1u | 1 | match |  |
| nmos_w0u6_l130n_nf2_r1u | 1 | match |  |
| pmos_w0u3_l130n_nf1_r0u5 | 1 | match |  |
| pmos_w2u_l130n_nf4_r0u5 | 1 | match |  |
| pmos_w8u_l130n_nf8_r0u5 | 1 | match |  |
| pmos_w32u_l130n_nf16_r1u | 1 | match |  |
| pmos_w5u_l1u_nf2_r0u5 | 1 | match |  |
| pmos_w10u_l2u_nf4_r1u | 1 | match |  |
| pmos_w0u6_l130n_nf2_r1u | 1 | match |  |
| mirror_nmos_w4u_l4u_nf4_1x1_row1_r0u5 | 3 | match |  |
| mirror_nmos_w4u_l4u_nf2_1x4_row1_r0u5 | 3 | match |  |
| mirror_nmos_w4u_l4u_nf2_1x2x4_row1_r0u5 | 4 | match |  |
| mirror_nmos_w8u_l4u_nf4_1x2x4_row2_r1u | 4 | match |  |
| mirror_pmos_w4u_l4u_nf4_1x1_row1_r0u5 | 3 | match |  |
| pair_nmos_w8u_l130n_nf4_r0u5 | 3 | match |  |
| pair_pmos_w4u_l1u_nf2_r1u | 3 | match |  |
| rppd_w1u_l2u_n1_ser | 1 | match |  |
| rppd_w1u_l10u_n4_ser_dum | 6 | match, since 21e6060 | on 4ab484a: no layout device for RD0 (rppd, every terminal on SUB) |
| rppd_w1u_l4u_n3_par_dum | 5 | match, since 21e6060 | on 4ab484a: no layout device for RD0 (rppd, every terminal on SUB) |
| rppd_w1u_l2u_n2_sep | 2 | match |  |
| rsil_w2u_l100u_n1_ser | 1 | match |  |
| rsil_w2u_l100u_n3_ser_dum | 5 | match, since 21e6060 | on 4ab484a: no layout device for RD0 (rsil, every terminal on SUB) |
| cmim_w10u_l10u_1x1_join | 1 | match |  |
| cmim_w18u_l18u_2x2_join | 4 | match |  |
| cmim_w7u_l7u_2x1_apart | 2 | match |  |
| guard_p_20ux20u_r1u | 0 | mismatch | neither netlist holds a circuit |
| guard_p_100ux60u_r2u | 0 | mismatch | neither netlist holds a circuit |
| guard_nwell_20ux20u_r1u | 0 | mismatch | neither netlist holds a circuit |
| guard_nwell_50ux30u_r2u | 0 | mismatch | neither netlist holds a circuit |
| rf_pad_s60u_m1 | 0 | mismatch | neither netlist holds a circuit |
| rf_pad_s80u_m2 | 0 | mismatch | neither netlist holds a circuit |
| ind2_w8u_s2u1_d60u_n1 | 1 | match |  |
| ind2_w5u_s2u1_d60u_n2 | 1 | match |  |
| ind2_w8u_s2u1_d150u_n2 | 1 | match |  |
| ind2_w4u_s2u1_d72u_n4 | 1 | match |  |
| ind2_w2u_s2u1_d60u_n5 | 1 | match |  |
| ind2_w2u4_s2u1_d64u_n5 | 1 | match |  |
| ind2_w2u_s2u1_d54u_n6 | 1 | match |  |
| ind2_w3u_s2u1_d59u_n5 | 1 | match |  |

The former Ls (ind2_w2u4_s2u1_d64u_n5) and output coil (ind2_w3u_s2u1_d59u_n5) have since left the grid for the
third attempt's Ls, Lg and output coil, which `.venv/bin/python -m furb.studies.kit_lvs ind2_w2u4_s2u1_d63u_n4
ind2_w5u_s2u1_d131u_n2 ind2_w3u_s2u1_d135u_n2` on commit fdd807a matched, 3 of 3. signoff's drc passed 45 of 45
cells and its lvs 39 of 45 on the same commit, with the six rings and pads open as before.

On 4ab484a 35 of the 44 cells matched, and the nine misses were of two kinds.

- The arrays with dummies (`_dum`) hold two dummy resistors with every terminal on SUB. The deck's extraction
  leaves such a resistor out of the layout netlist, while its reader kept both in the schematic and joined them
  in parallel into one RD0 of m = 2. Since 21e6060 the view leaves a resistor with every terminal on one net
  out, with a comment line in its place, as the deck does on the layout. The simulation view keeps the
  dummies. `.venv/bin/python -m furb.studies.kit_lvs rppd_w1u_l10u_n4_ser_dum rppd_w1u_l4u_n3_par_dum
  rsil_w2u_l100u_n3_ser_dum rppd_w1u_l2u_n1_ser` on 21e6060 matched all four, so 38 of the 44 match.
- The rings and pads hold no device, and neither of the deck's netlists then holds a circuit, so its strict
  port check fails. With `--ignore_top_ports_mismatch` the deck reports a match on guard_p_20ux20u_r1u and
  rf_pad_s60u_m1, in a run of the deck outside the study on 4ab484a. These cells stand in signoff/pending for
  signoff's lvs as well (section "What lvs compares for the ring and the pad").

## Upper bounds

Every length is checked where it enters a primitive. It must be a finite number above zero, at most its
bound and on the 5 nm grid, and NaN or infinity raises ValueError naming the parameter before anything is
drawn. Counts are integers between their least and most. Each primitive also checks its drawn outline last,
and a cell wider or taller than 25000 um raises ValueError. That is the shorter side of the largest die the
kit's seal ring PCell draws (sealring_complete_maxL and sealring_complete_maxW, 25000 x 32000 um). For the
guard ring and the pad the outline is the tighter bound. A 0.3 um p+ ring holds an inner box of at most
24999.04 um, and a pad over a Metal1 shield is at most 24973 um, because the shield reaches 10 um past the pad
and its 7 um exit.

The MOS transistors take the kit's bounds listed under Parameter limits. The other bounds are these.

| Primitive | Parameter | Upper bound | Source |
|-----------|-----------|-------------|--------|
| `mirror` | ratios | 8 devices, 64 units in all | stated, well over the grid's largest mirror (3 devices, 7 units) |
| `mirror` | rows | 2 | the drawer places one or two rows |
| `nmos`, `pmos`, `pair`, `mirror` | ring | 10 um | stated: one contact row (0.3 um) makes the tie, and at 10 um the ring's contact array stays under 30 rows |
| `rppd_array`, `rsil_array` | w, l | 1000 um | rppd_maxW, rppd_maxL, rsil_maxW, rsil_maxL |
| `rppd_array`, `rsil_array` | units | 64 | stated, 16 times the grid's largest array |
| `cmim_array` | w, l | 1000 um | cmim_maxLW |
| `cmim_array` | cols x rows | 64 | stated, 16 times the grid's largest array |
| `guard_ring` | inner_w, inner_h | 25000 um | the die side |
| `guard_ring` | ring | 10 um | stated, as for the MOS ring |
| `rf_pad` | size | 25000 um | the die side |
| `inductor` | w, s, d | 999.995 um | the pi model takes lengths under 1 mm |
| `inductor` | turns | 16 | stated, over three times the grid's most (5) |
