# The uwb_lna block

The LNA is a common-gate input stage with a gate coil, a common-source stage stacked on it so that both run on
one current, and a common-drain output with a series output coil and a driven sink. `blocks/uwb_lna/design.py` describes it as a Block of FURB
primitives, and its schematic (`views/spice/uwb_lna.spice`) and symbol are written from that description. No
layout exists yet, so signoff holds the schematic to the locked rows.

| Port | Use |
|------|-----|
| RFIN | RF input, at a 60 um ground-shielded pad |
| RFOUT | output into the next stage (150 fF in every bench) |
| VDD, VSS | 1.2 V supply and ground, VSS also the substrate |
| PD | power-down, active high |
| TRIM2, TRIM1, TRIM0 | bias trim, code 4 nominal |

## Signal path

- M1 (150 um, common gate) takes RFIN at its source, with Ls (2.4 um wide, 4 turns, 1.9 nH at 6 GHz) to VSS.
  Its gate reaches the bypassed bias node G1 through the gate coil Lg (5 um, 2 turns, 1.2 nH), which with M1's
  Cgs lifts the input stage's transconductance towards the top of the band, so a small R1 holds S11.
- M1's drain load is R1 (rsil, 70 ohm) and L1 to node X, which CX bypasses to VSS. C1 couples M1's drain N1D to
  M2's gate.
- M2 (37.5 um, common source) has its source at X, so it reuses M1's current. RB2 biases its gate from G2F,
  which a PMOS switch holds at VDD while PD is low, so X sits at VDD less Vgs2. Ld from VDD is its load.
- C2 couples M2's drain to M3 (60 um, common drain), whose source drives RFOUT through the output coil Lo
  (3 um, 2 turns, 1.3 nH). design.py can put M3's drain at X, where M2's current would feed M1 and M3 alike,
  or at VDD; the search chose VDD (section "Gain, attempt 3 of 3").
- M4 (60/0.5 um in 24 fingers) sinks the follower's current at RFOUT, and its gate G4 is AC-coupled from N1D
  through C4 (two 10 by 10 um MIM units), so M4 pulls RFOUT while M3 pushes it. RB4 biases G4 from GB4. M6, a diode,
  sits beside M4.

The widths come from `sizing.derive()` (section "Sizing"), and the coils, R1, C4 and the current split from
the search of section "Gain, attempt 3 of 3".

## Bias, trim and power-down

A threshold reference sets every current. MN1 (4/2 um) holds its gate-source voltage across RS (four rppd of
1 by 20 um), and MN2 (20/1 um), a follower on MN1's drain VBN, feeds RS from the diode branch of the
common-centroid p-side mirror MP. MN1 runs at the current where its Vgs hardly moves with temperature, so the
current follows rppd's small TC1, and its MOS corner works against the resistor's (ff lowers Vgs where res_bcs
lowers RS). A start-up branch (a long PMOS pull-up on node SU, whose NMOS MSU3 draws current from VBP until
RSN rises and MSU2 pulls SU down) brings it out of the all-off state.

We chose it among six candidates, each a transistor-level deck of kit devices whose current feeds a 14-unit leg
into a diode of the former MB1's size (Bias reference study, section "Currents over the nine points", from
`python -m furb.studies.reference_spread` on commit 55dc489, held on main as 0f37355). The spread is largest over least at the nine
points. Each corner alone is given as the spread of tt 27 degC and its two extremes, the MOS corner with typical
resistors and the resistor corner with typical MOS at 27 degC, and the temperature at tt:

| Candidate | Spread | MOS alone | Resistor alone | Temperature alone |
|-----------|-------:|----------:|---------------:|------------------:|
| a, the former constant-gm reference with rppd | 1.929 | 1.158 | 1.284 | 1.289 |
| b, the same with rsil | 2.350 | 1.157 | 1.428 | 1.424 |
| c, a Vgs/R part and a beta-multiplier part summed | 1.144 | 1.092 | 1.245 | 1.030 |
| d, MN1's Vgs over rppd at its flat-temperature current | 1.061 | 1.240 | 1.307 | 1.003 |
| e, the same loop with rhigh, MN1 under that current | 1.593 | 1.371 | 1.887 | 1.161 |
| f, the same loop with rsil, MN1 over that current | 2.138 | 1.167 | 1.261 | 1.456 |

In d each corner alone moves the current more than a voltage over one resistor would, but paired as the
specification's corners pair them (ss with res_wcs, ff with res_bcs) they nearly cancel: the MOS corner gives
1.107 and 0.893 at ss and ff and the resistor corner 0.881 and 1.151 at wcs and bcs. At the crossings (ss with
res_bcs, ff with res_wcs) they add, and S11 misses -8 dB at ss with bcs passives at -40 degC, code 4. The beta
multiplier with rsil (b) follows rsil's TC1 of +3100 ppm/K because its devices are far from weak inversion, and
its resistor corner counts twice.

The mirror's legs, in units of one eighth of a reference branch (24/1 um in four fingers), are:

| Leg | Units | Feeds |
|-----|------:|-------|
| ref_n, ref_p | 8, 8 | the reference |
| fixed | 15 | T1, the top of M1's replica stack |
| trim0, trim1, trim2 | 1, 2, 4 | T1, each through a PMOS switch |
| follower | 3 | MR3 over MR4, the replica of M3 over M4 |

Every copy in the bias has its device's finger width and length, and its ratio is a count of fingers:

| Device | Copy | Finger (W/L um) | Fingers | Drawn ratio |
|--------|------|-----------------|--------:|------------:|
| M1 | MB1 | 5/0.13 | 30 and 2 | 15 |
| M2 | MC1 | 2.5/0.13 | 15 and 1 | 15 |
| M3 | MR3 | 2.5/0.13 | 24 and 1 | 24 |
| M4 | MR4 | 2.5/0.5 | 24 and 1 | 24 |
| MSK | MN1 | 0.5/2 | 5 and 8 | 0.625 |

M1 copies its replica only where their Vds agree: at L = 0.13 um its current rises by about 1.2 % for every
10 mV of Vds. So the replica is a stack at 1/15 of the signal path, in which MB1 copies M1, R1R (15 units of
R1) copies R1, MC1 copies M2 with its gate on M2's feed G2F, and RSR (15 rsil units) copies what M1's source
sees at DC, Ls's Rdc beside the 50 ohm source. MB1's drain then sits within -49 to 6 mV of M1's at the nine points (`make sizing`), where a
diode MB1 of the same size sat -109 to 178 mV off. The legs feed the stack's top T1. RSH (five rppd of 1 by
20 um) drops T1 to MB1's gate GB1 by the current of MSK (gate on RSN), a copy of 5 of MN1's 8 fingers, so
the loop settles where MB1 carries the legs' current less MSK's. The drop is about 0.33 V, which keeps T1 low
enough for the legs (0.94 V at ss -40 degC). At ff 125 degC T1 sits only 0.08 V over MC1's source, so MC1 runs
in triode there and MB1's drain falls 49 mV under M1's, which M1 follows with 2 % more than the drawn ratio.

At code 4 MB1 carries 19 units less MSK's 4.7, about 41 uA, so (I7 - I0)/I4 of M1's current is 7 units over
14.3, 47 to 48 % on the schematic, and code 7 draws 1.21 times the stack current of code 4. The trim switches (4/0.13 um PMOS)
sit between each leg and T1, with their gates on an inverter of each TRIM bit, so an on switch conducts with
its source near 1 V whatever GB1 does. RG1 and CG1 filter M1's gate.

The follower's leg runs down MR3 over the MR4 diode, so one current defines their nodes. MR3's gate sits on the
leg's node VR3T and its drain on VR3, under it by RD3 (rppd, about 20 mV at the leg's current). RB3 takes M3's
gate from VR3 and RB4 takes M4's gate from GB4, MR4's drain. M3 and M4 then carry 24 times the leg's current
at MR3's and MR4's current density, and RFOUT settles RD3's drop under GB4. RD3 is there for M3's drain at X,
where RFOUT at GB4 left M3 in triode at ss -40 degC. VR3T is the sum of the two gate-source voltages, and at
ss -40 degC it leaves the follower's leg the least room of any device, so the mirror's unit is 24/1 um, in
weak inversion, where 2/1 um left the leg up to 57 mV short at ss -40 degC in scratch runs of the search's
candidates (working copies of commit a4ea530, not committed).

With PD high:

- NMOS switches (1/0.5 um) pull VBN, SU, G1, VR3T, GB4 and G2 to VSS, and the start-up pull-up, whose gate is
  PD, turns off.
- A PMOS switch, driven by an inverter of PD, lifts the mirror's gate VBP to VDD, so every leg turns off.
  Pulling VBP to VSS would turn every leg fully on.
- The PMOS switch of RB2's feed G2F opens, so grounding G2 draws no current through RB2, and M2's gate at VSS
  keeps M1 from leaking through it.
- MRS (10/0.13 um), on while PD is low, opens RS's foot, because MN2's leakage from VBP at VDD would otherwise
  run to VSS through RS (0.70 uA at ff 125 degC).

## Control register

`blocks/uwb_lna/control.v` holds PD and TRIM2..0. Four bits shift in on SCLK from SDI, PD first and TRIM0 last,
and LATCH copies them to the outputs. A low RST_N gives PD = 1 and TRIM = 100. The register is a bench model,
not part of the block. The trim, pd and pd_release benches model it in XSPICE's own flip-flops (d_dff, 0.1 ns
from each edge), with adc and dac bridges at 0 and 1.2 V; `make cosim` builds control.v with Verilator through
`ngspice vlnggen`, and tests/test_control.py holds the flip-flops against it through d_cosim (the trim stimulus,
a reset after a load) and runs control.v in Icarus Verilog.

The benches loaded control.v through d_cosim up to commit 6a4b7a2, whose CI run read trim_dnl_mc at 1.86 LSB
in sample 25 (0.078 LSB on this machine). d_cosim cannot abandon a timestep: when
ngspice rejects the analog step that holds a LATCH edge, Verilator has already taken the edge, and the output
change it sent is discarded with the step, so a trim bit stays where it was. Moving the temperature by 0.001
degC or the step by 2 % in the 30 samples at tt (90 runs) lost TRIM1 at codes 2 and 3 in 5 runs here, at DNL 1.85
to 1.88 LSB; the same 90 runs and the 30 unmoved ones with the flip-flops read at most 0.118 LSB.

| Bit | Shifted | Output |
|-----|---------|--------|
| 3 | first | PD |
| 2 | second | TRIM2 |
| 1 | third | TRIM1 |
| 0 | last | TRIM0 |

The register's outputs read 0 at an operating point, because no reset has happened there. The pd and
pd_release benches start in the reset state, so they hold PD and TRIM2 high from the operating point until
10 ns, after the reset (1 to 4 ns) has set them, and the register drives them alone from then on. Their
transients therefore start from the block settled with PD = 1. A transient from PD = 0 at ff 125 degC still
reads 0.667 uA after 20 us against 0.648 uA settled, while node X discharges (a scratch deck, not committed).

The trim bench resets the register, loads PD = 0 at code 0, waits 300 ns for the reference to start, then
loads codes 1 to 7 at 50 ns a code, with a 0.5 ns step. Its post script (`furb/measure/trim.py`) reads the
current of MB1, the DAC's output, at the end of each code.

## Sizing

`sizing.derive()` turns the search's choice (`blocks/uwb_lna/choice.json`, written by
`blocks/uwb_lna/search.py`) into the block's sizes. The choice holds M1's ratio to its replica, the follower's
ratio and leg, each stage's gm/ID at tt 27 degC, R1, RD3's drop, the mirror's unit width, C4, M3's drain and the
five coils. With the replica's current known (MB1 carries about 41 uA at code 4, the follower's leg its units of
2.87 uA), each replica gets the count of fingers that carries its current at the stage's gm/ID in the tt 27 degC
table of its finger, and the device gets its ratio times that count. M2's count follows its current, I1 (and I3
when M3's drain is at X), over MB1's. R1R is M1's ratio of R1's units, RSR the same of Ls's Rdc beside 50 ohm,
and RD3 the drop at the leg's current, each from the kit's sheet and contact resistance. A replica of one finger
is the least, so a gm/ID that asks for under one finger gives one; the follower's gm/ID therefore moves M3 and M4
only in steps.

`blocks/uwb_lna/sizing.py` then evaluates the sizes at the nine points from ngspice operating points
of the schematic: the current of each branch, every saturated device's Vds - Vdsat, M1's gm + gmb, and the hand
model of `furb/models/lna_hand.py` for S11, each stage's gain and M6's share of the output conductance. It
prints the current of every branch and the spread of the supply current over the nine points, and reports a
point that cannot close (a total over 1.25 mA, a saturated device under 50 mV of Vds - Vdsat, gm1 + gmb1 under
13.8 mS at ss 125 degC, or a spread over 1.25). It writes `blocks/uwb_lna/params.json`, which design.py reads,
and then exits with status 1 if any point cannot close. A test fails on a committed params.json that lists a
point, except the listed miss of gm1 + gmb1 at ss 125 degC (section "NF, attempt 3 of 3"), which a strict xfail
keeps in view.
It also prints the power at code 7 and reports one over 1.5 mW, prints the current ratio of every device and
its copy and reports one more than 10 % off the drawn count of fingers, and runs 30 mismatch samples (seeds 1 to
30, the kit's mismatch sections) at ss -40, tt 27 and ff 125 degC, reporting any sample in which a saturated
device has less than 50 mV of Vds - Vdsat. Beside the samples' sigma of the supply current it prints a hand
estimate from the Pelgrom terms of the kit's mismatch data. The tables below come from `.venv/bin/python
blocks/uwb_lna/sizing.py --out blocks/uwb_lna/params.json --jobs 6` on the sizes of commit fdd807a (the run that
wrote its params.json), and the one point it reports that cannot close is gm1 + gmb1 at ss 125 degC, 10.59 mS
under 13.8 mS.

| point | stack mA | follower mA | bias mA | total mA | code 7 mW | gm1+gmb1 mS | least Vds-Vdsat mV | S11 3.9/10.6 dB | gain 3.9/10.6 dB | M6 share |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_-40 | 0.630 | 0.207 | 0.112 | 0.949 | 1.301 | 12.52 | mp6 163 | -9.0/-9.1 | -0.7/1.0 | 0.000 |
| tt_27 | 0.631 | 0.210 | 0.112 | 0.953 | 1.306 | 11.68 | mp6 211 | -9.6/-11.1 | -1.8/-0.8 | 0.000 |
| tt_125 | 0.638 | 0.212 | 0.112 | 0.961 | 1.315 | 10.36 | m4 142 | -10.5/-14.2 | -4.3/-4.0 | 0.001 |
| ss_-40 | 0.626 | 0.200 | 0.111 | 0.937 | 1.286 | 13.03 | mp6 62 | -9.1/-8.9 | -0.2/1.8 | 0.000 |
| ss_27 | 0.630 | 0.206 | 0.112 | 0.948 | 1.300 | 12.06 | mp6 105 | -9.7/-10.9 | -1.4/-0.0 | 0.000 |
| ss_125 | 0.637 | 0.211 | 0.112 | 0.959 | 1.315 | 10.59 | mp5 168 | -10.6/-14.2 | -4.0/-3.4 | 0.000 |
| ff_-40 | 0.635 | 0.211 | 0.113 | 0.959 | 1.314 | 12.56 | m4 235 | -9.0/-8.8 | -0.4/0.9 | 0.000 |
| ff_27 | 0.634 | 0.212 | 0.113 | 0.959 | 1.312 | 11.73 | m4 184 | -9.6/-10.7 | -1.6/-0.9 | 0.001 |
| ff_125 | 0.649 | 0.212 | 0.112 | 0.973 | 1.324 | 10.53 | m4 102 | -10.5/-13.4 | -4.1/-4.0 | 0.001 |

| point | ref uA | fixed uA | trim uA | shift uA | mb1 uA | follower_leg uA | m1 uA | m3 uA | MB1 - M1 Vds mV |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_-40 | 46.88 | 43.78 | 11.66 | 13.64 | 41.80 | 8.63 | 630.06 | 206.53 | -6 |
| tt_27 | 46.76 | 43.88 | 11.69 | 13.72 | 41.85 | 8.73 | 631.48 | 209.67 | -8 |
| tt_125 | 46.52 | 43.88 | 11.70 | 13.74 | 41.86 | 8.78 | 637.52 | 211.87 | -16 |
| ss_-40 | 46.63 | 43.25 | 11.51 | 13.33 | 41.42 | 8.42 | 625.95 | 200.39 | 0 |
| ss_27 | 46.78 | 43.63 | 11.62 | 13.56 | 41.68 | 8.64 | 629.75 | 206.33 | 0 |
| ss_125 | 46.77 | 43.90 | 11.69 | 13.72 | 41.88 | 8.78 | 636.56 | 210.70 | -2 |
| ff_-40 | 47.01 | 44.26 | 11.79 | 13.86 | 42.18 | 8.78 | 634.77 | 210.94 | -14 |
| ff_27 | 46.67 | 44.07 | 11.74 | 13.83 | 41.98 | 8.79 | 634.33 | 212.11 | -21 |
| ff_125 | 46.26 | 43.85 | 11.75 | 13.72 | 41.89 | 8.78 | 649.05 | 212.24 | -51 |

| point | m1/mb1 | m2/mc1 | m3/mr3 | m4/mr4 | msk/mn1 |
|---|---:|---:|---:|---:|---:|
| drawn | 15 | 15 | 24 | 24 | 0.625 |
| tt_-40 | 15.07 | 15.07 | 23.92 | 23.92 | 0.59 |
| tt_27 | 15.09 | 15.09 | 24.01 | 24.00 | 0.59 |
| tt_125 | 15.23 | 15.23 | 24.15 | 24.15 | 0.59 |
| ss_-40 | 15.11 | 15.11 | 23.81 | 23.81 | 0.58 |
| ss_27 | 15.11 | 15.11 | 23.88 | 23.88 | 0.59 |
| ss_125 | 15.20 | 15.20 | 24.00 | 24.00 | 0.59 |
| ff_-40 | 15.05 | 15.05 | 24.04 | 24.03 | 0.59 |
| ff_27 | 15.11 | 15.11 | 24.14 | 24.12 | 0.59 |
| ff_125 | 15.50 | 15.50 | 24.25 | 24.28 | 0.59 |

| point, 30 seeds | least Vds-Vdsat mV | device | seed | supply mean mA | sigma mA | max mA |
|---|---:|---|---:|---:|---:|---:|
| ss_-40 | 52 | mp6 | 8 | 0.9450 | 0.0390 | 1.0383 |
| tt_27 | 201 | mp6 | 18 | 0.9601 | 0.0349 | 1.0435 |
| ff_125 | 87 | m4 | 27 | 0.9790 | 0.0305 | 1.0501 |

The supply current spreads 1.038 over the nine points, from 0.937 mA at ss -40 degC to 0.973 mA at ff 125 degC.
The hand sigma of the supply current is 44.6 uA at ss -40 degC against 39.0 uA over the samples. M6's share of
the output conductance is under 0.001, the hand S11 includes the pad's 26 fF, which the schematic lacks, and the
hand gain is the hand model's, which holds within 1 dB of ngspice at tt 27 degC (tests/test_lna_hand.py).

design.py reads params.json through one loader, `load_params`, and `build()` checks the sizes it is given in the
same way. Every key that `build()` reads must be present in its form (coils `[w, s, d, turns]`, capacitors
`[w, l, cols, rows]`, resistors `[kind, w, l, units]` with kind `rppd` or `rsil`, MOS objects of `w`, `l`, `nf`
and an optional `ring`, seven positive leg counts, M3's drain "X" or "VDD"), integers where the primitive takes a count, and any other
key is refused, at the top level, in `sizes` and in each device. `points` and `samples` are only required to be
objects, and `supply_spread` a number. A
refusal is a `ParamsError` that names the file, the key path (such as `sizes.rb2[0]`) and the expected form, and
the command then exits with status 2. The grid and kit limits of each number are left to the primitives, whose
refusals are passed on with the key they came from.

## gm/ID tables

`furb/models/gmid.py` writes gm/ID tables of sg13_lv_nmos and sg13_lv_pmos for the next sizing, and `make gmid`
builds all 324 of them into `build/gmid` in 4.2 s on two cores (18 ngspice runs through `furb.measure.ngspice`,
one a device and a point, two at a time, one thread each). A table is a DC sweep of one finger (ng = 1), VGS from
0 to 1.2 V in 5 mV steps at VDS = 0.6 V and VSB = 0, at one of the nine points of sizing.py (the kit's mos_tt,
mos_ss or mos_ff section at -40, 27 or 125 degC) and one of the lengths of SIZES (0.13, 0.5, 1, 2, 4 and 10 um).
The pmos is source-referred (VSG, VSD). The columns are VGS, then id, gm, gmb, gds and the gate capacitance per um
of width, gm/ID, fT and PSP's vth, and the header names the device, point, length, finger and VDS. PSP's cgg holds
only the intrinsic part, so the gate capacitance is cgg plus the overlaps cgsol and cgdol, which matches the gate
current of a 1 MHz AC run within 0.5 %; with cgg alone fT at 0.13 um would read about three times too high.

The tables are kept per finger width: 10 um (the reference) and 5 and 2.5 um, the fingers of M1 to M4. At one
finger width the figures scale with the count of fingers (three 10 um fingers carry three times one within
0.2 %), but the kit's nmos carries less per um in a narrower finger. At 0.13 um and VGS 0.5 V a 5 um finger
carries 0.81 of a 10 um finger's current per um, and at gm/ID 12 /V its density is 0.94 of the 10 um finger's
(0.89 for 2.5 um) at 12 mV more VGS (22 mV). Widths read from the 10 um table would leave M1 to M4 4 to 11 % short.
The pmos stays within 1 %.

The lookups (`width_for_gm`, `width_for_current`, `small_signal`, `density`) interpolate on the part of a table
from gm/ID's peak to VGS = 1.2 V, over which gm/ID falls, and refuse a gm/ID or a current density outside it, an
unknown length, finger or point, and a missing or garbled table. Sized from the tt 27 degC table for 5 mS at
gm/ID 12 /V and biased at the looked-up VGS, a separate ngspice op gives 5.000 mS and 416.7 uA (nmos, 30.4 um)
and 5.000 mS and 416.7 uA (pmos, 65.3 um), against 5 mS and 416.7 uA. The largest gm/ID at 27 degC lies between
25.10 /V (pmos, 0.13 um) and 32.05 /V (nmos, 2 um), so n runs from 1.54 to 1.21 under q/kT = 38.66 /V.

M1's length (0.13 um) in M1's finger (5 um), from `python -m furb.models.gmid --show sg13_lv_nmos 0.13 5` after
`make gmid` on commit 38abbb1. M1 now carries 0.845 mA in 200 um, 4.2 uA/um.

| uA/um | tt 27: VGS (V) | gm/ID (/V) | fT (GHz) | ff 125: VGS (V) | gm/ID (/V) | fT (GHz) |
|------:|------:|------:|-----:|------:|------:|-----:|
| 1 | 0.385 | 23.56 | 2.8 | 0.246 | 19.06 | 2.3 |
| 4.2 | 0.456 | 16.71 | 7.7 | 0.330 | 14.62 | 6.9 |
| 10 | 0.515 | 12.94 | 13.5 | 0.397 | 11.41 | 12.1 |
| 30 | 0.616 | 9.16 | 26.9 | 0.512 | 8.09 | 23.9 |

## Reach of the gain, NF and IIP3 rows

Three hand bounds (`furb/models/reach.py`) say how far the topology can go on its present currents, taken from
the block's operating point at each of the nine points.

- NF. A matched common-gate input alone adds F - 1 = (T / T0) (gamma / alpha) / ((gm1 + gmb1) Rs), and the
  5.5 dB row allows F - 1 = 2.55 in all. gamma / alpha is M1's white drain noise over 4 k T (gm1 + gmb1), read
  from the model's own sid at the operating point. At tt 27 degC it is 0.702 from sid and 0.709 from a noise
  analysis of M1 alone at the same bias (tests/test_reach.py).
- IIP3. The follower cuts off at the envelope's peaks once the output current that 150 fF draws reaches I3, so
  the intercept per tone is at most 10 log10((3 I3 / (omega C Av))^2 / 0.1) dBm, with omega at 6 GHz and Av the
  block's voltage gain at 6 GHz from the hand model.
- Gain. A follower of transconductance gm3 passes |gm3 / (gm3 + j omega C)| into 150 fF alone, without the output
  coil, at 10.6 GHz, which shows how far the follower's current sits under the 10 mS that the load presents.

`.venv/bin/python -m furb.studies.reach` on commit fdd807a (attempt 3's sizes):

| Point | gm1 + gmb1 (mS) | gamma/alpha | M1's F - 1 | NF floor (dB) | I3 (mA) | Gain 6 GHz (dB) | IIP3 bound (dBm) | M3 into 150 fF, 10.6 GHz (dB) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt -40 | 12.52 | 0.717 | 0.921 | 2.84 | 0.207 | 1.55 | -10.8 | -8.86 |
| tt 27 | 11.68 | 0.705 | 1.249 | 3.52 | 0.210 | 0.11 | -9.2 | -9.06 |
| tt 125 | 10.36 | 0.683 | 1.811 | 4.49 | 0.212 | -2.97 | -6.0 | -9.88 |
| ss -40 | 13.03 | 0.706 | 0.872 | 2.72 | 0.200 | 2.20 | -11.7 | -8.80 |
| ss 27 | 12.06 | 0.703 | 1.207 | 3.44 | 0.206 | 0.66 | -9.9 | -9.01 |
| ss 125 | 10.59 | 0.691 | 1.791 | 4.46 | 0.211 | -2.51 | -6.5 | -9.75 |
| ff -40 | 12.56 | 0.720 | 0.922 | 2.84 | 0.211 | 1.73 | -10.8 | -8.69 |
| ff 27 | 11.73 | 0.702 | 1.238 | 3.50 | 0.212 | 0.23 | -9.2 | -8.96 |
| ff 125 | 10.53 | 0.678 | 1.767 | 4.42 | 0.212 | -2.80 | -6.2 | -9.88 |

With 0.20 to 0.21 mA in the follower, 2.2 times attempt 2's, the follower alone into 150 fF loses 8.7 to 9.9 dB
at 10.6 GHz instead of 11.9 to 14.8 dB, and the IIP3 bound rises by 11 to 14 dB. The current came from M1, whose
gm1 + gmb1 falls to 10.4 to 13.0 mS, so M1 alone now takes F - 1 of 0.87 to 1.81 of the 2.55 that the NF row
allows. At 125 degC the bound (-6.0 to -6.5 dBm) lies 5.0 to 5.2 dB over the bench's -11.21 to -11.49 dBm,
because the gain ahead of the follower now compresses first; at -40 degC the two lie 3.4 to 4.0 dB apart.

The search of blocks/uwb_lna/search.py (section "Gain, attempt 3 of 3") gives the reach with the real bias: of
240 candidates at 1.5 mW none met the gain or the NF row at its four points, and the best least gain was
-4.60 dB. The least power at which the same search meets each row is in section "Least power of each row".

Attempt 2's table (`.venv/bin/python -m furb.studies.reach` on commit 02fd77a) read gm1 + gmb1 of 13.6 to 17.3 mS,
I3 of 0.091 to 0.095 mA and an IIP3 bound of -17.4 to -25.2 dBm.

## Results on the schematic

The worst of each row, from `signoff run signoff/uwb_lna.toml -j 4` on commit fdd807a, the signal path's third
attempt, at trim code 4 and PD = 0 unless the row says otherwise. The second attempt's worst (commit e8b955e,
coils under the fringe) stands beside it.

| Row | Limit | Worst | Where | Attempt 2 |
|---|---:|---:|---|---:|
| power | at most 1.5 mW | 1.168 mW | ff, 125 degC | 1.247 mW |
| s11 | at most -8 dB | -8.29 dB | ss, -40 degC | -11.51 dB |
| gain | at least 6 dB | -4.60 dB | ff, 125 degC | -4.64 dB |
| nf | at most 5.5 dB | 16.25 dB | tt, 125 degC | 13.88 dB |
| iip3 | at least -10 dBm | -15.05 dBm | ss, -40 degC | -19.02 dBm, six points without a value |
| mu | at least 1 | 1.059 | ss, -40 degC | 1.018 |
| power_mc (ours, 30 samples) | at most 1.5 mW | 1.246 mW | ss, -40 degC | 1.395 mW |
| power_code7 (ours) | at most 1.5 mW | 1.324 mW | ff, 125 degC | 1.459 mW |
| gain_floor (ours) | at least -5 dB | -4.60 dB | ff, 125 degC | -4.64 dB |
| gain_10g6_floor (ours) | at least -5 dB | -4.60 dB | ff, 125 degC | -4.36 dB |

Power, S11 and mu hold at all nine points, and so do the trim rows (span at least 47.8 %, DNL at most 0.063 LSB
and spread 0.0080 over 30 samples), start-up and release (at most 0.54 us). The gain misses everywhere, and over
30 mismatch samples at tt it spreads from -2.48 to -0.34 dB (gain_mc). The iip3 bench now gives a value at all
nine points. The stretch row pd_stretch reads 1.24 uA at ff 125 degC, over its 1 uA (0.45 uA before). It gates
nothing, and the pd_register row holds. An operating point with PD held at ff 125 degC (scratch deck on commit
fdd807a's sizes, not committed) puts 0.35 uA of the 1.24 uA through M3 and M4, which are wider than before,
0.48 uA through the mirror's legs, whose unit grew from 2/1 to 24/1 um, and 0.18 uA through M1 and M2.

### The coils' turn-to-turn capacitance

The coil model carries the capacitance between adjacent turns since commit f8d9eca (FURB primitives, section
"Pi model"). Under it the former Ls (3 turns of 3.6 um at d = 149.1 um) and output coil (3 turns of
5 um at d = 140 um) resonate at 19.60 and 18.61 GHz in Python, and the extracted output coil at 18.48 GHz
(tt 125 degC, `signoff run signoff/primitives.toml` on f8d9eca), under the 20 GHz of the ind_srf row. Ls is
now 4 turns of 4 um at s = 3 um and d = 97.5 um, and Lo 4 turns of 4.4 um at s = 2.1 um and d = 87.3 um,
each at its former L at 1 GHz (3.190 and 2.836 nH). They resonate at 21.22 and 21.57 GHz in Python and at
21.1 and 21.4 GHz at worst when extracted. From 4 um up each TopVia2 array holds four cuts, so Ls's Rdc
falls from 12.2 to 7.45 ohm and its Q at 6 GHz rises from 4.61 to 6.34. Lo's Q at 6 GHz falls from 7.25 to
6.65.

On the schematic, the new model with the former coils (`signoff sim signoff/uwb_lna.toml sp ac --schematic`
on f8d9eca) gave S11 at worst -8.73 dB, mu at least 1.0065 and gain -4.29 to 0.71 dB. With the redrawn coils
the nf row reads 7.67 to 12.49 dB, against 8.16 to 13.13 dB before, and the power at ff 125 degC rises from
1.432 to 1.488 mW. M1's source sits on Ls's Rdc, so the smaller drop raises M1's current: the dc bench of
63f03bc at ff 125 degC with the former Ls in place reads 1.432 mW again. A larger Ls would buy S11 margin at
the bottom of the band (ss -40 degC, ngspice on the sp deck of 63f03bc): d = 103, 108 and 113 um give -8.44,
-8.61 and -8.76 dB, but resonate at 20.16, 19.29 and 18.48 GHz in Python, too near or under the ind_srf row.
Ls stays at the L it had.

### The coils under the fringe

The coil model counts the fringe of the winding's edges to the substrate since commit 8a29aff (FURB
primitives, section "Pi model"). Under it the former coils resonate at 15.7 to 17.8 GHz in Python, under the
20 GHz of the ind_srf row, and `signoff run signoff/uwb_lna.toml -j 6` on 8a29aff with the former coils read a
worst gain of -4.18 dB (tt 125 degC) and NF up to 11.46 dB. Under the fringe no coil of 3.9 nH or more
reaches 20.5 GHz at the PCell's least d, so L1 (4.83 nH) and Ld (4.07 nH) cannot keep their L. The coils were
chosen by a sweep of w, s, d and turns in Python for the highest Q at 6 GHz above about 20.5 GHz:

| Coil | Former | Redrawn | L at 1 GHz | Q at 6 GHz | Self-resonance, extracted, least |
|---|---|---|---:|---:|---:|
| Ls | 4 turns of 4 um, s 3 um, d 97.5 um | 5 turns of 2.4 um, s 2.1 um, d 64 um | 3.193 nH | 3.16 | 20.9 GHz |
| L1, Ld | 5 turns of 2 um, d 91.6 um; 4 turns of 2.3 um, d 113.2 um | 6 turns of 2 um, s 2.1 um, d 54 um | 3.816 nH | 2.92 | 20.2 GHz |
| Lo | 4 turns of 4.4 um, d 87.3 um | 5 turns of 3 um, s 2.1 um, d 59 um | 2.904 nH | 3.38 | 21.1 GHz |

Ls's Rdc rose from 7.45 to 18.6 ohm. M1's source sees it beside the 50 ohm source at DC, so RSR now copies
20 times that parallel value (8 units of rsil 2 x 8.5 um, 274 ohm). At 20 times Rdc alone (372 ohm) M1 copied
MB1 20.7 to 22.0 times and code 7 drew up to 1.551 mW (`make sizing` on working copies of 8a29aff). `make
sizing` now reads the ratio at 19.8 to 20.5 and code 7 at 1.429 to 1.459 mW.

Attempts on the gain floor, each with `signoff sim signoff/uwb_lna.toml ac --schematic` on a working copy:

- L1 and Ld at 3.66 nH (6 turns of 2 um at d = 52 um, 21.2 GHz in Python): -5.31 dB at ff 125 degC at 3.9
  GHz, under our row gain_floor (full run on a working copy of 8a29aff).
- A 60.5 ohm resistor between VDD and Ld to lift the bottom of the band: -6.35 dB at ff 125 degC, now at 10.6
  GHz, because the resistor damps the drain node's peaking there. Dropped.
- R1 at 102.5 ohm in place of 60.5 ohm, by `make sizing`'s hand figures only: +0.6 dB at 3.9 GHz and -0.4 dB at
  10.6 GHz at tt 125 degC. Not taken.
- L1 and Ld at 3.82 nH (d = 54 um, 20.5 GHz in Python, 20.18 GHz extracted at 125 degC): -4.64 dB at ff 125
  degC, kept.

The nine points before and after the redraw, both with the fringe (former coils on 8a29aff, redrawn coils on
e8b955e; `signoff run signoff/uwb_lna.toml`, code 4 except the code-7 column):

| Corner | Temp (degC) | Power (mW) | Code 7 (mW) | S11 (dB) | Gain (dB) | Gain at 10.6 GHz (dB) | NF (dB) | mu |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | -40 | 1.255 / 1.233 | 1.472 / 1.442 | -10.04 / -11.93 | -0.13 / -0.26 | -0.13 / 0.32 | 7.62 / 9.75 | 1.013 / 1.018 |
| tt | 27 | 1.254 / 1.232 | 1.469 / 1.440 | -10.18 / -12.32 | -1.60 / -1.77 | -1.60 / -1.43 | 9.13 / 11.36 | 1.012 / 1.019 |
| tt | 125 | 1.258 / 1.240 | 1.469 / 1.446 | -10.20 / -11.50 | -4.18 / -4.50 | -4.18 / -4.33 | 11.46 / 13.79 | 1.011 / 1.018 |
| ss | -40 | 1.252 / 1.235 | 1.469 / 1.445 | -10.66 / -12.48 | 0.75 / 0.84 | 0.75 / 1.22 | 7.32 / 9.21 | 1.012 / 1.018 |
| ss | 27 | 1.254 / 1.238 | 1.470 / 1.448 | -10.77 / -12.54 | -0.83 / -0.70 | -0.83 / -0.63 | 8.89 / 10.81 | 1.012 / 1.018 |
| ss | 125 | 1.258 / 1.247 | 1.473 / 1.458 | -10.68 / -11.66 | -3.63 / -3.72 | -3.63 / -3.72 | 11.33 / 13.28 | 1.011 / 1.018 |
| ff | -40 | 1.258 / 1.230 | 1.474 / 1.436 | -9.76 / -11.67 | -0.32 / -0.49 | -0.32 / 0.06 | 7.63 / 9.89 | 1.013 / 1.019 |
| ff | 27 | 1.256 / 1.226 | 1.468 / 1.429 | -9.92 / -12.23 | -1.76 / -2.02 | -1.76 / -1.65 | 9.09 / 11.52 | 1.012 / 1.019 |
| ff | 125 | 1.274 / 1.245 | 1.477 / 1.441 | -10.05 / -11.58 | -4.12 / -4.64 | -4.12 / -4.36 | 11.28 / 13.88 | 1.012 / 1.019 |

S11 gains 1.0 to 2.3 dB, because Ls's loss damps the input match. The same damping lets M1 at half width keep
S11 at -8.24 dB, so the fault m1_half_width_s11 is no longer caught by s11 and stands in signoff/pending,
while our row gain_floor still catches it at -11.54 dB. NF rises by 1.9 to 2.6 dB with the coils' Q falling
from 4 to 6 down to about 3. Power falls by 11 to 30 uW because the stack drops more on its coils.

## Trim and power-down

The same signoff run gives, on the schematic:

| Row | Limit | Schematic |
|-----|------:|----------:|
| trim_span | at least 40 % | 46.8 % (ss, -40 degC) to 48.0 % (ff, 27 degC) |
| trim_monotonic (ours, nine points) | 1 at every point | 1 at every point |
| trim_monotonic_mc | 1 in every sample | 1 in all 30 samples |
| trim_dnl_mc | at most 0.5 LSB | at most 0.116 LSB |
| trim_spread_mc | sigma/mean at most 0.05 | 0.0122 |
| pd_stretch | at most 1 uA | 0.094 nA (ss, -40 degC) to 0.837 uA (ff, 125 degC) |
| pd_register (ours) | the register's reading within 1 % of the held operating point | met at every point |
| pd_release_settle (ours) | at most 1 us | 0.31 us (ff, -40 degC) to 0.46 us (ss, 125 degC) |

The trim bench's post script gives figures only for a reference that conducts. The code-0 current, at the
operating point and after PD = 0 in the transient, must be at least a tenth of the code-0 current that
sizing.py records for the corner and temperature (`trim_code0_ua` in params.json), and the two must agree
within 5 %. A reference left in its leakage state (1 pA a leg) fails there, and so does a corner or temperature
that sizing.py has not evaluated. This restart check passes at all nine points and in all 30 samples. The
configuration passes params.json to the script with `--params`.

By hand, from the Pelgrom terms of the kit's mismatch data, the code-4 current spreads 0.0113 (the study's
estimate as `make sizing` prints it on commit eb83fdf; FURB's bias reference study, section "In the block",
describes it), against 0.0122 over the 30 samples. On commit 7850ff8, before the bias repairs, the two read 0.0116
and 0.0098. Its greatest share is ref_p (0.0080), which the 18 units into T1
copy. The spread of the code-4 current fell from 0.158 to 0.0098, because MN1 and MN2 are now 4/2 and 20/1 um, and
besides the mirror legs only MSK (2.5/2 um) lies in the path of the trim current. MB1, MC1 and R1R sit inside
the loop that sets GB1, so their mismatch moves GB1 and M1's copy of the current, not the trim current itself.
After each latch from code 1 to 5 MB1's current comes within 1 % of its final value in 4.5 to 7.5 ns, and then
creeps by the last 0.6 to 1.0 % over the 50 ns of a code, with no ringing (the trim bench's waveform at tt
27 degC in the same run).

The pd bench of b62b382 read the supply current 4.9 us after a reset from PD = 0, while node X (about 9.7 pF)
was still discharging, and so gave 0.445 uA at ff 125 degC against 0.648 uA settled. The bench now holds the
reset state at its operating point (section "Control register") and prints as `idd_ua` the supply current
200 ns into the transient, with PD and TRIM from the register alone. The run quits with status 1, and so gives
no figure, when that current differs from the operating point's by more than 1 % and by more than 1 nA. A
register that left PD low would fail there, and our own row pd_register, which asks only for a figure of
zero or more, turns that exit into a failed row. The same signoff run on commit 918fb95 gives:

| Corner | -40 degC | 27 degC | 125 degC |
|--------|---------:|--------:|---------:|
| tt | 0.36 nA | 4.3 nA | 0.235 uA |
| ss | 0.094 nA | 0.48 nA | 0.049 uA |
| ff | 1.5 nA | 23.1 nA | 0.837 uA |

On commit 1a54eca, with the bias of attempt 2, ff 125 degC read 0.648 uA; the wider M4 leaks the difference.
Signoff takes a figure under a thousandth of the row's limit for one printed without its unit's prefix, so the
pd bench lists `idd_ua` as printed in the configuration. `tests/test_pd_benches.py` runs the bench at ff 125 degC beside an operating point with PD held at
1.2 V and code 4 and holds the two within 2 %.

Of the 0.648 uA at ff 125 degC on commit 1a54eca, M1 and M2 carried 0.26 uA and the follower 0.18 uA with their
gates at VSS, and the rest of the block 0.21 uA (an ngspice operating point of the schematic with PD held high,
a scratch deck, not committed). Only a switch in the signal path would cut the first two, so they stay.

The dc bench also prints `power_code7_mw`, the supply power at code 7 (TRIM2..0 at VDD), from a second
operating point after the code-4 figures, and our own row power_code7 holds it under 1.5 mW at the nine points.
With the bias of attempt 2 code 7 read 1.637 mW at ss -40 degC (`signoff sim signoff/uwb_lna.toml dc
--schematic --corner ss --at temp=-40` on commit 1a54eca). Section "Bias repairs after gain attempt 2" gives
the figures since.

## Start-up

The startup_1us and startup_100us benches ramp the block's VDD from 0 V to the supply in 1 us and in 100 us,
with PD = 0 and trim code 4, beside a second copy of the block on a steady supply. The transient starts from
the operating point at t = 0, where the ramped copy has no supply, and neither deck holds an .ic, a .nodeset or
uic. Each run ends 2 us after the ramp, because MB1's current is settled long before then but the supply
current needs the 2 us to come within 0.2 % of the steady copy's. The largest time step is a thousandth of the
ramp. The post script (`furb/measure/startup.py`) prints:

| Figure | Meaning |
|--------|---------|
| mb1_end_ratio | MB1's current at the end of the run over the steady copy's |
| supply_end_ratio | the ramped supply's current at the end over the steady copy's |
| settle_us | time from the start of the ramp after which MB1's current stays within 5 % of the steady copy's |

The script fails the run when the steady copy's MB1 carries less than the trim bench's floor at the operating
point or at the end, since two copies left off would otherwise read a ratio of 1. It also fails a run whose MB1
current ends outside the 5 % band, after printing the two ratios. Our own rows startup_1us and startup_100us
hold mb1_end_ratio between 0.95 and 1.05 at ss -40 degC. Both benches together take about 5 s of `signoff sim`
on two cores, so the rows stand with the signed-off ones.

`signoff sim signoff/uwb_lna.toml startup_1us startup_100us --schematic --corner C --at temp=T` on commit
166b2f9 gives:

| Point | Ramp | mb1_end_ratio | supply_end_ratio | settle_us | VDD at settle_us |
|-------|-----:|--------------:|-----------------:|----------:|-----------------:|
| ss, -40 degC | 1 us | 1 | 1.0005 | 0.802 | 0.96 V |
| ss, -40 degC | 100 us | 0.99999 | 1 | 79.22 | 0.95 V |
| tt, 27 degC | 1 us | 1 | 1.0011 | 0.780 | 0.94 V |
| tt, 27 degC | 100 us | 1 | 1.0001 | 86.22 | 1.03 V |
| ff, 125 degC | 1 us | 1 | 1.002 | 0.784 | 0.94 V |
| ff, 125 degC | 100 us | 1 | 1.0001 | 80.38 | 0.96 V |

On the 100 us ramp MB1's current follows the supply, so settle_us marks the supply at which the current comes
within 5 % of its final value rather than the moment the reference starts.

The reference also starts without its start-up branch, through leakage. In a working copy of commit 627ed46 with
MSU1, MSU2 and MSU3 removed from the schematic view, not committed, the same command gave settle_us of 1.081 and
79.24 at ss -40 degC (0.28 us later than with the branch on the 1 us ramp), 0.785 and 86.27 at tt 27 degC and 0.784
and 80.37 at ff 125 degC, with every mb1_end_ratio within 0.004 % of 1. VBN has no driver in the off state. An
ngspice DC sweep of that copy's VDD from 0 to 1.2 V in 10 mV steps at ss -40 degC (a deck of our own, not
committed) keeps VBN within 1 mV of VDD from 0.28 to 0.65 V, where MB1 already carries 12.5 uA. We read this as
MP's leg into VBN leaking more than MN1 and MPD1 draw, so MN2's gate rises with the supply and the loop starts. A
second working copy, with the branch removed and a 10 Mohm resistor from VBN to VSS added to hold VBN down against
that leakage, stays off at ss -40 degC on both ramps (mb1_end_ratio 1.7e-9 and 1.8e-9, and the post script fails
both runs). The same resistor with the branch in place starts at 0.803 and 79.29 us. At tt 27 and ff 125 degC the
copy without the branch starts even with the resistor.

## Release from power-down

The pd_release bench starts from the reset state held at its operating point, as the pd bench does, and the
register loads PD = 0 at code 4 from 20 ns, latched at 37 ns. A second copy of the block runs at PD = 0 and
code 4 from its own operating point, so its RFOUT gives the final value. The run ends 10 us after the latch,
with a largest time step of 5 ns (2000 steps), and a run at 1 ns gave the same settling time to four digits at
ss -40 degC. The post script (`furb/measure/release.py`) prints:

| Figure | Meaning |
|--------|---------|
| rfout_final_v | the steady copy's RFOUT |
| rfout_end_mv | the released copy's RFOUT at the end, less the steady copy's |
| settle_us | time from the latch after which RFOUT stays within 5 mV of the steady copy's |

The band is given in volts because RFOUT's level is what the next stage sees, and 5 mV is 1.1 to 1.8 % of that
level (0.275 to 0.435 V over the nine points), while a band in volts stays where it is when the level moves.
The script fails a run whose steady copy moves by more than 0.5 mV, whose RFOUT already lies within the band
at the latch (a block that was never powered down), or whose RFOUT ends outside the band. In the last case it
prints the two levels first. Our own row pd_release_settle holds settle_us under 1 us at the nine points.

The signoff run on commit 918fb95 gives settle_us, with the bias of attempt 2 beside it (`signoff sim CONFIG
pd_release --schematic --corner C --at temp=T` on commit 1a54eca, with CONFIG a copy of the configuration that
adds the bench, not committed):

| Corner | -40 degC | 27 degC | 125 degC | attempt 2, -40 / 27 / 125 degC |
|--------|---------:|--------:|---------:|-------------------------------:|
| tt | 0.374 us | 0.378 us | 0.385 us | 4.19 / 4.51 / 4.66 us |
| ss | 0.447 us | 0.453 us | 0.463 us | 4.46 / 4.91 / 5.44 us |
| ff | 0.307 us | 0.310 us | 0.318 us | 3.61 / 3.75 / 3.50 us |

RFOUT ends within 0.05 mV of the steady copy at every point. With the bias of attempt 2 a scratch deck at
ss -40 degC (PD stepped to 0 V, not committed) showed G3 following the follower's bias node VR3 while both
climbed with a time constant of about 1 us, because VR3 then sat on the difference of two currents at a high
impedance. With MR3 over the MR4 diode, one leg of 5.7 uA charges VR3 into two diodes, and RFOUT settles ten
times faster.

## Noise and linearity

The noise bench drives RFIN from a noiseless 50 ohm source and forms F = 1 + inoise^2/(4 k T0 Rs) at 290 K
(`furb/measure/noise.py`). The coils' loss is part of the noise, because every resistor of their model
carries its temperature by tc1 and so keeps its thermal noise (review row C6). `python -m
furb.measure.skrf_check` rebuilds the two-port from ngspice's .sp noise parameters with scikit-rf, and on
commit 681953a its NF agrees with the bench's within 0.136 dB over the band at tt, 27 degC (limit 0.3 dB).

The iip3 bench drives two tones at 5.95 and 6.05 GHz, at -40 and -35 dBm available each, and
`furb/measure/iip3.py` reads the fundamentals and the IM3 products from exact bins of a 20 ns window that
starts 100 ns after the tones. It gives an intercept only where the IM3 slope between the two levels lies within
3 +/- 0.3 dB/dB and every IM3 bin at both levels stands at least 30 dB above the FFT's floor (the largest bin
within ten tone spacings of the tones on which no odd-order product lands). At 30 dB the floor moves an IM3 bin by at most 0.28 dB.

The rows below come from `signoff run signoff/uwb_lna.toml -j 4` on commit b62b382 (nf and iip3 at the nine
points, out_noise at 27 degC):

| Row | Limit | Schematic | Paper |
|-----|------:|----------:|------:|
| nf | at most 5.5 dB | 6.27 dB (ss, -40 degC) to 10.79 dB (tt, 125 degC) | 1.5 dB |
| nf_typ (tt, 27 degC) | none | 8.28 dB | 1.5 dB |
| out_noise, 3.9 to 15 GHz | none | 176.1 to 212.3 uVrms | 300 uVrms |
| iip3 | at least -10 dBm | no value at any of the nine points | 20 dBm |

The IM3 slopes between -40 and -35 dBm of that run are 1.43 to 1.55 dB/dB at -40 degC, 1.94 to 2.03 at 27 degC
and 2.52 to 2.57 at 125 degC (low and high tone, every corner), so the post script stops at its slope test at
every point. With more current in the stack the block compresses earlier than before. The table below is that
of commit 63f03bc, before the new bias.

Before the coils kept their noise, the same rows read 7.50 to 12.38 dB and 154.9 to 169.4 uVrms, so the coils
give 15 to 17 % of the output noise power (`signoff sim signoff/uwb_lna.toml noise --schematic` at the nine
points on commit 295e1bc, and on 609241f before).

| Point | IM3 slope low / high (dB/dB) | Floor margin at -40 dBm (dB) | iip3 |
|-------|-----------------------------:|-----------------------------:|-----:|
| tt -40 | 2.060 / 2.031 | 48.6 | no value (slope) |
| tt 27 | 2.327 / 2.316 | 36.5 | no value (slope) |
| tt 125 | 2.654 / 2.655 | 31.4 | no value (slope) |
| ss -40 | 2.335 / 2.326 | 50.4 | no value (slope) |
| ss 27 | 2.496 / 2.484 | 39.3 | no value (slope) |
| ss 125 | 2.731 / 2.742 | 28.8 | no value (floor) |
| ff -40 | 1.740 / 1.697 | 44.8 | no value (slope) |
| ff 27 | 2.105 / 2.088 | 37.9 | no value (slope) |
| ff 125 | 2.532 / 2.531 | 34.7 | no value (slope) |

The slopes and margins are those of that run's two-tone records, read with the functions of
`furb/measure/iip3.py`; the post script stops at the first test that fails, so its log gives the slopes of
eight points and the margin of ss 125 degC. On commit 9d2b0ad, before the turn-to-turn capacitance, tt
125 degC gave -19.88 dBm at slopes of 2.707 and 2.714 dB/dB.
The block already compresses at -35 dBm a tone: its fundamentals rise by only 3.4 to 4.6 dB over the 5 dB
step. A working copy of commit 99a21ef with the levels at -50 and -45 dBm, not committed, gave at tt 27 degC
(`signoff sim signoff/uwb_lna.toml iip3 --corner tt --at temp=27`) slopes of 2.95 and 3.00 dB/dB and an
intercept of -23.46 dBm, but there the IM3 bins stand only 20.1 dB above the floor, under the 30 dB the
measurement needs. M1 runs near weak inversion, where its current is an exponential of the input swing, and the gain
stages behind it run at the small currents the power row leaves. The nf and iip3 rows share the gain row's
cause.

### Settling and the intercept at each node

The bench also writes the windows of N1D, N2D and RFOUT (v(xdut.n1d), v(xdut.n2d) and v(rfout)), and the post
script reads each of them as it reads the block's output. A node's fundamental and IM3 bins are set against the
available input power with the block's formula, so every node figure is input-referred. The figures are printed
as iip3_n1d_dbm, iip3_n2d_dbm and iip3_rfout_dbm, which no row of the specification reads. A node that fails the
slope or floor test gets one line naming the test in place of its figure and leaves the exit status alone. A node
file that is missing or cannot be read fails the run, after the block's own figures have been printed. The
block's figure keeps its rules. RFOUT is the net of the block's output, so its figure is the block's wherever the
block has one.

We chose the settle from the nine points run with 10, 50, 100 and 200 ns before the window. The 100 ns run is
that of the table below; the others ran on working copies of commit 484de3a with only SETTLE changed and the bench
rebuilt, by the same command with `--out`. The least floor margin over the nine points was:

| Settle (ns) | Block (dB) | N2D (dB) | N1D at 125 degC (dB) | N1D under 125 degC (dB) |
|------------:|-----------:|---------:|---------------------:|------------------------:|
| 10 | 38.4 | 17.3 | 9.1 | 15.3 |
| 50 | 43.4 | 23.8 | 16.8 | 27.5 |
| 100 | 48.4 | 34.2 | 17.2 | 30.0 |
| 200 | 48.8 | 36.6 | 20.7 | 30.3 |

The block's own floor is more than 30 dB under its IM3 bins at every point from 10 ns on, and between 10 and
200 ns its slopes move by at most 0.004 dB/dB and its intercepts by at most 0.01 dB. The settle does not cause
the slope refusals. N2D needs 100 ns to clear the margin at 125 degC. At N1D the floor stays near -140 dB from
100 ns on, while its IM3 bins at 125 degC and -40 dBm lie near -122 dB, so N1D gets no intercept at 125 degC even
at 200 ns. We take this floor as the simulation's accuracy and not as settling.

The nine points come from `signoff sim signoff/uwb_lna.toml iip3 --schematic --corner tt,ss,ff --at
temp=-40,27,125 -j 2` on commit 484de3a. The slopes and floor margins are the block's, read from that run's
records with the functions of `furb/measure/iip3.py` where the post script stopped at the slope test.

| Point | iip3 (dBm) | IM3 slope low / high (dB/dB) | Floor margin at -40 / -35 dBm (dB) | N1D (dBm) | N2D (dBm) | RFOUT (dBm) |
|-------|-----------:|-----------------------------:|-----------------------------------:|----------:|----------:|------------:|
| tt -40 | no value (slope) | 1.975 / 1.968 | 66.0 / 71.1 | no value (slope) | no value (slope) | no value (slope) |
| tt 27 | no value (slope) | 2.432 / 2.431 | 59.1 / 66.4 | no value (slope) | no value (slope) | no value (slope) |
| tt 125 | -18.22 | 2.786 / 2.784 | 48.4 / 61.0 | no value (floor) | -5.13 | -18.22 |
| ss -40 | no value (slope) | 1.851 / 1.842 | 69.2 / 72.0 | no value (slope) | no value (slope) | no value (slope) |
| ss 27 | no value (slope) | 2.354 / 2.350 | 61.8 / 68.9 | no value (slope) | no value (slope) | no value (slope) |
| ss 125 | -19.02 | 2.752 / 2.751 | 51.9 / 62.7 | no value (floor) | -6.01 | -19.02 |
| ff -40 | no value (slope) | 1.954 / 1.945 | 64.8 / 71.4 | no value (slope) | no value (slope) | no value (slope) |
| ff 27 | no value (slope) | 2.423 / 2.422 | 61.1 / 67.6 | no value (slope) | no value (slope) | no value (slope) |
| ff 125 | -18.23 | 2.782 / 2.782 | 48.7 / 60.3 | no value (floor) | -5.35 | -18.23 |

The slope is still out at the six points under 125 degC, and the levels and the slope tolerance stay as they
are. The node slopes at those points are 2.108 to 2.195 dB/dB at N2D and 2.125 to 2.396 at N1D at -40 degC, and
2.530 to 2.566 at N2D and 2.573 to 2.715 at N1D at 27 degC, so the compression has already begun at the CG stage's
drain and each later stage adds to it. At 125 degC the N1D slopes lie within 2.939 to 3.024 dB/dB, and the first
two stages alone give -5.1 to -6.0 dBm at N2D against the block's -18.2 to -19.0 dBm, so there the stage after N2D
sets the block's intercept.

## Layout

`make gds` runs `blocks/uwb_lna/design.py --gds`. It places every cell of the block, draws the RF core's guard
ring, wires every net with `furb/route.py` and writes build/gds/uwb_lna.gds with three companions:
uwb_lna.core.json (the core's ring and devices, which `make rules` reads), uwb_lna.report.txt (area, the spacing
of each pair of windings, the RF wiring; generated, it says so) and build/lef/uwb_lna.lef, committed as
views/lef/uwb_lna.lef. `furb/block.py` draws the block from its description: each cell once as a subcell at its
place and orientation, each route (net, metal, points, width), each via stack and each port's pin and label in
the top cell. The figures below come from `make gds` on commit cb14f22, and the sign-off lines from
`signoff run signoff/uwb_lna.toml` on the same commit.

### Floorplan

The coils stand in two rows whose pins face a strip between them: the pad, LS, L1 and LD on top, the pad's exit
and the coils' pins down; LG and LO below, mirrored so that their pins point up. LG stands under LS, so M1, in
the strip between them, reaches its source coil and its gate coil across the strip alone. No field solver models
the coupling of two coils, so every winding keeps at least the larger outer diameter from every other winding
and from the pad's TopMetal2 (the plan, section 8, the layout). The closest pairs:

| Pair | Spacing (um) | Larger outer diameter (um) |
|------|-------------:|---------------------------:|
| pad, LS | 96.9 | 94.9 |
| LS, L1 | 101.1 | 99.1 |
| L1, LD | 101.1 | 99.1 |
| LG, LO | 157.2 | 155.2 |
| LS, LG (across the strip) | 193.0 | 155.2 |

The outer diameter is the PCell's d + 2 n w + 2 (n - 1)(s + 10 nm), as the pi model counts it, and a test holds
the LG-LO figure against that hand value. The strip, 120 um between the two rows' tie rings, holds the RF core in
one p+ ring on VSS (the cell uwb_lna_guard, 2 um wide): M1 with R1 and MPD3 under LS, M2 with MPD6 between L1
and LD, and M3, M4, M6 with MPD4 and MPD5 at LO's pins. The power-down switches of the core's bias, MPD3 to MPD6,
are drawn as a cell of their own name (uwb_lna_core_switch), so that the guard-ring rule can tell them from the
switches outside. CG1, RG1, C1, RB2, C4, RB4, C2 and RB3 stand in a row above the core, CX upright at the
strip's right end; no MIM cap stands under a coil. The mirror stands upright under the pad, with the reference,
M1's replica stack, the follower's replica, the trim switches and the power-down logic in rows beside it as far
as LG, and R1R and RSR beside LO. The mirrors and replicas are drawn as the kit devices of their fingers, so
they copy by finger count in the layout as on the schematic.

The block is 697.61 by 518.32 um, 0.3616 mm2, under the plan's 0.7 mm2.

### Wiring

Each port is reached by a stack of vias that rises from it at a point where every pad keeps the wide-line
spacing from the shapes of other nets, every via the via spacing from every other via, and every pad either
touches the net's own metal in the cell or keeps the spacing from it; the smallest ports take their stacks
first. Where a gate strap leaves no room, the first via lands on a short wire on the metal above, which steps
aside before the stack rises. A stub joins the stack to the nearest free node of a grid, and an A* search joins
the terminals of each net, the nearest to the tree first, over the nodes that no other net comes near. Gaps
under the spacing between two wires of one net are filled, so that the kit's deck reads no notch. No wire or
via of the top cell enters a coil's IND area or the pad's square but the TopMetal stubs that end on a coil's
pins (a test reads the GDS for it).

Two passes do the wiring. The RF nets run on TopMetal1 (horizontal) and TopMetal2 (vertical) on a 4 um grid,
2.2 um wide: over TopMetal2's 2 um least width and as wide as the pad of a 2 x 2 TopVia1 array, which the stacks
onto the transistors' drains and sources use. The bias nets run on Metal3 and Metal4 on a 1 um grid, 0.38 um
wide (the pad that one via needs for Metal3's least area), and 0.6 um for VDD, VSS and the gates G2, G3 and G4
that the MIM caps drive. Each RF net's wire, from the report (the stack's sheet resistance, vias left out):

| Net | Carries | TopMetal1 (um) | TopMetal2 (um) | R (ohm) |
|-----|---------|---------------:|---------------:|--------:|
| RFIN | the source's signal into M1's source and LS | 169.1 | 106.3 | 1.91 |
| GM1 | M1's gate from LG | 13.2 | 36.0 | 0.29 |
| G1 | LG's bypassed foot, CG1, RG1, MPD3 | 48.7 | 60.0 | 0.70 |
| N1D | M1's drain current into R1, C1 and C4 | 179.1 | 32.0 | 1.63 |
| N1L | R1 to L1 | 180.0 | 88.0 | 1.91 |
| X | L1, CX and M2's source | 191.5 | 100.0 | 2.07 |
| N2D | M2's drain, LD and C2 | 191.6 | 96.0 | 2.05 |
| SO | M3's source into LO | 7.3 | 20.0 | 0.16 |
| RFOUT | LO, M4, M6 and the output pin | 194.4 | 100.0 | 2.09 |

The first floorplan of this issue set LS, LG and L1 in one row, which put LS's and LG's pins 286 um apart with
M1 between them: GM1 took 300 um and 2.16 ohm, N1L 565 um and 4.35 ohm (`make gds` on commit 65306d4). With LG
under LS the gate's wire is 49 um. RFIN still crosses the pad's spacing to LS, and X and N2D run from L1 and LD to
M2 and to CX and C2; what each wire costs in NF and gain is measured once the block is extracted (the next
issue).

Ports: RFIN is the pad's exit on TopMetal2; RFOUT leaves on TopMetal1 at the right edge over CX; VDD, VSS, PD
and TRIM2 to TRIM0 leave on Metal4 at the bottom edge under the bias rows.

### Extraction, a first look

The block's RC extraction is the next issue's, and signoff's pex stands open until then (uwb_lna:pex). Two runs
of klayout-pex 0.11.1 bound it, each on one thread (`.venv/bin/python -m furb.pex.run uwb_lna --gds
build/gds/uwb_lna.gds --schematic build/spice/uwb_lna.spice --out DIR`): RC mode on the first floorplan's
layout (commit 65306d4, with `furb/pex/run.py` of that commit), and CC mode with `--blackbox` on the layout of
commit cb14f22, with `furb/pex/run.py` as this section's commit leaves it.

| Mode | Time | Netlist | What came out |
|------|-----:|--------:|---------------|
| 2.5D RC (`--mode RC`) | 28 min 50 s | 5.5 MB | the wires' resistance networks on every net; `furb/pex/coil.py` then refused the layout's five IND markers, one coil a cell being all it measured then |
| 2.5D CC with `--blackbox` | 2 min 22 s | 57 kB | coupled capacitance, the MIM caps kept as cap_cmim devices, each coil's Cox and Cs beside its device |

Without `--blackbox`, klayout-pex takes the MIM caps apart into their plates' parasitics and drops the devices
("Removing whiteboxed device"), and signoff refuses the netlist (cap_cmim: 0 in the layout, 5 in the schematic).
`furb/pex/coil.py` now measures each coil of a block under its own IND marker, matched by its winding's outer
diameter, and `furb/pex/run.py` takes `--mode CC` and `--blackbox`; `make pex` still runs the grid's coils alone.

With the CC netlist named as the block's `extracted` (a local change, not committed), signoff's pex check
passed, and `signoff run signoff/uwb_lna.toml --only spec,goals -j 8` took 16 min 23 s on eight cores. Its
figures are a first look and are not the block's post-layout figures: gain -20.9 to -16.5 dB against -4.6 dB
on the schematic, S11 -8.6 to -4.9 dB, NF 17.6 to 23.5 dB, and every bench that probes an inner node (dc,
iip3, trim, start-up) gave no value, because klayout-pex names a net by the pins it joins (for example
`A|D|TOP`) where the benches ask for `xdut.n1d` or `xdut.xm1.xm1`. The next issue maps the extracted names to
the schematic's and finds where the 12 to 16 dB of gain go before any of these figures counts.

### Sign-off of the layout

On commit cb14f22, signoff's drc finds no error of the kit's deck in the block, its lvs matches the
schematic with the device sizes (signoff runs the kit's KLayout deck on a cell with the kit's inductor2), and its
lef check passes on the LEF that `furb/views/lef.py` writes (each port's pins on its own net's metal, all other
metal under OBS). FURB's guard-ring rule passes on the block (`make rules`). Three faults, each a patch whose
first lines say it is a deliberate test bug, guard the layout: rfout_short (a Metal1 strip from M6's gate strap
to its tie ring) and no_output_diode (M6 left out of the layout alone) fail lvs, and guard_ring_removed fails
`make rules`.

signoff's pex stands open (uwb_lna:pex in signoff/pending): Magic cannot extract the kit's inductor2, so the
block needs its own extracted netlist named as `extracted`, which the next issue builds with klayout-pex. Until
then every spec row and goal runs into that and stands open with its schematic figure, and the faults that a
spec row catches (m1_half_width_s11, m1_half_width_floor, ld_turns_cut_floor) stand open with them.

Two fixes came with the layout. The source bar of a MOS cell was half its diffusion's width, so M4's 10.7 um bar
met the kit's M1.f and M2.f (0.6 um beside a line 10 um wide over a 10 um run) against its own tie ring; the bar
now stays under the kit's M1_f_w and Mn_f_w. And the guard-ring rule read a ring's VSS label without the ring's
placement (klayout.db gives a text's position as a vector, which a transformation turns without moving), so a
ring placed away from the origin read as unlabelled; `tests/test_rules.py` now places one there.

## Listed misses

These test cases fail and stay in as listed misses (strict xfail), so they are run on every landing and do
not fail CI. The figures are those `pytest -s --runxfail tests/test_lna_hand.py` printed for the signal path
with the gate coil LG, M3's drain at X and M4 driven through C4, at the sizes of choice.json's start point, hand
over ngspice at tt, 27 degC.

| Test | Case | Figure |
|------|------|--------|
| tests/test_lna_hand.py::test_output_noise_printed[3.9GHz] | the UWB LNA paper's printed output-noise form (Section IV.A, eqs. 6 to 9) against .noise | +3.73 dB, bar 1 dB |
| tests/test_lna_hand.py::test_output_noise_printed[6GHz] | the same | +4.57 dB |
| tests/test_lna_hand.py::test_output_noise_printed[10.6GHz] | the same | +3.26 dB |

The hand model leaves out the coils' own noise, so these tests and test_output_noise_corrected compare it
with a copy of the coil library whose resistors are noiseless.

## Gain, attempt 1 of 3

The gain row is not met. The follower is the first reason: into 150 fF at 10.6 GHz the load's admittance is 10
mS, against a gm3 of a few mS at the 0.11 mA the budget leaves it, so the output stage alone loses 6 to 10 dB at
the top of the band. The two tuned stages before it give about 10 dB together, because each node's gain-
bandwidth is about gm/(2 pi C), some 12 GHz at M1's drain. The second reason is the reference. Its current spans
0.74 to 1.43 times its tt 27 degC value over the nine points, and M1's current follows it, so the nominal supply
current must sit near 0.85 mA for ff 125 degC to stay under 1.5 mW. That leaves ss 125 degC with little current
and the least gain. The next attempts are a reference with a smaller spread, which lets the nominal current
rise, and more gm in the follower.

## Gain, attempt 2 of 3

The second attempt changed the bias and left the signal path as it was:

- The constant-gm reference became the threshold reference, whose current spreads 1.061 over the nine points in
  the study against 1.929 for the former one.
- M1's replica became the stack of MB1, R1R, MC1 and RSR, which holds MB1's Vds within 23 mV of M1's. With the
  threshold reference and a diode MB1 (9.2 um, without RSR), the supply current spread 1.158 and reached 1.500 mA at
  ff 125 degC (`make sizing` on a working copy of commit 163041e, not committed).
- With the spread down to 1.065, the nominal current rose until the highest point (ss -40 degC) stands at
  1.172 mA, 6 % under the power row. M1 and M2 now carry 0.89 to 0.94 mA at every point, against 0.47 to 0.99
  mA before, and 0.89 mA at ss 125 degC against 0.64 mA.

`signoff run signoff/uwb_lna.toml -j 4` on commit b62b382, on the schematic:

| Corner | Temp (degC) | Power (mW) | S11 (dB) | Gain (dB) | NF (dB) | IIP3 | mu |
|---|---:|---:|---:|---:|---:|---|---:|
| tt | -40 | 1.378 | -10.23 | 3.14 | 6.65 | no value | 1.008 |
| tt | 27 | 1.349 | -10.36 | 1.31 | 8.28 | no value | 1.008 |
| tt | 125 | 1.320 | -10.33 | -1.72 | 10.79 | no value | 1.008 |
| ss | -40 | 1.406 | -10.87 | 4.43 | 6.27 | no value | 1.009 |
| ss | 27 | 1.366 | -10.95 | 2.43 | 7.88 | no value | 1.008 |
| ss | 125 | 1.323 | -10.77 | -1.00 | 10.45 | no value | 1.008 |
| ff | -40 | 1.368 | -9.95 | 2.58 | 6.74 | no value | 1.008 |
| ff | 27 | 1.348 | -10.12 | 0.91 | 8.34 | no value | 1.008 |
| ff | 125 | 1.339 | -10.20 | -1.77 | 10.76 | no value | 1.008 |

The worst gain rose from -4.19 dB (ss 125 degC) to -1.77 dB (ff 125 degC), and the worst NF fell from 12.49 to
10.79 dB. A flat 1.24 mA at the former sizes was estimated at about 4.9 dB more than attempt 1. The current
here is 5 to 11 % lower, and the worst point is now 125 degC at every corner, because a flat current leaves gm to fall with the
mobility while every coil's loss rises with its tc1 (3.9e-3 per K). A current that rises with temperature would
spend the 0.07 to 0.09 mW that the 125 degC points leave under the highest one. We tried it through MSK's
length, which changes the temperature course of the shift current (working copies of commit 163041e, sizes
otherwise those of that commit, ngspice operating points, not committed). MSK at 0.5 um made the current fall with
temperature, and MSK of 5/4 um made it rise at ss only (0.960 to 1.007 mA from -40 to 125 degC, flat at tt
and ff) and lifted T1 to 1.087 V at ss -40 degC, where the legs lose their headroom. MSK stays at 2.5/2 um.

The trim spread row is now met (0.0098). The next attempt changes the signal path, which now limits the gain:
M3's drain moves to X so that M2's current feeds the follower, the follower's current rises towards 0.4 mA,
M4 is driven from N1D, a gate coil goes on M1, and the widths follow from gm/ID tables, with the headroom bound
of review row C5 in sizing.py.

## Bias repairs after gain attempt 2

The third round of the design review (findings D1 to D5) found the bias of attempt 2 wanting in five places,
and we repaired them before the signal path's third attempt. Gain is not an attempt here. The repairs cost it
1.2 dB at the worst point.

- D1. VR3, the follower's bias node, sat on the difference of two currents (one leg into the MR3 diode, and MR4
  drawing a copy of MB4's current from its source) at 0.57 to 0.72 Mohm, so mismatch moved RFOUT from 0.15 to
  0.55 V at ss -40 degC and RFOUT took 3.5 to 5.4 us to settle after PD was released. MR4 is now a diode that
  sets M4's gate, MB4 and its leg are gone, and one leg of two units defines VR3 and GB4. RFOUT now settles in
  0.31 to 0.46 us (section "Release from power-down"), and its level lies 9 to 36 mV over GB4 at ss -40,
  tt 27 and ff 125 degC.
- D2. MB4 and MR4 were 0.3 um wide where M4's fingers were 4.8 um, so M4 copied them 30.2 to 50.1 times for a
  drawn 32, and MB1 (2.5 um fingers) was copied 25 times by M1 (5 um fingers) for a drawn 20. Every copy now has
  its device's finger (section "Bias, trim and power-down"), and the ratios lie within -7 to +5 % of the drawn
  ones at the nine points. `make sizing` reports a ratio more than 10 % off. M3 and M4 now copy at 16, M4 is
  16 fingers of 2.5/0.5 um and M2 20 fingers of 2.5/0.13 um, and MN1 is drawn in 8 fingers so that MSK can copy
  5 of them. The copy of MN1 also flattened the reference: the supply current spreads 1.017 over the nine
  points, against 1.065.
- D3. With the drawn ratios M1 carries 0.845 to 0.861 mA at code 4, against 0.89 to 0.94 mA, and the highest
  point (ff 125 degC) draws 1.274 mW. MB1 keeps its area (two fingers of 5/0.13 um, 1.3 um2), because the
  code-7 bound of D4 leaves more room under the power row than its mismatch takes. By hand, from the kit's
  Pelgrom terms, M1's copy of MB1 spreads 6.7 % of the stack current at ss -40 degC and 5.2 % at ff 125 degC,
  the trim current 1.1 %, and M4's copy of MR4 7.2 and 4.7 % of the follower's, so the supply current spreads
  57.8 uA (one sigma) at ss -40 degC and 46.2 uA at ff 125 degC. At the highest point the power row leaves
  room for a copy spread of 7.2 %, which one finger of 5/0.13 um (0.65 um2) gives, so MB1 has twice the area
  it needs. `make sizing`
  finds 54.6 uA over its 30 samples at ss -40 degC, and our own row power_mc reads 1.260 mW mean, 65.5 uW sigma
  (54.6 uA) and at most 1.448 mW over signoff's 30 samples there.
- D4. Code 7 drew 1.545 to 1.637 mW at the nine points. With the fixed leg at 15 units and the drawn ratios,
  code 7 draws 1.468 to 1.477 mW (our own row power_code7) and the span stays at 46.8 % or more.
- D5. The pd bench read 0.445 uA at ff 125 degC while node X still discharged. It now reads from the reset
  state held at its operating point (section "Trim and power-down"), and a test holds it within 2 % of an
  operating point with PD held high at ff 125 degC.

`make sizing` on commit eb83fdf checks the headroom over 30 mismatch samples at ss -40, tt 27 and ff 125 degC.
The least Vds - Vdsat is 70 mV (the follower's leg, ss -40 degC), 169 mV and 90 mV (M4). With M4 at 32 um the
leg kept 54 mV in its worst sample at ss -40 degC, and at 9.6 um (M4's width of attempt 2, now in 16 fingers) it
had -17 mV at the nominal point, because VR3 holds the Vgs of both diodes (`make sizing` and ngspice operating
points of working copies between commits 841973d and eb83fdf, not committed). The 40 um costs about 0.2 dB of
hand gain at 10.6 GHz against 32 um.

`signoff run signoff/uwb_lna.toml -j 6` on commit 918fb95, on the schematic, at code 4 except the code-7 column:

| Corner | Temp (degC) | Power (mW) | Code 7 (mW) | S11 (dB) | Gain (dB) | NF (dB) | IIP3 | mu |
|---|---:|---:|---:|---:|---:|---:|---|---:|
| tt | -40 | 1.255 | 1.472 | -9.90 | 1.13 | 7.41 | no value | 1.010 |
| tt | 27 | 1.254 | 1.469 | -10.01 | -0.36 | 9.02 | no value | 1.010 |
| tt | 125 | 1.258 | 1.469 | -10.02 | -2.97 | 11.47 | no value | 1.009 |
| ss | -40 | 1.252 | 1.469 | -10.49 | 2.00 | 7.06 | no value | 1.010 |
| ss | 27 | 1.254 | 1.470 | -10.57 | 0.41 | 8.66 | no value | 1.010 |
| ss | 125 | 1.258 | 1.473 | -10.48 | -2.40 | 11.16 | no value | 1.009 |
| ff | -40 | 1.258 | 1.474 | -9.63 | 0.91 | 7.43 | no value | 1.011 |
| ff | 27 | 1.256 | 1.468 | -9.77 | -0.53 | 9.03 | no value | 1.010 |
| ff | 125 | 1.274 | 1.477 | -9.87 | -2.91 | 11.39 | no value | 1.009 |

The worst gain fell from -1.77 dB (ff 125 degC) to -2.97 dB (tt 125 degC) and the worst NF rose from 10.79 to
11.47 dB, because the stack carries 7 to 10 % less current to keep code 7 under the power row, and M4 is four
times wider at RFOUT. The gain floors of our own rows stand where they were (-5 dB), 2 dB under the worst gain.
The faults on them are still caught: M1 at half width by gain_floor at -8.69 dB (ff 125 degC) and Ld with its
turns cut by gain_10g6_floor at -8.94 dB (tt 125 degC), in the same run.

## Gain, attempt 3 of 3

The third attempt changed the signal path and sized it in code:

- A gate coil Lg (1.2 nH) on M1, a small R1 (70 ohm), M4 driven from N1D through C4, a two-turn output coil
  (1.3 nH) and 2.2 times the follower's current (0.20 to 0.21 mA), taken from M1 (0.63 against 0.85 mA).
- `sizing.derive()` draws every width from the gm/ID tables, and `blocks/uwb_lna/search.py` chose the free
  parameters. `.venv/bin/python blocks/uwb_lna/search.py --count 240 --jobs 6 --start
  blocks/uwb_lna/search_start.json` (seed 29, committed with its result in fdd807a) ran 240 candidates, 96 drawn
  whole and the rest changed from the best so far, at ss -40, ff -40, ss 125 and ff 125 degC with the real bias,
  and dropped 158 draws over 1.5 mW by its estimate before simulation. A candidate is kept when every point holds
  power (code 7 too, and 0.12 mW for mismatch), S11, mu, our gain_floor row and 50 mV of Vds - Vdsat. Eleven
  were kept, and the best least gain was -4.60 dB (draw 102). The most frequent refusals were the gain floor
  (279 point refusals), S11 (220), the follower's leg mp6 (95), M4 (85) and M3 (43) under 50 mV.
- M3's drain at X, the plan's current reuse, lost. The search kept none of its 99 candidates with M3 at X,
  against 11 of 141 with M3 at VDD. X sits at VDD less Vgs2, 0.50 V at ss -40 degC, and RFOUT at MR4's Vgs,
  0.41 to 0.47 V, so M3 sat 7 to 61 mV inside triode there in the first runs. RD3 moves RFOUT under GB4, but
  RFOUT then leaves M4 under 50 mV at ff 125 degC, where GB4 is 0.16 V lower, and the follower's leg (VR3T, two
  Vgs over VSS) misses at ss -40 degC whatever RD3 does. Scratch runs of hand-picked choices (working copies of
  commit a4ea530, ngspice at the same four points, not committed) held 50 mV everywhere with M3 at X only with
  M2 at 112 to 170 um and M3 at 165 to 220 um in weak inversion, and read -6.8 dB at best, under the gain_floor
  row. Choices with M3 at VDD read -2.7 to -5.4 dB in the same runs, though most of them left the follower's leg
  under 50 mV until the mirror's unit grew.
- The mirror's unit went from 2/1 to 24/1 um, in weak inversion, so the follower's leg keeps its 50 mV.
- A first search run, whose power estimate left M3's current out when its drain is at VDD (commit 3d1ca6c, since
  repaired and tested), kept 5 candidates and reached -4.49 dB at the four points and -4.65 dB at the nine in
  `signoff run` on 33ffb0a, with 0.27 to 0.28 mA in the follower, IIP3 of -14.01 to -9.99 dBm and NF up to 16.68
  dB. The repaired search chose another draw.

`signoff run signoff/uwb_lna.toml -j 4` on commit fdd807a, on the schematic:

| Corner | Temp (degC) | Power (mW) | S11 (dB) | Gain (dB) | NF (dB) | IIP3 (dBm) | mu |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | -40 | 1.139 | -8.62 | -0.23 | 11.85 | -14.56 | 1.061 |
| tt | 27 | 1.144 | -9.23 | -1.60 | 13.61 | -13.46 | 1.064 |
| tt | 125 | 1.154 | -10.15 | -4.59 | 16.25 | -11.21 | 1.067 |
| ss | -40 | 1.125 | -8.29 | 0.35 | 11.50 | -15.05 | 1.059 |
| ss | 27 | 1.137 | -9.41 | -1.09 | 13.30 | -13.72 | 1.063 |
| ss | 125 | 1.151 | -10.32 | -3.99 | 15.98 | -11.49 | 1.065 |
| ff | -40 | 1.151 | -8.54 | -0.16 | 11.84 | -14.83 | 1.062 |
| ff | 27 | 1.151 | -9.15 | -1.56 | 13.62 | -13.66 | 1.066 |
| ff | 125 | 1.168 | -10.09 | -4.60 | 16.21 | -11.33 | 1.068 |

gain_mc reads -2.48 to -0.34 dB over the 30 samples at tt. The worst gain is -4.60 dB against attempt 2's
-4.64 dB, so the attempt gained 0.04 dB at the worst point, and the best point fell from 0.84 to 0.35 dB. The hand
model at tt 27 degC (sizing.py's table) splits the gain by stage: at 3.9 GHz the common gate gives +5.6 dB, the
common source -2.4 dB (Ld is tuned near the top of the band) and the output stage -4.6 dB; at 10.6 GHz the
common gate 0.0 dB, the common source +8.6 dB and the output stage -8.8 dB. The output stage still loses the
most, because 0.21 mA gives gm3 of 3.4 to 3.9 mS (ngspice operating points at tt 27, ff 125 and ss -40 degC)
against the 10 mS of 150 fF at 10.6 GHz, and the current it took from M1 costs the input stage's gain.

The gain row stays unmet. With this attempt it has three recorded attempts, and the analysis of section "Reach
of the gain, NF and IIP3 rows" and the least power of section "Least power of each row" show it out of reach
with this topology on 1.5 mW. signoff/pending keeps it with its best figure.

## NF, attempt 3 of 3

The NF rose from 9.21 to 13.88 dB (attempt 2 with the coils under the fringe) to 11.50 to 16.25 dB. Three things
changed:

- M1 carries 0.63 mA in place of 0.85 mA, so gm1 + gmb1 falls to 10.4 to 13.0 mS and M1 alone takes F - 1 of
  0.87 to 1.81 (table of section "Reach of the gain, NF and IIP3 rows"), 4.5 dB of NF at 125 degC before
  anything else. sizing.py's check of gm1 + gmb1 at ss 125 degC (13.8 mS, from design review B2) reads 10.59 mS
  and stays a listed miss, because the gate coil holds S11 with less gm.
- The output stage's noise counts for more, since the gain ahead of it is lower: M3 and M4 give 53 % of the
  output noise at 3.9 GHz (section "Noise shares at the worst point").
- The gate coil's loss sits in M1's gate and gives 9.0 % at 10.6 GHz.

The first two attempts recorded the NF beside the gain (sections "Gain, attempt 1 of 3" and "Gain, attempt 2 of
3", 7.5 to 12.4 dB and 6.3 to 10.8 dB before the coils' loss was counted). The NF row stays unmet, out of reach with
this topology on 1.5 mW, and signoff/pending keeps it with its best figure.

## IIP3, attempt 3 of 3

The iip3 bench gives a value at all nine points, -15.05 dBm (ss -40 degC) to -11.21 dBm (tt 125 degC), where
attempt 2 gave none at the six points under 125 degC and -18.22 to -19.02 dBm at 125 degC. The follower's
current rose 2.2 times, and its hand bound by 11 to 14 dB. The intercept is highest where the gain is lowest,
and every point misses -10 dBm, by 1.2 to 5.1 dB. At 125 degC the bench lies about 5 dB under the follower's
bound, so M3's cut-off no longer sets the intercept alone there. The first search run's draw, with 0.27 mA in
the follower, reached -9.99 dBm at tt 125 degC and -14.01 dBm at ss -40 degC. The IIP3 row stays unmet after
attempts 1 and 2 (no value at most points) and this one, out of reach on 1.5 mW with this topology as long as a
higher gain costs intercept dB for dB, and signoff/pending keeps it with its best figure.

## Least power of each row

`furb/studies/least_power.py` runs the search of section "Gain, attempt 3 of 3" at budgets of 1.5, 2, 2.5 and
3 mW, each from the same start and seed, and the iip3 bench on the three kept candidates with the greatest
least gain at the search's four points. A study, not a design: the budget replaces the power row's 1.5 mW in the
search's own limits. `taskset -c 0-3 .venv/bin/python -m furb.studies.least_power --jobs 4 --count 48` on commit
fdd807a:

| budget mW | kept | best least gain dB | least worst NF dB (any kept) | best least IIP3 dBm (top 3 by gain) |
|---:|---:|---:|---:|---:|
| 1.5 | 1 | -4.64 | 16.32 | -15.4 |
| 2 | 0 | none kept | none kept | no value |
| 2.5 | 2 | -3.96 | 15.93 | -13.4 |
| 3 | 1 | -4.56 | 16.17 | -15.3 |

No budget up to 3 mW meets the gain, NF or IIP3 row in this study. It is a weak bound: at 48 candidates a budget
the search keeps 0 to 2, because most draws miss S11, the gain floor or a device's 50 mV before they reach the
larger currents, and the 240-candidate search at 1.5 mW did better (-4.60 dB). The hand bounds of section "Reach
of the gain, NF and IIP3 rows" say what more power must buy: the IIP3 bound rises 6 dB for each doubling of the
follower's current at a fixed gain, and M1's share of the NF falls only as gm1 + gmb1 rises, so the NF row would
need M1 near its attempt 2 current and the stages behind it with far more gain than 3 mW left them here. A longer
study (more candidates at each budget, and starts drawn for each budget) was not run.

## Noise shares at the worst point

`python -m furb.studies.noise_shares` runs the noise bench's netlist at one point, ff 125 degC unless `--corner`
and `--temp` name another, with the 50 ohm source made noisy at 290 K. It reads every element's output noise
at RFOUT from ngspice's noise1 plot and groups it by block instance, with the instances of the bias, start-up,
trim and power-down lumped as bias. ngspice 45 names an element's vector onoise_ and the element's flattened
name:

| Element | Vector |
|---------|--------|
| PSP device of the kit | `onoise_n.xdut.xm1.xm1.nsg13_lv_nmos` |
| rppd or rsil unit | `onoise_n.xdut.xr1.xr0.nr1` |
| resistors of the coil model | `onoise_r.xdut.xls.xl1.rdc`, `onoise_r.xdut.xls.xl1.rskin` |
| MIM capacitor's series resistor | `onoise_r.xdut.xcx.xc0.r1` |
| the source resistor | `onoise_rsource` |

Each element also has one vector per noise source (`_idid`, `_igig` and `_flicker`, the last written twice
for every PSP device, and names with spaces for the rppd and rsil units), so the plot is written as an ASCII
raw file and read by its tab-separated names. The source carries its 290 K by dtemp. In a scratch deck at
125 degC, not committed, a resistor given temp=16.85 had the thermal noise of 317 K.

The table comes from `taskset -c 6,7 .venv/bin/python -m furb.studies.noise_shares --corner tt --temp 125` on
commit fdd807a (attempt 3), in percent of the total output noise, at tt 125 degC, the nf row's worst point in the
signoff run on fdd807a. CX, C1, C2 and C4 each give under 0.005 % and are left out.

| Instance | 3.9 GHz | 6 GHz | 10.6 GHz |
|----------|--------:|------:|---------:|
| LS | 1.42 | 1.52 | 0.63 |
| M1 | 9.24 | 10.05 | 4.82 |
| LG | 1.04 | 2.37 | 9.01 |
| R1 | 8.35 | 6.56 | 0.92 |
| L1 | 4.16 | 4.33 | 1.19 |
| RB2 | 0.18 | 0.29 | 0.16 |
| M2 | 8.71 | 20.64 | 43.95 |
| LD | 7.74 | 10.25 | 10.07 |
| RB3 | 0.08 | 0.31 | 1.00 |
| M3 | 30.34 | 20.38 | 14.65 |
| LO | 3.50 | 3.64 | 2.14 |
| M4 | 22.73 | 15.20 | 7.57 |
| M6 | 0.03 | 0.02 | 0.01 |
| RB4 | 0.07 | 0.13 | 0.13 |
| RD3 | 0.00 | 0.00 | 0.00 |
| bias | 0.02 | 0.02 | 0.02 |
| source | 2.37 | 4.29 | 3.72 |
| sum | 100.00 | 100.00 | 100.00 |
| NF from the shares (dB) | 16.248 | 13.677 | 14.291 |
| NF of the noise bench (dB) | 16.248 | 13.677 | 14.291 |

- At 3.9 GHz the output stage gives 53 % of the noise, M3 30 % and M4 23 %, and their channel noise reaches
  RFOUT with little gain ahead of it to outweigh it.
- At 10.6 GHz M2 leads with 44 %, and the gate coil LG gives 9.0 %: its loss sits in M1's gate, where M1
  amplifies it as a common-source stage would.
- The source gives only 2.4 to 4.3 %, against 4.1 to 11.4 % in attempt 2 (commit c0bcd0b, ff 125 degC), so
  every stage after M1 outweighs the input it amplifies.

The shares are taken against ngspice's own total (onoise_spectrum), and the study fails when they sum more than
0.5 % off 100 %, as they do when an element's vector is missed. As a second calculation the study forms the NF
as 10 log10 of the summed output noise over the source's share, and holds it within 0.1 dB of the NF that the
noise bench's own control lines give at the same sweep point with a noiseless source. The two agree to 0.001 dB,
and 16.25 dB at 3.9 GHz is the nf row's worst in the signoff run on fdd807a.

The run takes 15 s on two cores, most of it the build of the block from params.json. tests/test_noise_shares.py
holds the study against a divider of two unequal resistors in both orders, where the upper one's share is
R_lower / (R_upper + R_lower), against 4 k T0 R for the source line at 125 degC, and fails a missing vector, a
garbled or truncated raw file and a frequency off the sweep.

## M6's width

M6 is a diode on RFOUT, and RFOUT sits 0.27 to 0.36 V over VSS, under its threshold. As drawn (0.3/0.13 um)
it carries 0.05 uA at tt 27 degC and 0.22 uA at ff 125 degC, 0.2 % of M3's current. `python -m
furb.studies.m6_sweep` rebuilds the block through design.build from params.json's sizes with M6 alone changed,
from 0.3 to 20 um at l = 0.13 um in the fewest fingers of at most 2.5 um (M2's and M4's finger), and once with
M6 left out of the netlist. Each rebuilt netlist is diffed against the one as drawn and refused unless M6's
device line (or, for the removal, M6's cell and instance) is all that changed. At tt 27 and ff 125 degC it runs
an operating point for RFOUT, the currents and the least Vds - Vdsat of the devices that sizing.py holds
saturated, then the dc, ac, noise and iip3 benches as written, and the iip3 post script's measurement.

The table comes from `taskset -c 6,7 .venv/bin/python -m furb.studies.m6_sweep` on commit c0bcd0b. Each cell
gives tt 27 / ff 125 degC. Vds - Vdsat is M4's at ff 125 degC, the least there, while at tt 27 degC the least
stays with MP5 at 182 mV at every width, so sizing.py would report no point.

| M6 (um, fingers) | RFOUT (V) | M6 (uA) | M3 (uA) | M4 Vds-Vdsat (mV) | Code 7 (mW) | Least gain (dB) | Gain at 10.6 GHz (dB) | NF (dB) | out_noise (uVrms) | IIP3 (dBm) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.3, 1 | 0.362 / 0.274 | 0.05 / 0.22 | 93.78 / 94.02 | 99 | 1.440 / 1.441 | -1.77 / -4.64 | -1.43 / -4.36 | 11.36 / 13.88 | 143.4 / 135.1 | - / -18.23 |
| 0.6, 1 | 0.362 / 0.273 | 0.11 / 0.40 | 93.84 / 94.19 | 99 | 1.440 / 1.441 | -1.78 / -4.64 | -1.44 / -4.37 | 11.36 / 13.88 | 143.3 / 135.0 | - / -18.23 |
| 1.2, 1 | 0.362 / 0.273 | 0.27 / 0.86 | 93.99 / 94.64 | 99 | 1.440 / 1.442 | -1.79 / -4.64 | -1.46 / -4.38 | 11.36 / 13.87 | 143.0 / 134.8 | - / -18.21 |
| 2.5, 1 | 0.362 / 0.273 | 0.72 / 2.09 | 94.44 / 95.83 | 98 | 1.440 / 1.443 | -1.80 / -4.62 | -1.50 / -4.41 | 11.36 / 13.87 | 142.5 / 134.6 | - / -18.16 |
| 5, 2 | 0.362 / 0.272 | 1.44 / 4.10 | 95.13 / 97.77 | 97 | 1.441 / 1.445 | -1.81 / -4.58 | -1.54 / -4.44 | 11.35 / 13.86 | 142.1 / 134.6 | - / -18.08 |
| 10, 4 | 0.361 / 0.270 | 2.83 / 7.91 | 96.48 / 101.44 | 95 | 1.443 / 1.450 | -1.85 / -4.51 | -1.64 / -4.51 | 11.35 / 13.83 | 140.8 / 134.2 | - / -17.95 |
| 15, 6 | 0.361 / 0.268 | 4.18 / 11.48 | 97.79 / 104.90 | 94 | 1.444 / 1.454 | -1.89 / -4.59 | -1.74 / -4.59 | 11.34 / 13.81 | 139.6 / 133.7 | - / -17.84 |
| 20, 8 | 0.360 / 0.267 | 5.50 / 14.85 | 99.07 / 108.15 | 92 | 1.446 / 1.458 | -1.93 / -4.67 | -1.84 / -4.67 | 11.34 / 13.80 | 138.3 / 133.1 | - / -17.75 |
| removed | 0.362 / 0.274 | - | 93.73 / 93.81 | 99 | 1.439 / 1.441 | -1.76 / -4.64 | -1.42 / -4.35 | 11.36 / 13.88 | 143.6 / 135.2 | - / -18.24 |

At tt 27 degC the iip3 post script gives no value at any width, because the IM3 slope reads 2.415 to 2.435
dB/dB, outside 3 +/- 0.3. At 0.3 um the code-7 power, both gains and the NF are those of the signoff run on
e8b955e at both points.

A wider M6 takes its current through M3, so the follower draws up to 14 uA more at ff 125 degC, RFOUT falls by
up to 7 mV and M4's Vds - Vdsat by up to 7 mV, and code 7 rises to 1.458 mW at 20 um, under the power row. The
figures favour about 10 um, and only weakly. At ff 125 degC, the worse of the two points, the least gain rises
from -4.64 to -4.51 dB, where it now lies at 10.6 GHz, and wider widths lower it again. NF falls by 0.05 dB and
IIP3 rises by 0.28 dB there. Against that, at tt 27 degC the least gain falls by 0.08 dB and the gain at 10.6
GHz by 0.21 dB, and the follower draws 7.4 uA more at ff 125 degC. Every move is under 0.3 dB, so M6's width is
no lever for the gain row, and the sizes stay as they are.

No figure moves by a clear margin (more than 1 dB or 10 %) when M6 is removed. At either point the gains, NF
and IIP3 move by at most 0.01 dB, out_noise by 0.1 %, M3's current by 0.2 % and RFOUT by under 1 mV. A planted
removal of M6 at 0.3 um therefore passes every figure of the benches, and only a comparison of netlists catches
it, as the study's own diff does. Were M6 15 um or wider, the dc bench's follower current (i_cd_ma, M3's
current) would fall by 10.6 % (15 um) and 13.3 % (20 um) at ff 125 degC on removal, but only by 4.2 and 5.4 %
at tt 27 degC.

On attempt 3's sizes (`taskset -c 4-7 .venv/bin/python -m furb.studies.m6_sweep --jobs 4` on commit fdd807a)
the picture holds. From 0.3 to 20 um M6 lowers the least gain by 0.33 dB and lifts the IIP3 by 0.84 dB at ff 125
degC, and removing it moves no figure by more than 0.01 dB or 0.1 %, so M6 stays at 0.3 um and the planted
removal still waits for the layout's lvs.

The sweep took 143 and 161 s in two runs on two cores, with nine builds of the block at about 13 s each and
eighteen iip3 transients at about 10 s each. tests/test_m6_sweep.py holds the rebuilt netlists against the one
as drawn by their diff (M6 at 5 um in 2 fingers, and M6 removed), refuses a netlist with another device changed
or with M6 left as drawn, refuses a width off the kit's 5 nm grid, a finger off 10 nm and a finger under 0.3 um,
and holds the operating point's figures against sizing.py's own at ff 125 degC.
