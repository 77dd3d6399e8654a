# The uwb_lna block

The LNA is a common-gate input stage, a common-source stage stacked on it so that both run on one current, and
a common-drain output with a series output coil. `blocks/uwb_lna/design.py` describes it as a Block of FURB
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

- M1 (200 um, common gate) takes RFIN at its source. Ls to VSS resonates the pad, M1's source-side capacitance
  and the input at the band, and 1/(gm1 + gmb1) sets the real part. Its gate is bypassed by CG1.
- M1's drain load is R1 (rsil) and L1 to node X, which CX bypasses to VSS. C1 couples M1's drain to M2's gate.
- M2 (50 um, common source) has its source at X, so it reuses M1's current. RB2 biases its gate from VDD,
  which puts X at VDD less Vgs2. Ld from VDD is its load, resonating near the top of the band.
- C2 couples M2's drain to M3 (80 um, common drain), whose source drives RFOUT through the output coil Lo.
  M4 sinks the follower's current at RFOUT and M6, a diode, sits beside it.

## Bias, trim and power-down

A constant-gm reference (MN1, MN2 of four times its width, RS in MN2's source, and two branches of the
common-centroid p-side mirror MP) sets every current. A start-up branch (a long PMOS pull-up on node SU, whose
NMOS pulls VBP down until VBN rises) brings it out of the zero state. The mirror's legs, in units of one eighth
of a reference branch, are:

| Leg | Units | Feeds |
|-----|------:|-------|
| ref_n, ref_p | 8, 8 | the reference |
| fixed | 10 | MB1, M1's replica |
| trim0, trim1, trim2 | 1, 2, 4 | MB1, each through an NMOS switch on TRIMn |
| follower | 1 | MR3 over MR4, the replica of M3 over M4 |
| sink | 1 | MB4, the diode that biases M4 and MR4 |

At code 4 MB1 carries 14 units, so (I7 - I0)/I4 of M1's current is 7/14. RG1 and CG1 filter M1's gate. RB3 takes
M3's gate from the follower's replica. With PD high, NMOS switches pull VBN, SU, G1, VR3 and GB4 to VSS, and
the start-up pull-up, whose gate is PD, turns off.

## Control register

`blocks/uwb_lna/control.v` holds PD and TRIM2..0. Four bits shift in on SCLK from SDI, PD first and TRIM0 last,
and LATCH copies them to the outputs. A low RST_N gives PD = 1 and TRIM = 100. The register is a bench model,
not part of the block: `make cosim` builds it with Verilator through `ngspice vlnggen`, and the trim and pd
benches load it through d_cosim, with adc and dac bridges at 0 and 1.2 V.

| Bit | Shifted | Output |
|-----|---------|--------|
| 3 | first | PD |
| 2 | second | TRIM2 |
| 1 | third | TRIM1 |
| 0 | last | TRIM0 |

The trim bench resets the register, loads PD = 0 at code 0, waits 300 ns for the reference to start, then
loads codes 1 to 7 at 50 ns a code, with a 0.5 ns step. Its post script (`furb/measure/trim.py`) reads the
current of MB1, the DAC's output, at the end of each code.

## Sizing

`blocks/uwb_lna/sizing.py` holds the sizes and evaluates them at the nine points from ngspice operating points
of the schematic: the current of each branch, every saturated device's Vds - Vdsat, M1's gm + gmb, and the hand
model of `furb/models/lna_hand.py` for S11, each stage's gain and M6's share of the output conductance. It
writes `blocks/uwb_lna/params.json`, which design.py reads. The table at ss 125 degC and ff -40 degC below comes
from `make sizing` on commit 63f03bc.

| point | stack mA | follower mA | bias mA | total mA | gm1+gmb1 mS | least Vds-Vdsat mV | S11 3.9/10.6 dB | gain 3.9/10.6 dB | M6 share |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ss_125 | 0.645 | 0.112 | 0.088 | 0.845 | 11.56 | mp6 121 | -9.2/-8.5 | -2.4/-4.1 | 0.003 |
| ff_-40 | 0.770 | 0.104 | 0.101 | 0.975 | 15.66 | m4 223 | -10.2/-10.0 | 3.5/0.9 | 0.001 |

sizing.py reports one point that cannot close: ss_125: gm1 + gmb1 11.56 mS under 13.8 mS, the figure of design
review B2. The s11 row holds at ss 125 degC all the same (-9.15 dB on the schematic), because Ls and the input
capacitance are tuned for the lower gm. The hand S11 includes the pad's 26 fF, which the schematic lacks, since
the pad cell holds no device; its capacitance enters with extraction.

design.py reads params.json through one loader, `load_params`, and `build()` checks the sizes it is given in the
same way. Every key that `build()` reads must be present in its form (coils `[w, s, d, turns]`, capacitors
`[w, l, cols, rows]`, resistors `[kind, w, l, units]` with kind `rppd` or `rsil`, MOS objects of `w`, `l`, `nf`
and an optional `ring`, eight positive leg counts), integers where the primitive takes a count, and any other
key is refused, at the top level, in `sizes` and in each device. `points` is only required to be an object. A
refusal is a `ParamsError` that names the file, the key path (such as `sizes.rb2[0]`) and the expected form, and
the command then exits with status 2. The grid and kit limits of each number are left to the primitives, whose
refusals are passed on with the key they came from.

## Results on the schematic

`signoff run signoff/uwb_lna.toml` on commit 63f03bc, on the schematic (dc, sp and ac benches, trim code 4,
PD = 0):

| Corner | Temp (degC) | Power (mW) | S11 (dB) | Gain (dB) | mu |
|---|---:|---:|---:|---:|---:|
| tt | -40 | 0.964 | -8.79 | -1.11 | 1.008 |
| tt | 27 | 1.049 | -9.14 | -1.65 | 1.008 |
| tt | 125 | 1.234 | -9.79 | -2.48 | 1.008 |
| ss | -40 | 0.770 | -8.22 | -2.87 | 1.008 |
| ss | 27 | 0.858 | -8.60 | -3.23 | 1.008 |
| ss | 125 | 1.014 | -9.15 | -4.19 | 1.008 |
| ff | -40 | 1.171 | -9.35 | 0.83 | 1.008 |
| ff | 27 | 1.272 | -9.76 | 0.32 | 1.008 |
| ff | 125 | 1.488 | -10.49 | -0.52 | 1.009 |

| Row | Limit | Worst | Where |
|---|---:|---:|---|
| power | at most 1.5 mW | 1.488 mW | ff, 125 degC |
| s11 | at most -8 dB | -8.22 dB | ss, -40 degC |
| gain | at least 6 dB | -4.19 dB | ss, 125 degC |
| mu | at least 1 | 1.0078 | ss, 125 degC |

Power, S11 and mu hold at all nine points, power by 12 uW and S11 by 0.22 dB. The gain misses everywhere,
and the 30 mismatch samples at tt spread it from -4.73 to 0.46 dB, because MN1 and MN2 of the reference are
small devices whose mismatch moves every current.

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

## Trim and power-down

The same signoff run gives, on the schematic:

| Row | Limit | Schematic |
|-----|------:|----------:|
| trim_span | at least 40 % | 43.9 % (ss, -40 degC) to 50.2 % (ff, 125 degC) |
| trim_monotonic_mc | 1 in every sample | 1 in all 30 samples |
| trim_dnl_mc | at most 0.5 LSB | at most 0.128 LSB |
| trim_spread_mc | sigma/mean at most 0.05 | 0.158 |
| pd_stretch | at most 1 uA | -0.003 to 2.02 uA (ff, 125 degC) |

The trim bench's post script gives figures only for a reference that conducts. The code-0 current, at the
operating point and after PD = 0 in the transient, must be at least a tenth of the code-0 current that
sizing.py records for the corner and temperature (`trim_code0_ua` in params.json, 20.9 uA at ss -40 degC to
40.2 uA at ff 125 degC), and the two must agree within 5 %. A reference left in its leakage state (1 pA a
leg) fails there, and so does a corner or temperature that sizing.py has not evaluated. The configuration
passes params.json to the script with `--params`.

The spread misses because the reference's MN1 and MN2 are narrow devices at 0.13 um, whose threshold mismatch
moves every current of the block, the trim current with it. We tried MN1 and MN2 four times as wide and as
long (2.4 by 0.52 um and 9.6 by 0.52 um) in a sign-off run of a working copy that was not committed: the
spread fell to 0.061, but the span dropped to 34.6 % at ss -40 degC, under its 40 % row, and the best gain
fell to 0.77 dB. The sizes stay as they are until the reference is redesigned. Note that the DNL at ss
-40 degC is 0.597 LSB (the step from code 3 to 4 is 0.70 uA against a 1.73 uA LSB); the DNL row holds only
over the samples at tt.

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
627ed46 gives:

| Point | Ramp | mb1_end_ratio | supply_end_ratio | settle_us | VDD at settle_us |
|-------|-----:|--------------:|-----------------:|----------:|-----------------:|
| ss, -40 degC | 1 us | 1 | 1.00046 | 0.802 | 0.96 V |
| ss, -40 degC | 100 us | 0.999995 | 1.00003 | 79.22 | 0.95 V |
| tt, 27 degC | 1 us | 1 | 1.00113 | 0.780 | 0.94 V |
| tt, 27 degC | 100 us | 0.999999 | 1.00006 | 86.27 | 1.04 V |
| ff, 125 degC | 1 us | 1 | 1.00204 | 0.784 | 0.94 V |
| ff, 125 degC | 100 us | 0.999999 | 1.00006 | 80.39 | 0.96 V |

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

## Noise and linearity

The noise bench drives RFIN from a noiseless 50 ohm source and forms F = 1 + inoise^2/(4 k T0 Rs) at 290 K
(`furb/measure/noise.py`). The coils' loss is part of the noise, because every resistor of their model
carries its temperature by tc1 and so keeps its thermal noise (review row C6). `python -m
furb.measure.skrf_check` rebuilds the two-port from ngspice's .sp noise parameters with scikit-rf, and on
commit 681953a its NF agrees with the bench's within 0.136 dB over the band at tt, 27 degC (limit 0.3 dB).

The iip3 bench drives two tones at 5.95 and 6.05 GHz, at -40 and -35 dBm available each, and
`furb/measure/iip3.py` reads the fundamentals and the IM3 products from exact bins of a 20 ns window. It gives
an intercept only where the IM3 slope between the two levels lies within 3 +/- 0.3 dB/dB and every IM3 bin at
-40 dBm stands at least 30 dB above the FFT's floor (the largest bin within ten tone spacings of the tones on
which no odd-order product lands). At 30 dB the floor moves an IM3 bin by at most 0.28 dB.

The rows below come from `signoff run signoff/uwb_lna.toml` on commit 63f03bc (nf and iip3 at the nine
points, out_noise at 27 degC):

| Row | Limit | Schematic | Paper |
|-----|------:|----------:|------:|
| nf | at most 5.5 dB | 7.67 dB (ff, -40 degC) to 12.49 dB (ss, 125 degC) | 1.5 dB |
| nf_typ (tt, 27 degC) | none | 9.98 dB | 1.5 dB |
| out_noise, 3.9 to 15 GHz | none | 171.0 to 184.2 uVrms | 300 uVrms |
| iip3 | at least -10 dBm | no value at any of the nine points | 20 dBm |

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

## Listed misses

These test cases fail and stay in as listed misses (strict xfail), so they are run on every landing and do
not fail CI. The figures are those `pytest -s tests/test_lna_hand.py` printed on commit 63f03bc, hand over
ngspice at tt, 27 degC.

| Test | Case | Figure |
|------|------|--------|
| tests/test_lna_hand.py::test_output_noise_printed[3.9GHz] | the UWB LNA paper's printed output-noise form (Section IV.A, eqs. 6 to 9) against .noise | +2.32 dB, bar 1 dB |
| tests/test_lna_hand.py::test_output_noise_printed[6GHz] | the same | +1.46 dB |
| tests/test_lna_hand.py::test_output_noise_printed[10.6GHz] | the same | -2.82 dB |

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
