# FURB primitives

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

Each port is a pin shape with a label in the top cell.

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

### Parameter limits

An input outside these limits raises ValueError naming the parameter or the rule. The values are those of
ihp-sg13g2 as read from the kit.

| Parameter        | Limit                                   | Source                                         |
|------------------|-----------------------------------------|------------------------------------------------|
| w, l, ring       | on the 5 nm grid, above zero            | grid                                           |
| w/nf             | at least 0.3 um                         | larger of nmos_minW/pmos_minW (0.15 um) and Cnt_a + 2 Cnt_c (0.3 um) |
| w/nf             | a multiple of 10 nm                     | the kit's contact rows                         |
| w/nf             | at most 10 um                           | nmos_maxW, pmos_maxW                           |
| l                | 0.13 um to 10 um                        | nmos_minL/pmos_minL, nmos_maxL/pmos_maxL       |
| nf               | integer, 1 to 100                       | nmos_maxNG, pmos_maxNG                         |
| ring             | at least 0.3 um                         | Cnt_a + 2 Cnt_c                                |
| name             | a letter, then letters, digits or `_`   | cell name                                      |

### Grid

The grid contains 14 cells, 7 of each kind. A cell's name is made from its parameters, so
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

The figures below come from `signoff run signoff/primitives.toml` on the commit that adds this note.

| Check     | Result                                                    |
|-----------|-----------------------------------------------------------|
| drc       | 14 of 14 cells clean                                      |
| lvs       | 14 of 14 cells match (1 device, 4 ports each)             |
| pex       | 14 of 14 cells extracted                                  |
| rebuilt   | committed views and testbench equal the built ones        |
| mos_isat  | 0.9753 worst (ff, -40 degC)                               |
| mos_isat  | 0.9753 to 0.9875 over the nine points                     |
| verdict   | SIGNOFF PASS                                              |

The worst cells are the 16-finger 40 um nmos (`nmos_w40u_l130n_nf16_r1u`) and the 8-finger 4 um nmos
(`nmos_w4u_l130n_nf8_r0u5`). Almost all of their loss is contact resistance on the source side.

## Later primitives

The bias mirror, the rppd and rsil resistor arrays, the MIM capacitor arrays, guard rings, RF pads and
inductors come later and will be described here as they are built.
