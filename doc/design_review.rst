Design review table
===================

This is FURB's review table. It holds the findings of the design review of the FURB plan, one row per
finding, with the failing case, its severity, the fix now in the plan and the test or run that covers it. The
ids follow the review, with O for ordinary operation, L for limits, errors and mode changes, B for budgets, and
C for the second round, held on the revised LNA, and D for the third round, held on the bias of gain attempt 2.

The project holds the primitives (MOS cells, mirrors and pairs, resistor and MIM arrays, guard rings, the RF
pad and the spiral inductors with their pi model) and the LNA's sized schematic with its benches and its layout. Where the part that covers a finding is not built yet, the
last column reads open and names the part that will build it. Rows L6 to L8 and B6 come from a second review of
the plan. We rate a finding high when its case breaks a binding row of the specification or would let a
regression land, and medium when it breaks a test, a stretch row or the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - O1
     - With M1 and M2 on separate currents, M1 gets about 0.6 mA and ss 125 degC reads S11 of -6.7 dB and NF up
       to 7.2 dB. The plan's Rin also left out the load term.
     - high
     - M2 is stacked over M1 through L1 and reuses its current, so M1 carries about 1 mA. ``sizing.py`` uses
       Rin = (ro + ZL)/(1 + (gm1 + gmb1) ro) at all nine points, ss 125 and ff -40 first.
     - Covered for s11. M2 is stacked on M1 in ``blocks/uwb_lna/design.py``, ``sizing.py`` evaluates M1's gm
       + gmb and the hand model's Rin at all nine points, and the s11 row holds on the schematic at every
       point (worst -8.61 dB at ss -40 degC). The nf row comes with the noise bench.
   * - O2
     - Ld ties M3's gate to VDD, so Vgs3 + Vgs6 sets I(M3) (0.17 mA at ss -40, 0.84 mA at ff 125, 0.32 mA under
       PD) and neither trim nor PD can reach it.
     - high
     - M3's gate is AC-coupled from M2's drain by a cap_cmim and biased from a replica of M3 over M6 fed by the
       mirror, so mirror, trim and PD set its current.
     - Covered for the bias. M3's gate is taken through RB3 from the replica MR3 over MR4, fed by a mirror
       leg, and the dc bench prints i_cd_ma at all nine points. The PD case comes with the pd bench and the
       register.
   * - O3
     - The ngspice port 2 keeps z0 in series at DC, so RFOUT falls from 0.63 V to 0.31 V with I(M3) at 6.2 mA,
       and mu and the .sp noise data belong to another circuit.
     - high
     - Port 2 reaches RFOUT through a bench-only 10 nF series capacitor. The 150 fF load stays on RFOUT.
     - Covered. The sp bench reaches RFOUT through the 10 nF block and prints ``vout_dc_v``, and a test checks
       that the deck holds the block and the 150 fF load.
   * - O4
     - Same as L3.
     - high
     - See L3.
     - See L3.
   * - O5
     - The paper's Zout (rds3 || rds4 || rds6 || X_CL) gives 269 ohm at 3.9 GHz where ngspice gives 110 ohm,
       so the output noise density is 2.4 times off and the hand model fails against .noise.
     - medium
     - ``lna_hand.py`` evaluates equations 6 to 9 of the UWB LNA paper (Section IV.A) with the follower's
       feedback as (1 + (gm3 + gmb3) Zout) and r_ds6 as 1/gm6, and prints the paper's form beside it with the
       difference. The corrected form must agree with .noise within 1 dB at tt.
     - Covered by ``tests/test_lna_hand.py``: test_output_noise_corrected holds the corrected form against
       .noise within 1 dB at 3.9, 6 and 10.6 GHz at tt. test_output_noise_printed runs the paper's printed
       form at the same three frequencies, and all three are listed misses (strict xfail), +2.48, +1.40 and
       -2.93 dB off ngspice (note "The uwb_lna block", Listed misses).
   * - L1
     - With PD = 1, M2's drain rises to VDD and M3 turns fully on into M6 (33 to 94 uA at tt 27, 86 to 239 uA
       at ff 125 for M6 of 1 to 4 um).
     - medium
     - With the bias of O2, M3's gate is grounded under PD as well. Every branch (reference, mirror, M1 gate,
       M3 replica, M4) has a PD switch.
     - Covered. The pd bench loads PD = 1 through the register from reset and reads the supply current
       once the bypass capacitors have settled: 0.001 to 2.02 uA at the nine points, over the 1 uA stretch
       bar only at ff 125 degC.
   * - L2
     - ngspice 45 puts the noise of the 50 ohm source at 317 K whatever its temp, so a noiseless amplifier reads
       0.39 dB and a true 5.50 dB reads 5.61 dB.
     - high
     - The source resistor has noisy = 0, and the post script computes F = 1 + inoise^2 / (4 k T0 Rs) with
       T0 = 290 K.
     - Covered. The noise bench's source resistor is noiseless and F is formed at 290 K
       (``furb/measure/noise.py``). A noiseless amplifier reads 0 dB at -40, 27 and 125 degC, and a series
       50 ohm at 125 degC reads 3.75 dB; the fault nf_source_temp, which gives the source its noise back, fails
       both. On this machine ngspice 45 put the source's noise at the circuit temperature (398 K at 125 degC)
       rather than at 317 K, which calls for the same fix.
   * - L3
     - Every primitive MOS carries its own ring, so a rule asking for a closed ring around each MOS passes with
       the block's ring removed, and the guard_ring_removed fault is not caught.
     - high
     - ``design.py`` draws the block's ring as one named guard_ring instance around the RF core. The rule finds
       it by name and requires it closed, tied to VSS and enclosing every core MOS.
     - Covered for the rule. ``rules/furb_rules.py`` passes a ring around two nmos cells and flags one side
       cut, the ring missing, device rings only, a device 5 nm across the ring's inner edge, a device without
       its own tie and a ring without VSS, and a ring placed away from the origin with and without its label
       (``tests/test_rules.py``); ``make rules`` runs on every built GDS in CI, the LNA's among them, where
       ``blocks/uwb_lna/design.py`` places the ring ``uwb_lna_guard`` round M1 to M6 and MPD3 to MPD6
       (``tests/test_lna_layout.py``). The fault ``guard_ring_removed`` in ``signoff/uwb_lna.toml`` drops the
       ring from design.py and runs ``make rules``, which must print that the ring is placed 0 times.
   * - L4
     - An inductor2 (w = 8 um, s = 2.1 um, d = 150 um, nr_r = 2) has TopMetal2 sides of 54 to 62 um, 2.1 um
       apart, which the own wide-line rule flags and the kit's deck passes.
     - medium
     - TopMetal2 is measured outside IND, as the kit's deck does.
     - Open. FURB's own wide-line measure is not built yet (furb:rules:wide_spacing in signoff/pending); it
       comes with the LNA's layout. The grid's ind2_w8u_s2u1_d150u_n2 is this coil and will be its case
       under IND.
   * - L5
     - With ``uwb_lna:*`` pending, a landing that loses s11 at ss -40 while nf still misses would read OPEN and
       land.
     - high
     - A row ``NAME:*`` covers nothing by itself in signoff. Each issue lists its failing items one row each
       and drops a row once it passes, so a row met once fails CI when it is missed later.
     - Covered now. ``signoff/pending`` lists one row per failing item and keeps no row under which nothing
       fails, and ``.ci/run`` runs ``signoff run`` on every landing.
   * - L6
     - A reference whose start-up branch is too weak at ss -40 degC stays off, and only the trim bench starts
       it from PD = 1. Its one row off tt 27 degC, trim_span, is a ratio, which leakage in the legs (7/16) or a
       reference still ramping also passes, and the other benches begin from .op, which can land on the
       conducting state.
     - high
     - The trim bench lets the reference settle after PD = 0 and prints no figure unless the transient current
       at code 0 is within 5 % of the .op value, which is taken with the register's outputs at rest (PD = 0,
       code 0), and both currents are those of a conducting reference.
     - Covered. The trim bench resets the register (PD = 1, which stops the reference), loads PD = 0 at code 0
       and waits 300 ns. Its post script gives no figure unless the code-0 current then lies within 5 % of the
       operating point's, and both are at least a tenth of the code-0 current that sizing.py records for the
       corner and temperature. A reference that did not restart fails its test, and so does one left in its
       leakage state at both the .op and the transient (1 pA a leg).
   * - L7
     - The own layout rules (LU.b, wide-line spacing) run only through ``make rules``, which neither ``make``
       nor ``.ci/run`` calls, so a mirror of 50 x 50 um inside one ring, with N+ 25 um from its tie, ships.
     - high
     - ``make`` runs ``make rules`` on every built GDS directly after gds, and a marker fails CI. FURB's own
       measures of LU.b and the wide-line spacings join the rule script and report each layout's margin.
     - Partly covered. ``make rules`` runs the guard-ring rule on every built GDS in CI. The own LU.b and
       wide-line measures are not built yet (furb:rules:lu_b and furb:rules:wide_spacing in signoff/pending)
       and come with the LNA's layout.
   * - L8
     - The coil's series resistance had no temperature term, and no extraction adds coil loss, so the 125
       degC rows ran with the loss of 27 degC, about a third too low.
     - high
     - Every resistance of the pi model rises by 3.9e-3 per K (aluminium films, since the kit's stack gives no
       coefficient), and the skin depth follows the resistivity, so the band-centre loss rises by less than
       the DC loss (Rdc +38 %, R at 6 GHz +24 % for the 8 um coil at 125 degC). The resistors carry this by
       tc1, and the skin branch by a tc1 and tc2 fitted to the skin depth's rise (see C6).
     - Covered now. ngspice on models/inductors.lib recovers the model's Rdc at -40, 27 and 125 degC, a test
       holds the ratio to 1 + 3.9e-3 x 98, and another holds Rdc + Rskin/2 within 1 % of the recorded R at
       6 GHz for every grid coil at the three temperatures.
   * - B1
     - With M3 32 um, M6 8 um and M4 at 100 uA, I(M3) reaches 0.67 mA at ff 125, and the total is 1.43 mA
       (1.72 mW) before M2 and the DAC.
     - high
     - As O2, plus the current budget table of the FURB architecture, section 8, which ``sizing.py`` checks at
       every point and the dc bench prints branch by branch.
     - Covered. ``sizing.py`` prints each branch's current at every point, and the power row holds on the
       schematic at all nine points (at most 1.432 mW at ff 125 degC).
   * - B2
     - At 0.5 mA (ss 125) M1 of 160 um gives S11 of -8.4 dB and NF of 5.7 to 6.4 dB. An NF of 5.45 dB needs
       0.8 mA at ss 125, which an rppd reference turns into 1.19 mA at ff -40.
     - high
     - Current reuse (O1), M1 budgeted by gm1 + gmb1 >= 13.8 mS at ss 125, and a constant-gm reference with an
       rppd. ``sizing.py`` records the trade of NF against power at ss 125 and ff 125.
     - Partly covered. The reference's current spans a factor of two over the nine points, so the sizes keep
       ff 125 degC under 1.5 mW and M1's gm + gmb falls to about 11 mS at ss 125 degC, under the 13.8 mS the
       plan names; s11 holds there all the same. The nf row comes with the noise bench.
   * - B3
     - With separate branches at ss 125 the chain gives 4.3 + 5.2 - 11.3 = -1.8 dB at 10.6 GHz against the
       6 dB gain row.
     - high
     - M2 runs at M1's current, Ld is tuned near the top of the band and M6's share of the output conductance
       is a sizing parameter. A row still unmet after analysis and three recorded attempts stands as
       out_of_reach with its best figure.
     - Still open. The gain row misses on the schematic at every point (worst -3.81 dB at ss 125 degC, best
       1.21 dB at ff -40 degC). Attempt 1 of 3, with its analysis, is in the note "The uwb_lna block".
   * - B4
     - The grid and the sign-off runs are throughput-bound and run four times slower on 2 cores, so CI takes
       about 68 min against its 60 min.
     - medium
     - The budget is kept in CPU-minutes (serial <= 10 min, parallel <= 80 CPU-min, so 50 min on 2 cores), and
       ``.ci/run`` prints each stage's time.
     - Covered for the schematic. ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 263515d, with
       the LNA's schematic, its seven benches at nine points, 30 mismatch samples and seven fault entries,
       took 10 min 50 s (setup 34 s, pytest 160 s, build 32 s, make and both sign-offs 424 s). The layout and
       extraction will add to it.
   * - B5
     - The fault runs were counted as 5 but are about 57 simulations and 3 LNA rebuilds, because a spec fault
       runs its row at every point.
     - medium
     - The fault runs are counted in the budget line of the FURB architecture, section 13, and the trim bench
       is sized at 8 x 50 ns with a step of at most 0.5 ns.
     - Partly covered. The two mirror faults (a Metal4 spacing cut, caught by drc, and a moved finger,
       caught by the geometry proof) and the inductor formula and loss faults run in every sign-off of the
       primitives, and the three measurement faults of the LNA (source noise temperature, IIP3 window, trim
       bits) in every sign-off of uwb_lna. The spec faults that rerun the LNA at every point come with its
       layout.
   * - B6
     - The budget table does not add up (0.85 + 0.25 + 0.1 = 1.20 mA against a total of 1.05 mA), and every
       branch follows the reference. A constant-gm reference with an rppd in weak inversion runs 1.55 times
       its tt 27 degC current at ff 125 degC, so 1.05 mA becomes 1.63 mA against the 1.25 mA limit.
     - high
     - The budget is set at the reference's highest point first, and the branches at tt 27 degC sum to 1.25 mA
       over that rise. In strong inversion the highest point is ff -40 degC at 1.20 times
       (``python -m furb.studies.reference_rise``, one sizing of each).
     - Covered. ``sizing.py`` evaluates the budget at all nine points and prints the supply current's spread.
       With the threshold reference of C3 the highest point is ss -40 degC at 1.406 mW on the schematic, and
       the supply current spreads 1.065 over the nine points (``make sizing`` and ``signoff run
       signoff/uwb_lna.toml``, both on commit b62b382).
   * - C1
     - Power-down as first worded grounds the PMOS mirror's gate VBP, which turns every leg fully on: 914 uA
       at tt 27 and 976 uA at ff 125 degC with one 1/0.13 um switch from VBP to VSS.
     - high
     - NMOS switches take VBN, SU, G1, VR3, GB4 and G2 to VSS. A PMOS switch, driven by an inverter of PD,
       lifts VBP to VDD, and another NMOS switch opens RS's foot, so MN2's leakage from VBP finds no path to
       VSS. Without that switch MN2 carried 0.70 of 1.31 uA at ff 125 degC in an ngspice operating point with
       PD = 1 held (a scratch deck on a working copy, not committed).
     - Covered. The pd bench at the nine points reads under 0.5 uA except at ff 125 degC, where the signal
       path of attempt 3 reads 1.24 uA, over the 1 uA stretch row, which gates nothing (``signoff run
       signoff/uwb_lna.toml -j 4`` on commit fdd807a). An operating point with PD held (scratch deck, not
       committed) splits it into 0.35 uA through M3 and M4, 0.48 uA through the mirror's legs, whose unit grew
       to 24/1 um, and 0.18 uA through M1 and M2, so no leg is turned on.
   * - C2
     - With a flatter reference, NMOS switches between the PMOS legs and MB1's diode sit at GB1 of 0.53 to
       0.55 V at ss -40 degC and cannot pass the MSB leg's current: the span falls to 38.9 % and code 4
       falls under code 3, which a monotonic row at tt alone does not see.
     - high
     - The trim legs reach the top T1 of M1's replica stack through PMOS switches whose gates an inverter of
       each TRIM bit drives, so a switch passes its leg with its source at T1 (0.96 V at ss -40 degC) and
       a Vsg near 1 V. ``sizing.py`` asks saturation of the fixed leg and the 4-unit leg at every point. A row
       of our own, trim_monotonic, holds monotonicity at the nine points.
     - Covered. trim_span reads 47.8 % (tt -40 degC) to 48.9 %, trim_monotonic 1 at the nine points, and the
       DNL over the 30 samples at most 0.063 LSB (``signoff run signoff/uwb_lna.toml -j 4`` on commit fdd807a).
       ``sizing.py`` on the same sizes reports no leg under 50 mV of Vds - Vdsat.
   * - C3
     - A current set by a voltage over one resistor spreads 1.22 (rppd) to 1.33 (rsil) from the resistor
       corners alone, and M1 copies MB1 only when their Vds agree (0.59 to 0.85 mA at ff 125 degC for Vds1
       of 0.30 to 0.60 V with MB1 fixed).
     - high
     - A threshold reference, MN1's Vgs over an rppd at MN1's flat-temperature current, whose MOS corner
       works against the resistor's (chosen from six candidates in FURB's bias reference study). M1's
       replica is a stack of copies of M1, R1 and M2 at 1/20, with Ls's Rdc copied in MB1's source, so MB1's
       drain sits within -17 to 23 mV of M1's at the nine points, where a diode MB1 was -109 to 178 mV off.
     - Covered. The supply current spreads 1.038 over the nine points (0.937 to 0.973 mA), printed by
       ``sizing.py``, which refuses a spread over 1.25, and MB1's drain sits -51 to 0 mV from M1's. The dc bench
       holds the power row at 1.168 mW at worst (``sizing.py`` and ``signoff run`` on commit fdd807a's sizes).
   * - C4
     - With PD = 1 at ff 125 degC, 1.70 of the 2.03 uA is M1 leaking through M2, whose gate RB2 holds at VDD.
       Grounding G2 alone would draw 61 uA through RB2.
     - high
     - RB2 is fed from VDD through a PMOS switch that PD opens, and an NMOS switch grounds G2. M2's replica
       MC1 takes its gate from the same feed.
     - Covered. With attempt 3's signal path M1 and M2 carry 0.18 uA at ff 125 degC with PD held, against
       1.70 uA before the fix (scratch operating point on commit fdd807a's sizes, not committed); the pd bench
       reads 1.24 uA in all, most of it M3, M4 and the mirror's legs (see C1).
   * - C5
     - The headroom bound was the wrong one. X = V(G2) - Vgs2 with body effect, and with a replica that puts
       RFOUT near M4's Vgs, M3 would sit in triode once its drain moves to X.
     - high
     - RFOUT held low by M4's width and the replica of M3 over M4, and Vgs2 + Vdsat3 + 50 mV + V(RFOUT) at
       most 1.2 V at ss -40 degC in ``sizing.py``, with M2's gate capacitance counted in the gain.
     - Covered, with M3's drain at VDD. ``sizing.py`` holds every saturated device at 50 mV of Vds - Vdsat at
       the nine points and in 30 samples at three points, which with M3 at X is the bound itself, and
       ``blocks/uwb_lna/search.py`` offers M3's drain at X or VDD. Of 240 candidates (commit fdd807a) none with
       M3 at X held the bound with the gain_floor row, because X sits at 0.50 V at ss -40 degC, so the search
       chose VDD. RD3 (rppd in MR3's drain) can drop RFOUT under GB4 for M3 at X. Tests hold the search's
       refusal at 49.9 and 50.1 mV.
   * - C6
     - The coil model wrote each resistance as an expression in temper, and ngspice makes such a resistor a
       behavioural element without thermal noise. A 100 ohm resistor written that way gives 0 V/rtHz in
       .noise, so the loss of Ls, L1, Ld and the output coil was missing from every NF and output noise
       figure of the LNA.
     - high
     - Every resistor of the pi network holds its 27 degC value and carries the temperature by tc1 (3.9e-3
       per K), and the skin branch by a tc1 and tc2 fitted to its rise. The library names no temper.
     - Covered. A test holds the 1 MHz output noise of a five-turn coil to 4kTRdc within 2 % at -40, 27 and
       125 degC (the former library gives 0), and another finds no temper in the library. On the schematic
       the noise bench now reads nf_max_db 8.16 dB at ff -40 degC to 13.13 dB at ss 125 degC (7.50 to 12.38
       dB before) and out_noise 170.0 to 186.4 uVrms (154.9 to 169.4), so the coils give 15 to 17 % of the
       output noise power. The figures come from ``signoff sim signoff/uwb_lna.toml noise --corner C
       --schematic --at temp=-40,27,125`` for tt, ss and ff, on commit 295e1bc, and on 609241f before. In
       attempt 3 the five coils give 17.9, 22.1 and 23.0 % of the output noise at 3.9, 6 and 10.6 GHz at
       tt 125 degC (``python -m furb.studies.noise_shares --corner tt --temp 125`` on commit fdd807a).
   * - C7
     - The coil model held the oxide and underpass capacitance but none between adjacent turns. Against an
       independent lumped fit from an openEMS simulation of a drawn four-turn inductor2 it put the
       self-resonance at 11.2 GHz against 9.4 GHz, and so too high for every coil of two turns or more.
     - high
     - The model adds Ct: the sidewall plate and the coplanar fringe of each gap along its centre line,
       with the thickness and permittivities of the itf stack, and the n - 1 gaps combined by the energy
       they store at V/n each, sum(C_k)/n^2. Ct stays in the extracted netlist's model under ox = 0. The
       former Ls and output coil then resonated under the ind_srf row's 20 GHz (19.60 and 18.61 GHz in
       Python), so both were redrawn at their former L at 1 GHz.
     - Covered. A test holds Ct to a hand value within 2 %, prints the fit's four figures beside the model
       (self-resonance 10.33 GHz, +9.9 %; L at 1 GHz 4.60 nH, +7.6 %) and holds both within 10 %. The
       drawn gaps of every grid coil run 92 to 97 % of the modelled length, and ngspice finds the
       self-resonance within 1 % of Python. The least extracted self-resonance of the grid is 21.09 GHz
       (Ls, tt 125 degC), in ``signoff run signoff/primitives.toml`` on commit 63f03bc.
   * - D1
     - The follower's bias node VR3 sat on the difference of two currents (one leg into the MR3 diode, MR4
       drawing a copy of MB4's current) at 0.57 to 0.72 Mohm. Over 30 mismatch samples RFOUT spanned 0.15 to
       0.55 V at ss -40 degC, M4 fell under 50 mV of Vds - Vdsat in 7 to 12 samples a point, and RFOUT needed
       2.9 to 3.8 us to settle after PD was released.
     - high
     - MR4 is a diode that sets M4's gate, so one leg into MR3 over MR4 defines VR3 and GB4, and MB4 is gone.
       ``sizing.py`` runs its headroom check over 30 mismatch samples at ss -40, tt 27 and ff 125 degC as well
       as at the nine points, and the pd_release bench gives RFOUT's settling after PD release.
     - Covered. ``sizing.py`` on the sizes of attempt 3 (commit fdd807a) finds at least 52 mV of Vds - Vdsat in
       every sample (the follower's leg at ss -40 degC, seed 8), and tests hold the check at 49.9 and 50.1 mV
       and pick the least sample in either order. Our own row pd_release_settle (at most 1 us) reads 0.33 to
       0.54 us at the nine points in ``signoff run signoff/uwb_lna.toml -j 4`` on commit fdd807a, against 3.5
       to 5.4 us with the former bias.
   * - D2
     - Mirrors between unlike fingers. MB4 and MR4 were 0.3 um wide where M4's fingers were 4.8 um, so M4
       copied them 30.2 to 50.1 times for a drawn 32, and the follower's current spread 1.59 over the nine points.
     - high
     - Every copy has its device's finger width and length and sets its ratio by finger count (MB1 to M1, MC1
       to M2, MR3 to M3, MR4 to M4, MSK to MN1). ``sizing.py`` prints each ratio at the nine points against the
       drawn one and reports one more than 10 % off, and refuses a copy with other fingers.
     - Covered. The ratios lie within -7 to +4 % of the drawn ones (``sizing.py`` on commit fdd807a's sizes),
       and ``sizing.derive()`` draws every copy from its device's finger and a count of fingers. Tests feed
       ratios just under and just past 10 % on both sides, and a copy of another finger width or length.
   * - D3
     - Mismatch alone took the power over 1.5 mW. At ss -40 degC 30 samples read 1.199 to 1.554 mW, because M1
       copied a 10/0.13 um replica and the nominal sat at 1.406 mW.
     - high
     - The nominal is set so that the highest point plus three sigma of the supply current, by hand from the
       kit's Pelgrom terms, stays under 1.5 mW, and MB1's area is checked against what that needs. ``sizing.py``
       prints the hand sigma beside its own 30 samples and reports a miss. A power row of our own runs 30
       samples at ss -40 degC.
     - Covered. The hand sigma is 44.6 uA at ss -40 degC against 39.0 uA over ``sizing.py``'s samples, and
       35.7 uA at the highest point (ff 125 degC, 0.973 mA), which reaches 1.30 mW with three sigma (commit
       fdd807a's sizes). Our own row power_mc reads at most 1.246 mW over signoff's 30 samples (``signoff run``
       on commit fdd807a). A test holds the hand sigma to a calculation worked from the kit's terms.
   * - D4
     - Trim codes 6 and 7 took the power over 1.5 mW (code 7 1.545 to 1.637 mW at the nine points).
     - high
     - The fixed leg is 15 units and the copies are drawn at their ratios, so code 7 stays under 1.5 mW at the
       highest point with the span at 40 % or more. ``sizing.py`` reports a point whose code 7 draws more.
     - Covered. Our own row power_code7 reads 1.286 to 1.324 mW, and trim_span 47.8 % or more, at the nine
       points in ``signoff run signoff/uwb_lna.toml -j 4`` on commit fdd807a.
   * - D5
     - The pd bench read 0.445 uA at ff 125 degC while node X still discharged, against 0.648 uA at an
       operating point with PD held.
     - medium
     - The pd bench holds the reset state from its operating point and reads the supply current under the
       register, and quits without a figure when it differs from the operating point's by more than 1 %.
     - Covered. A test runs the bench at ff 125 degC beside an operating point with PD held high and holds
       them within 2 %, and our own row pd_register turns the bench's own check into a row.
   * - D6
     - The coil model's capacitance to the substrate counted the plate only, where TopMetal2's fringe is 4 to
       12 times the plate term, so a narrow 5-turn coil resonated 35 % higher in the model than in an
       independent fit.
     - high
     - Cox is the winding's band with the fringe of its edges (Sakurai and Tamaru's line over a plane) and the
       feed pair, spread along the winding by -Cox/6 across the coil. The LNA's coils are redrawn for the
       ind_srf row and the block rerun.
     - Covered, with listed misses. ``tests/test_coil_pex.py`` holds Cox and Cs against klayout-pex's 2.5D
       extraction of four drawn coils (w 2 and 8 um, 2 and 5 turns): Cox holds within 15 % on two turns and
       reads 0.755 and 0.820 of kpex on five, and Cs 0.10 to 0.26, all listed.
       ``test_band_form_against_a_field_solve`` backs the band against a 2D solve of the cross-section, and
       ``test_fit_coil_against_the_independent_fit`` places the 4-turn coil at 9.23 GHz and 4.61 nH against
       the fit's 9.4 GHz and 4.27 nH. The search of attempt 3 holds every coil it draws to 20 GHz in the model,
       and its Ls, Lg and output coil resonate at 28.3, 25.9 and 27.2 GHz at worst when extracted
       (``signoff run signoff/primitives.toml -j 4`` on commit fdd807a).
