# FURB layout rules

The kit's DRC deck runs inside signoff on every built layout, with its recommended rules on. Next to it,
`make rules` runs FURB's own rule script, `rules/furb_rules.py`, on every GDS in `build/gds` right after the
layouts are built. It writes `build/rules/NAME.txt` and stops the build on any marker, so CI fails on it.

## Guard ring

Extraction cannot tell whether the LNA's RF core sits inside a guard ring of its own, because every primitive
MOS carries its own tie ring (design review L3). The rule works on blocks, that is, layouts whose top cell
places cells holding MOS gates (GatPoly over Activ). A block names its core in a file beside its GDS,
`NAME.core.json`, with the cell name of its core ring and the cell names of its core devices:

```
{"ring": "uwb_lna_core_ring", "devices": ["uwb_lna_m1", "uwb_lna_m2"]}
```

For such a block the rule requires:

- the core ring placed exactly once, its p+ tie (Activ in pSD outside NWell) and the Metal1 over it each
  closed around an inner area;
- a VSS label on the ring's Metal1, on the pin or text purpose, in the block or in the ring's own cell;
- every core device placed, its bounding box wholly inside the ring's inner area, and its gates inside a
  closed tie of its own (p+ for nmos, n-well tie for pmos).

A block without a core description is flagged ("device rings only"). A layout that places no MOS cell, such
as every primitive of the grid, is not a block and passes, as long as no core description lies beside it.
Where one does, and the layout places no cell holding MOS gates (the gates are drawn flat in the top cell, or
there are none), the proof cannot be made and the rule fails with an "undecided" marker. The same marker is
given when gates of a described block lie in no placed MOS cell. The rule reads layers from the kit's layer map
and no rule value.

| Case (tests/cases/blocks.py) | Result |
|------------------------------|--------|
| ring around two nmos cells | pass |
| a device's edge on the ring's inner edge | pass |
| the same device 5 nm across it | flagged |
| ring with one side cut by 5 nm | flagged |
| ring missing, or no core description | flagged |
| a core device without its own tie | flagged |
| ring without a VSS label | flagged |
| devices drawn flat in the top cell, or absent, with a core description | flagged (undecided) |
| one device flat beside a placed one, with a core description | flagged (undecided) |
| devices drawn flat, no core description | pass (not a block) |

The LNA's guard_ring_removed fault comes with the LNA's layout and is caught by `make rules`.

## LU.b and the wide-line spacings

FURB's own measures of two kit rules are not built yet: LU.b (the worst distance of an N+ area outside a well
to a substrate tie, against 20 um) and the wide-line spacings on Metal1 to TopMetal2 (the least spacing beside
a wide line, with its width and run). They come with the LNA's layout and stand in signoff/pending until then.
They will measure distances and margins on every layout and report them, apart from the kit's DRC deck, which
signoff's drc runs with its own verdict. The grid's wide coil (ind2_w8u_s2u1_d150u_n2, 8 um sides 2.1 um apart
under IND) is the case of design review L4, so TopMetal2 must be measured outside IND, as the kit does.
