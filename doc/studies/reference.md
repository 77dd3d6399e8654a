# Bias reference study

We recommend a threshold reference for the uwb_lna block in place of its constant-gm reference. MN1's
gate-source voltage sits across RS (rppd), and MN2, a source follower on MN1's drain, feeds RS from the diode leg
of the p-side mirror MP. The loop settles where MN1 sinks the mirrored current at a gate voltage equal to
I x RS. MN1 is sized so that this current is its zero-temperature-coefficient point, where Vgs hardly moves
with temperature, so the current follows rppd alone (TC1 +170 ppm/K). The MOS corner then works against the
resistor corner, since ff lowers MN1's Vgs as res_bcs lowers RS and ss raises both. Over the nine points the
14-unit leg moves from 38.79 to 41.17 uA, a spread of 1.061 against the aim of 1.25.

Every figure below, up to In the block, comes from `furb/studies/reference_spread.py`, run on commit 55dc489 as
`taskset -c 4-6 .venv/bin/python -m furb.studies.reference_spread` with the option named under each table.
Main holds that commit, rebased, as 0f37355. The study, its tests and the ngspice runner are the same files in
both, and furb/kit.py differs only in the stack's dielectric sums, which the study does not call.
Each candidate is a transistor-level deck of kit devices only (sg13_lv_nmos, sg13_lv_pmos, rppd, rsil, rhigh),
fed by the 1.2 V supply and no other source, with the kit's corner libraries. The output of every deck is a
14-unit leg of the block's mirror unit (2/1 um, 4 fingers) into a diode of MB1's size (15/0.13 um), as the trim
bench loads the mirror at code 4.

## Recommended circuit

XMP0 and XMP1 are MP's legs D0 (ref_n) and D1 (ref_p). The block's other legs hang on VBP as they do today.
Nets keep the block's names. VBN is now MN1's drain and MN2's gate, and RSN carries MN1's gate and MSU2's gate.

```spice
* threshold reference, MN1 at its flat-temperature current, rppd
.subckt ref_d vdd vss pd vbp
XMP0 vbn vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=32
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=32
XMN1 vbn rsn vss vss sg13_lv_nmos w=4u l=2u ng=1
XMN2 vbp vbn rsn vss sg13_lv_nmos w=20u l=1u ng=4
XRS0 rsn rs_1 vss rppd w=1u l=20u b=0
XRS1 rs_1 rs_2 vss rppd w=1u l=20u b=0
XRS2 rs_2 rs_3 vss rppd w=1u l=20u b=0
XRS3 rs_3 vss vss rppd w=1u l=20u b=0
XMSU1 su pd vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
XMSU2 su rsn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
XMSU3 vbp su vss vss sg13_lv_nmos w=0.3u l=4u ng=1
.ends ref_d
```

From `--netlist d`. In the form of the block's params.json the sizes are:

| Device | Today | Recommended | Connection |
|--------|-------|-------------|------------|
| MP (ref_n, ref_p) | 8, 8 units of 2/1 um, 4 fingers | unchanged | D0 to VBN, D1 to VBP (diode) |
| MN1 | w 0.6, l 0.13, nf 1, diode | w 4, l 2, nf 1 | drain VBN, gate RSN |
| MN2 | w 2.4, l 0.13, nf 4 | w 20, l 1, nf 4 | drain VBP, gate VBN, source RSN |
| RS | rppd, w 1, l 10, 2 units | rppd, w 1, l 20, 4 units | RSN to VSS |
| MSU1 | startup_pull, w 0.3, l 10 | unchanged | gate PD |
| MSU2 | switch, w 1, l 0.13 | w 4, l 0.5, nf 1 | gate RSN (was VBN) |
| MSU3 | switch, w 1, l 0.13 | w 0.3, l 4, nf 1 | drain VBP, gate SU |

MSU2 and MSU3 need size keys of their own, since today they share the switch size. The power-down switches
can keep their nets, since grounding VBN turns MN2 off and RSN then falls through RS. The pd bench has not been
run on this circuit.

## Currents over the nine points

Current of the 14-unit leg into MB1, in uA:

| candidate | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | spread |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| a | 36.17 | 39.32 | 46.63 | 29.19 | 32.00 | 38.46 | 44.10 | 47.70 | 56.30 | 1.929 |
| b | 49.72 | 40.20 | 34.91 | 38.56 | 31.21 | 27.33 | 64.24 | 51.73 | 44.62 | 2.350 |
| c | 40.52 | 39.73 | 39.33 | 39.84 | 37.36 | 37.25 | 42.60 | 42.62 | 41.85 | 1.144 |
| d | 39.64 | 39.66 | 39.74 | 38.79 | 38.81 | 38.83 | 40.85 | 40.91 | 41.17 | 1.061 |
| e | 31.04 | 33.23 | 36.04 | 27.95 | 29.38 | 32.18 | 37.87 | 40.63 | 44.52 | 1.593 |
| f | 76.11 | 63.09 | 52.27 | 63.17 | 52.47 | 43.68 | 93.39 | 77.22 | 63.66 | 2.138 |

Each corner alone, as ratios to tt 27 degC with the spread of the three in parentheses. The MOS corner is taken
with typical resistors and the resistor corner with typical MOS, both at 27 degC, and the temperature at tt.
The diode column is the spread of MP's diode current over the nine points, and the last column is the
reference's own current (the supply current less the output leg) at ff 125 degC, against 60 uA:

| candidate | MOS alone (ss, ff) | resistor alone (wcs, bcs) | temperature alone (-40, 125 degC) | MP diode's spread | own current at ff 125 degC (uA) |
|---|---:|---:|---:|---:|---:|
| a | 0.920, 1.066 (1.158) | 0.889, 1.141 (1.284) | 0.920, 1.186 (1.289) | 1.908 | 64.4 |
| b | 0.921, 1.066 (1.157) | 0.848, 1.211 (1.428) | 1.237, 0.869 (1.424) | 2.350 | 51.2 |
| c | 1.044, 0.956 (1.092) | 0.901, 1.123 (1.245) | 1.020, 0.990 (1.030) | 1.134 | 53.4 |
| d | 1.107, 0.893 (1.240) | 0.881, 1.151 (1.307) | 1.000, 1.002 (1.003) | 1.048 | 47.2 |
| e | 1.159, 0.845 (1.371) | 0.758, 1.431 (1.887) | 0.934, 1.085 (1.161) | 1.572 | 51.2 |
| f | 0.926, 1.081 (1.167) | 0.897, 1.131 (1.261) | 1.206, 0.829 (1.456) | 2.139 | 47.6 |

Both tables are from the run without options, which also prints the kit's resistor figures that the
candidates work against, read from its corner and model files:

| kind | res_bcs (ohm/sq) | res_typ | res_wcs | wcs over bcs | TC1 (ppm/K) |
|---|---:|---:|---:|---:|---:|
| rppd | 234 | 260 | 286 | 1.222 | +170 |
| rsil | 6.02 | 7 | 7.98 | 1.326 | +3100 |
| rhigh | 1020 | 1360 | 1700 | 1.667 | -2300 |

The candidates are:

- a, the block today, with MN1 0.6/0.13 um and MN2 2.4/0.13 um in moderate inversion and RS of rppd. All three
  corners raise the current at ff 125 degC together, so they multiply to 1.929. Its own current is over the
  budget at ff 125 degC.
- b, the same devices with RS of rsil at about the same tt current. The devices are not in weak inversion, so
  the current goes roughly as 1/(mu RS^2). rsil's corner then counts twice (1.428) and its TC1 outruns the
  mobility (1.424, falling with temperature). The temperature spread of about 1.04 that FURB architecture
  (section 8) gives for rsil holds for a current of n UT ln(K)/R, which needs weak inversion, and these sizes are
  far from it.
- c, a Vgs/R part (MN1A 8/2 um below its flat-temperature current, RA of rppd) and a PTAT part (a beta multiplier
  of 8/2 and 32/2 um with RB of rppd), one 1:1 copy of each summed into MS and copied by MS2 into MP's diode.
  RA and RB set the mix for the flattest temperature share (1.030). The PTAT part keeps rppd's corner, which the
  Vgs/R part only partly cancels, so the spread stays at 1.144, with two loops, two start-up branches and two
  more mirrors to match.
- d, the recommended circuit.
- e, the same loop with rhigh and MN1 well below its flat-temperature current, a Vth-referenced source whose
  resistor's TC1 (-2300 ppm/K) meets the falling Vgs. Temperature comes to 1.161, but rhigh's corner of 1.667 is
  far more than a threshold shift can cancel.
- f, the same loop with rsil and MN1 above its flat-temperature current. Vgs cannot rise as fast as rsil's TC1,
  so the current falls by 1.456 over temperature.

In d each corner alone moves the current more than a voltage over one resistor would (1.240 and 1.307),
because the loop divides every change by V(RSN) - I/gm1, 0.332 V of 0.465 V. Paired as the kit pairs them, the
two nearly cancel. What is left (0.978 at ss, up to 1.038 at ff) comes from V(RSN) moving +8.4 % at ss and
-7.5 % at ff 27 degC (table of operating levels) where rppd moves 10 %, and from the mirror, whose legs sit at
different Vsd (MP's diode alone spreads 1.048, the 14-unit leg 1.061). A longer mirror unit would narrow the
second part, but it changes every leg of the block, so we leave it to the integration.

## Operating levels

Node voltages of d over the nine points, with MP0's source-drain voltage and MN2's drain-source voltage, from
`--levels d`:

| point | VBN | VBP | RSN | SU | GB1 | MP0 Vsd | MN2 Vds |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt -40 | 0.848 | 0.677 | 0.462 | 0.003 | 0.494 | 0.352 | 0.215 |
| tt 27 | 0.819 | 0.691 | 0.465 | 0.002 | 0.453 | 0.381 | 0.226 |
| tt 125 | 0.773 | 0.732 | 0.474 | 0.002 | 0.387 | 0.427 | 0.258 |
| ss -40 | 0.939 | 0.627 | 0.500 | 0.003 | 0.546 | 0.261 | 0.127 |
| ss 27 | 0.912 | 0.640 | 0.504 | 0.002 | 0.508 | 0.288 | 0.136 |
| ss 125 | 0.866 | 0.679 | 0.512 | 0.002 | 0.444 | 0.334 | 0.167 |
| ff -40 | 0.762 | 0.731 | 0.426 | 0.003 | 0.442 | 0.438 | 0.306 |
| ff 27 | 0.733 | 0.747 | 0.430 | 0.002 | 0.401 | 0.467 | 0.317 |
| ff 125 | 0.688 | 0.788 | 0.440 | 0.002 | 0.335 | 0.512 | 0.349 |

The tightest point is ss -40 degC, where VBN stacks RSN and MN2's Vgs under MP0 with 0.261 V left, and MN2 has
0.127 V between VBP and RSN. MN2 is 20 um wide so that its Vgs stays small. GB1 stays within 20 mV of the
present reference's (0.534 V at ss -40 degC from `--levels a`, 0.546 V here), so the trim's headroom at
ss -40 degC (finding C2 of the design review) is about where it was.

## Start-up

The loop has a state with every branch off. MSU1, a long PMOS on PD, pulls SU up, MSU3 then draws current from
VBP, and once RSN rises MSU2 pulls SU back down. No .nodeset or .ic is used in the ramps. The rows "all off"
start from that state held by .ic at t = 0 with VDD steady, which can only delay a start. Readings are taken at
every hundredth of each run (2 x ramp + 10 us, or 20 us from the off state), 4000 time steps a run, so the last column
is good to one reading. From `--startup d`:

| point | start | operating current (uA) | current at the end (uA) | within 5 % from (us) |
|---|---|---:|---:|---:|
| ss -40 | VDD ramp of 1 us | 38.79 | 38.79 | 0.96 |
| ss -40 | VDD ramp of 100 us | 38.79 | 38.79 | 90.30 |
| tt 27 | VDD ramp of 1 us | 39.66 | 39.66 | 0.84 |
| tt 27 | VDD ramp of 100 us | 39.66 | 39.66 | 84.00 |
| ff 125 | VDD ramp of 1 us | 41.17 | 41.17 | 0.84 |
| ff 125 | VDD ramp of 100 us | 41.17 | 41.17 | 75.60 |
| ss -40 | all off, VDD steady | 38.79 | 38.79 | 0.20 |
| ss -40 | all off, VDD steady, MSU3 removed | 38.79 | 38.79 | 2.00 |
| tt 27 | all off, VDD steady | 39.66 | 39.66 | 0.20 |
| tt 27 | all off, VDD steady, MSU3 removed | 39.66 | 39.66 | 0.20 |
| ff 125 | all off, VDD steady | 41.17 | 41.17 | 0.20 |
| ff 125 | all off, VDD steady, MSU3 removed | 41.17 | 41.15 | 0.20 |

With either ramp the reference reaches its operating current at all three points. During the 100 us ramp the
current comes within 5 % once VDD passes about 0.91 V (ff 125 degC) to 1.08 V (ss -40 degC), and follows the
supply up to that point.

Without MSU3 the deck still leaves the off state, in 2 us at ss -40 degC. We put this down to MN2's off
current, which we have not measured apart. MN2 is ten times wider for its length than MN1, so its off current,
mirrored into VBN, can outweigh MN1's and lift MN2's gate. Such a start rests on leakage in the models and on
ngspice's own conductances, not on a margin we design for, so MSU3 stays.

MSU2 senses RSN, which sits only 0.43 to 0.51 V up, so it must be wide enough to hold SU low against MSU1. With
the block's switch size the start-up stays on. From `--startup-sizes`:

| MSU2 | MSU3 | spread | highest SU over the nine points (V) | after a 1 us ramp at ss -40 degC (uA) |
|---|---|---:|---:|---:|
| 1/0.13 | 1/0.13 | 14.293 | 1.200 | 421.57 |
| 1/0.13 | 0.3/4 | 1.169 | 0.733 | 45.39 |
| 4/0.5 | 1/0.13 | 1.061 | 0.003 | 38.79 |
| 4/0.5 | 0.3/4 | 1.061 | 0.003 | 38.79 |

With MSU2 at 4/0.5 either MSU3 works. We keep MSU3 weak, because a start-up that stays on then adds a few
microamperes (6.6 uA on the leg with MSU2 too weak), where a switch-size MSU3 holds VBP low and the reference
latches at ten times its current.

## Matching

The kit draws a mismatch for every instance. Vth and the mobility factor vary with sigma A/sqrt(W L), and W and
L with a fixed sigma each. rppd's sheet resistance varies with sigma smm_rsh/sqrt(W L), and its W and L with
smm_w/sqrt(L) and smm_l/sqrt(W). From `--hand`, which reads them through `Kit.mismatch` and from the rppd model:

| device | Vth (mV um) | mobility (% um) | dW (nm) | dL (nm) |
|---|---:|---:|---:|---:|
| sg13_lv_nmos | 3.9 | 0.5 | 4 | 2 |
| sg13_lv_pmos | 2.2 | 0.33 | 4 | 2 |

| resistor | sheet (% um) | w (um^1.5) | l (um^1.5) |
|---|---:|---:|---:|
| rppd | 1.5 | 0.01 | 0.01 |

A threshold shift dV of MN1 moves the current by dV / (V(RSN) - I/gm1). A ratio error of ref_n against ref_p,
or a beta error of MN1, shifts MN1's Vgs by I/gm1 times that error and enters through the same divisor, and RS
enters as V(RSN) / (V(RSN) - I/gm1) times its own error. MN2 sits inside the loop and does not enter to first
order. The 14-unit leg adds its own error against ref_p, set by gm/I of the mirror. With the operating point of
the same deck at tt 27 degC (from `--hand` too):

| operating point at tt 27 degC | value |
|---|---:|
| V(RSN) (V) | 0.465 |
| I/gm of MN1 (V) | 0.133 |
| gm/I of MP's diode (1/V) | 10.60 |

| source | sigma/mean |
|---|---:|
| MN1 threshold | 0.0041 |
| MN1 beta | 0.0009 |
| MP ref_n against ref_p | 0.0035 |
| RS | 0.0028 |
| 14-unit leg against ref_p | 0.0079 |
| reference (diode current) | 0.0062 |
| 14-unit leg, reference included | 0.0101 |
| least MN1 area for 0.05, other shares held (um2) | 0.057 |

The 30-sample run uses the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch) with `.option seed=1` to
`seed=30`, as signoff's mismatch rows do, on the same deck at tt 27 degC. Beside the hand figure:

| figure | d, hand | d, 30 samples (`--mismatch d`) | a, 30 samples (`--mismatch a`) |
|---|---:|---:|---:|
| mean of the 14-unit leg (uA) | | 39.635 | 38.332 |
| sigma (uA) | | 0.418 | 5.644 |
| sigma/mean | 0.0101 | 0.0105 | 0.1473 |
| least, greatest (uA) | | 39.096, 40.669 | 29.976, 56.141 |

The hand estimate and the samples agree within the scatter that 30 samples leave. The present reference gives
0.147 in the same deck, close to the 0.158 that the pending row for trim_spread_mc records for the block's
code-4 current, which also carries the trim switch and MB1. With the recommended sizes the mirrored leg,
reference included, stays near 0.01 against the 0.05 row, so the sizes above already meet it. The largest single
term is now the 14-unit leg against ref_p, which the block's mirror unit sets. With the other shares held,
MN1 could shrink to about 0.06 um2 before the 0.05 row binds, so its 4/2 um is chosen for the flat-temperature
current and for margin, not for the row. MB1's own mismatch does not move the leg current, but it does move
M1's copy of it, and at 0.13 um its dL of 2 nm alone is about 1.5 % of its beta.

## In the block

The block carries candidate d since commit 1273a54, but its trim current is made differently from the study's
14-unit leg. At code 4 the fixed leg (14 units) and the 4-unit trim leg, through its PMOS switch MT2, feed T1,
the top of the replica stack MC1, R1R and MB1. MSK (2.5/2 um) has its gate on RSN, as MN1 has, and draws a
shift current out of GB1 through RSH. MB1 therefore carries T1's current less MSK's, and the trim_spread_mc row
reads MB1's drain current. The study's own decks keep their 15/0.13 um diode, and the block's MB1 is
10/0.13 um, with RSR in its source.

The operating point comes from an ngspice .op of the block's schematic, built from sizing.py's SIZES, at
tt 27 degC with PD = 0 and code 4. Its branch currents equal those that params.json records for tt 27 degC.

| operating point at tt 27 degC, code 4 | value |
|---|---:|
| V(RSN) (V) | 0.465 |
| gm/I of MN1, MSK (1/V) | 7.52, 7.87 |
| MN1, ref_p (uA) | 22.00, 22.25 |
| fixed leg, trim leg, MSK, MB1 (uA) | 38.34, 10.94, 12.13, 37.15 |
| RSH's drop (V) | 0.379 |
| A, B | 1.326, 0.391 |
| A - B gm/I(MSK) V(RSN) | -0.104 |

The estimate follows each draw of the kit to MB1's current:

- An error that moves the diode current by x moves V(RSN) by the same fraction, and MSK's current by
  gm/I(MSK) V(RSN) x. The legs carry A times MB1's current, so the error reaches MB1 as
  (A - B gm/I(MSK) V(RSN)) x. B is MSK's current over MB1's, plus the legs' gds times RSH's drop over MB1's
  current, because MSK's current also sets RSH's drop and so the legs' Vsd. With MSK's current alone
  (B = 0.326) the factor would be +0.131.
- MN1 and ref_n reach the diode current as in the study, and then MB1 through this factor, so little of
  either is left. MN1's half of the pair "MSK against MN1" lies in the MN1 row, because MN1 moves MSK's gate
  and the diode current together. The MSK row holds MSK's own draw.
- RS also moves V(RSN) by its own error, so it reaches MB1 at 0.917 of its effect on the diode current. MRS,
  the switch at RS's foot, which the study's decks lack, enters in the same way through its drop.
- ref_p sets both the diode current and all 18 units, so its row holds both paths. The fixed and trim legs are
  drawn as separate devices.
- MB1, MC1, R1R and RSH sit inside the loop and carry currents that the legs and MSK fix at T1 and GB1. Their
  errors move node voltages only: MB1's moves GB1 and T1 together, MC1's and R1R's move MB1's drain (and GB1 by
  gds/gm of MB1), and RSH's moves T1. These voltages reach the current only through the output conductance of
  the legs and of MSK, so none of them moves it to first order. MT2, a switch in triode, moves only the trim
  leg's drain.

| group | source | sigma/mean of MB1's current |
|---|---|---:|
| reference | MN1 | 0.0004 |
| reference | ref_n | 0.0003 |
| reference | RS | 0.0026 |
| reference | MRS, at RS's foot | 6.3e-05 |
| 18 units into T1 against ref_p | ref_p | 0.0080 |
| 18 units into T1 against ref_p | fixed leg, 14 units | 0.0050 |
| 18 units into T1 against ref_p | trim leg, 4 units | 0.0025 |
| MSK against MN1 | MSK | 0.0055 |
| inside the loop | MB1 | 0.0009 |
| inside the loop | MC1 | 0.0001 |
| inside the loop | R1R | 4.4e-07 |
| inside the loop | RSH | 0.0001 |
| inside the loop | MT2, the trim switch | 7.5e-06 |
| | MB1's current at code 4, every share | 0.0116 |
| | greatest share: ref_p | 0.0080 |
| | the reference's diode current alone | 0.0062 |

The reference's diode current spreads as in the study (0.0062), but little of that reaches MB1. Read as three
independent pairs (the reference, the 18 units against ref_p and MSK against MN1), the shares would overstate
the spread, because MN1 and ref_n enter through the diode current and through MSK's gate with opposite signs.

To check the factors, one size at a time is raised by the first 10 nm step past 1 % and the schematic's .op is
read again. The ratio is MB1's relative change over that of the diode current, or of MSK's current for MSK:

| nudge | diode current | MSK | MB1 | MB1 over | ratio | estimate |
|---|---:|---:|---:|---|---:|---:|
| MN1 wider | -0.426 % | -1.554 % | +0.042 % | diode current | -0.098 | -0.104 |
| RS longer | -1.328 % | -1.326 % | -1.219 % | diode current | +0.918 | +0.917 |
| MSK wider | +0.000 % | +1.321 % | -0.384 % | MSK | -0.291 | -0.391 |

On commit a0502d0, before RSR was added under MB1 and MB1 widened from 9.2 to 10 um, the MSK nudge gave -0.386
against the same -0.391, and the other two rows agreed as they do now. We have not traced why MSK's factor
moved. Taken at the nudged -0.291, MSK's share would be 0.0041 and the total 0.0110.

Both tables come from `taskset -c 0-3 .venv/bin/python -m furb.studies.reference_spread --hand-block` on
commit 7850ff8, whose block equals that of b62b382. The samples come from `signoff run signoff/uwb_lna.toml -j 4`
on commit b62b382. The trim_spread_mc row takes sigma/mean of trim.i_code4_ua over 30 fixed-seed samples at tt.
The mean, sigma and extremes below are read from the 30 samples' post.log files of the same run.

| figure | hand | 30 samples |
|---|---:|---:|
| MB1's current at code 4 (uA) | 37.15 (.op) | 36.913 (nominal run), 36.674 (mean) |
| sigma (uA) | | 0.359 |
| sigma/mean | 0.0116 | 0.0098 |
| least, greatest (uA) | | 36.102, 37.512 |

The hand figure lies 18 % over the samples', near the edge of the scatter of a sigma from 30 samples (about
13 % for one standard deviation), and 12 % over with MSK's nudged factor. On commit a0502d0 (MB1 of 9.2 um,
no RSR) the same command and `signoff sim signoff/uwb_lna.toml trim --schematic --corner tt --samples 30` gave
0.0116 by hand against 0.0109. The samples' mean sits 0.6 % under the 36.91 uA of the same run's nominal
tt 27 degC point, the direction in which the resistors' offset under Open points moves it. The nominal run
itself reads 0.6 % under the .op, because the bench reads code 4 less than 30 ns after its word is latched,
while MB1's current still rises (on a0502d0, 36.82 to 36.93 uA over the 13 ns before the reading). We have not measured how far this settling moves sigma/mean. It is nearly the same error in
every sample, so we expect it to be small.

The block's code-4 current spreads about as much as the study's 14-unit leg (0.0101 by hand, 0.0105 over 30
samples), against the 0.05 of the row. The greatest share is ref_p, which the 18 units copy at A = 1.33 and MSK
does not cancel, followed by MSK and the fixed leg. A longer mirror unit would narrow the first and the third,
and an MSK of larger area at the same W/L the second.

## Open points

- The block carries the study's reference since commit 1273a54. Its trim_spread_mc figure is compared under In
  the block. The power row and the trim rows at nine points were not rerun for this note.
- In the kit's mismatch sections every resistor draws its local variation as gauss(1, 1, ...) standard
  deviations, so its mean sits one sigma above nominal. For RS that is a shift of a few tenths of a percent, and
  signoff's mismatch runs carry the same offset.
- The 14-unit leg's share comes from the block's present mirror unit (2/1 um). A longer unit would lower both
  the mirror's share of the corner spread and the leg's mismatch, at the cost of area and of every leg's
  headroom.
