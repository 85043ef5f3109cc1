Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through it by hand. A second reading added two more cases (R10 and R11). Every finding below held for the plan. The covers named in the last column exist, and the rows named there are held by ``signoff run signoff/unavar.toml`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ladder taps that are fractions of the gate bias barely move with temperature, while the constant-gm overdrive doubles from 27 C to 125 C, so a fixed code crosses the varactor's inversion edge and S11 drifts by more than it tolerates.
     - Blocks S11
     - Taps 1 to 6 were first made drops of a copy of the constant-gm current across rppd. That ladder still drifted (R13), and taps 1 to 6 now follow a threshold replica of the varactor. Tap 0 is ground and tap 7 a replica of the gate bias.
     - The s11 and k rows at every corner with the table code, rows bracket_table_low and bracket_table_high, and the trim search.
   * - R2
     - A 10-finger varactor of 1 um fingers barely brackets Cgd at the slow cold corner once wiring is added.
     - Costs margin, can block S11 and K
     - The varactor has 8 fingers of the gain transistor's 2 um geometry. On the extracted core, through its 198 fF block, it spans 0.64 to 1.27 times Cgd (17.3 fF) at typical.
     - Rows bracket_code0 and bracket_code7 (R11).
   * - R3
     - Headroom binds at 1.08 V and 125 C on the fast and typical corners as well as at the slow cold corner.
     - Costs margin
     - Overdrives of the reference and its PMOS mirrors are kept near 0.1 V at 27 C. The ladder input keeps at least 0.45 V from the supply.
     - The startup row at every corner and the reference-current rows of every bench at every grid point.
   * - R4
     - The control row passes with the reference off, because every node then sits at 0 V.
     - A dead circuit passes a row
     - The start-up acts at DC. The control measurement fails when the reference current is below 1 uA, and every bench prints iref_ua.
     - Row iref_control and the other iref rows. The measurement's own test with a dead reference.
   * - R5
     - signoff takes a control error near 0.03 mV against a 10 mV limit for a unit slip.
     - Blocks the control row
     - The control bench lists the figure in as_printed.
     - The measurement's tests, which read offsets of 0.2 mV and 20 mV back to 1 uV.
   * - R6
     - Port-level Rollett K cannot see a mode that the ports cannot excite, and a symmetric noiseless transient never starts a differential oscillation.
     - Blocks stability
     - The sparam bench checks the driving points at the interstage and output in both modes and at vdd, vg1 and vg2, from 0.5 to 60 GHz. The tran bench kicks the interstage differentially and in common mode and prints the decay 2 ns later. The first cut had exactly such a mode, which the check found (see the design failures).
     - Rows drive_flags, kick_dd and kick_cc (R10).
   * - R7
     - Kind models runs no DRC or LVS, and the estimated wire loads would sit beside an extracted core.
     - Blocks the drawn-core requirements
     - The core gets a configuration of kind analog once drawn, and the wire loads leave the top with that change.
     - signoff/unavar_core.toml (DRC, LVS, extraction and the bracket rows on the core alone) and the layout fault, which LVS catches. The models configuration simulates the extracted core.
   * - R8
     - The code register's reset and load never run at transistor level, so a wrong reset value would pass.
     - Blocks the whole-circuit requirement once the register exists
     - The tran bench runs the register's synthesised gates on the kit's standard-cell SPICE (``make register``), with rst_n held low through the supply ramp, a 20 ns clock through 1 kOhm with 1 ns edges, one load pulse that brings in the table code at 60 ns, and two more edges with the inverted code on code_in. The synthesised netlist is used because the routed one adds only clock-tree and port buffers.
     - Rows function, function_typ and tran_code (mid-scale after reset, the table code after the load and after the two held edges) at every corner. Rows logic_failures and logic_unknown of the Icarus testbench around the model, and the logic fault (reset value 3), which logic_failures catches.
   * - R9
     - Compression over every code and grid point would take hours, so the model bench sets the CI time.
     - Costs the CI target
     - The model bench runs eight ngspice jobs at a time, takes the code dependence from one ac run a supply and temperature point with the eight codes altered in turn, and compresses only at the table code, with seven levels stepped within one transient a point. Compression at every code is ``make compression``. The tran bench leaves its step to the truncation error with a -30 dBm tone, and the p1db bench steps its ten levels within one transient.
     - Wall times in ``.ci/run`` on a clean clone of commit b6cce63, which took 24.1 minutes on 8 cores in all: model bench 592 s, tran bench 395 to 459 s a corner and p1db bench 550 s with every other bench running beside them, the models configuration's rows 1078 s and its three faults 232 s. A second clean-clone run on commit 0a1ed91 took 27.3 minutes, with 1222 s for the rows and 285 s for the faults. With its three corners alone on the machine the tran bench took 154 to 167 s a corner.
   * - R10
     - The internal stability checks only printed, so an interstage common-mode pole could grow while every limits-table row passed.
     - An oscillating amplifier passes sign-off
     - The driving-point flag count and both kick decays are binding project rows, with the common-mode kick injected at the interstage inside the transformers.
     - Rows drive_flags (27 points), kick_dd and kick_cc (every corner), each at most -10 dB of decay in 2 ns.
   * - R11
     - Nothing printed the varactor capacitance through its block against Cgd at codes 0 and 7, so the bracket could be lost at a corner while every row passed.
     - Costs margin, can block S11
     - The bracket bench drives each drain of the core and reads both gate currents, so Cgd and the varactor path come from port currents and still serve on the extracted core.
     - Rows bracket_code0 (at least 1) and bracket_code7 (at most 1) at all 27 points.

Review of the first cut
-----------------------

The first cut (every block as transistors, schematic, code 5 at every corner) was read as at a design review, with short runs on copies of its netlists. Two faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The gain figures rested on the kit's plain MOS mode, which carries almost no gate resistance at 24 GHz. One gain transistor's unilateral gain at 24.125 GHz is 20.6 dB in the plain mode and 14.8 dB in the RF mode written finger by finger, as the extraction simulates it. With the gain pairs and varactors in that form and nothing else changed, S21 fell from 17.9 to 7.5 dB and S11 rose from -11.8 to -3.9 dB at typical, because the added gate charge moved the S21 peak down to 19.6 GHz.
     - Blocks S11 at typical, the published gain was 10 dB too high
     - Gain pairs and varactors in the RF mode, finger by finger. Transformers, damping and bias retuned on that basis (see the design failures).
     - Every row of signoff/unavar.toml on the RF-mode schematic, then on the extracted core.
   * - R13
     - The code did not follow temperature, and most of the control range lay where the varactor does not move. At code 5 the varactor through its block over Cgd went from 1.149 at ss, -40 C to 1.013 at ss, 125 C, codes 0 to 3 spanned only 1.30 to 1.22, and tap 7 sat 0.46 V above tap 6.
     - Costs S12 and K margin, the one-code-per-corner requirement rested on loss
     - Tap 0 at ground and tap 7 at the gate-bias replica as before. Taps 1 to 6 are placed across the varactor's C-V transition and derived from the gate bias and a threshold replica of the varactor.
     - The bracket bench at every code, rows bracket_table_low and bracket_table_high (0.9 to 1.1 at the table code at all 27 points), and the trim search with its rows.

Review of the signed-off design
-------------------------------

The design signed off on the extracted core with ideal-inductance transformers was read again, with copies of its sign-off decks rerun one change at a time. The figures held only on passives and device capacitances at their optimistic ends, and four benches could not fail where they should.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The interstage windings of 3.34 nH and 1.96 nH and the output primary of 1.12 nH carried a fixed 6 fF to ground and 4 fF to the other winding. The kit's own EM solution of a 2 nH octagon resonates near 22.7 GHz, and with each winding's capacitance scaled from it S21 fell to -7.3 dB at typical.
     - Blocks S21 and S11
     - A transformer model from each winding's geometry (current-sheet inductance, coupling of two loops, capacitance to the substrate and between windings from the kit's interconnect stack, series loss for a Q of 12), compared with the kit's EM solution. The windings are one or two turns of 470 to 830 pH, with capacitance added across the first gates, and the amplifier was retuned on them.
     - tests/test_xfmr_em.py (inductance within 10%, self-resonance within 15%), row winding_srf (at least 1.5 times 24.125 GHz), every row on the new model.
   * - R15
     - With the kit's pre-layout device capacitance (pre_layout=1) on the extracted netlist, S21 fell to 2.1 dB at ss, -40 C, 1.08 V and S11 rose to about -5.4 dB. The band was centred on the extracted bound.
     - Blocks S21 and S11 at the other bound
     - The band centred between the two bounds and widened by loosely coupled interstage and output windings and 310 ohm across the second gates.
     - Bench sparam_bound, rows s21_bound and s11_bound at every corner and grid point.
   * - R16
     - At -22 dBm of input the output drains peaked at 1.775 V at the fast corner, above the 1.65 V to which the kit characterizes its 1.2 V devices.
     - Reliability limit
     - The output transformer presents a lower drain load, chosen with the swing in the retune.
     - Bench swing, row drain_swing (at most 1.65 V at every corner).
   * - R17
     - Both ramps of the startup bench began with the reference's PMOS mirror fully on, so the row passed with the start-up circuit removed.
     - Blocks the start-up requirement
     - A release from the zero-current state with the supply up, read 2 us later. Without the start-up device the reference stays off at typical and at the slow corner, and starts by junction leakage within about 100 ns at ff, 125 C.
     - Row startup, with the planted start-up fault aimed at it (caught at tt and ss_cold).
   * - R18
     - The tran bench read only the register's outputs, so swapped code wiring between the register and the ladder passed.
     - Blocks the whole-circuit requirement
     - The control node is compared with the expected code's tap after reset, after the load and after two held edges.
     - Row tran_code, with the planted fault of two crossed code bits.
   * - R19
     - The bracket bench held the drains at vdd while the windings drop them, which read the table code's least ratio 0.948 where it is 0.929 (tt, 1.2 V).
     - Costs margin
     - The bracket bench and the trim search take the drain voltages from an operating point of the whole amplifier in the same deck.
     - Rows bracket_table_low and bracket_table_high, the trim search rerun.
   * - R20
     - The transient gain read 0.26 to 0.39 dB below the ac S21, and the P1dB reference level read low. The 2 ps time step put the tone, through the trapezoidal rule, at 24.31 GHz on the band's skirt.
     - Cosmetic, the P1dB read 0.8 dB optimistic
     - The p1db and swing benches step at 0.5 ps or less, with the first level held two segments.
     - The p1db bench, a section of the design failures.

Review of the geometry-based transformers
-----------------------------------------

The design signed off on the geometry-based transformers at both bounds of the device capacitance was read again by a reviewer who had no part in it, with copies of its sign-off decks rerun (Design review of the architecture, section Review of the geometry-based transformers). The inductance and coupling formulas, the pre-layout rewrite, the start-up release, the code check at the ladder, the bracket's drain voltages and the swing bench were found sound, and three faults were shown. The figures given for the fixes come from signoff sim on one point and from scratch copies of the sign-off decks with one change each. The rows named in the last column are in the models configuration. ``make signoff`` on the circuits and benches of commit b7ccc71 met every row of it (59 of 59), and the tran bench was also run at all 27 corner points with ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The model coupled the two halves of every winding by a fixed 0.4, which suits a symmetric two-turn winding but not a one-turn loop, whose halves couple weakly and with the opposite sign. Five of the six windings were one turn, so their common-mode inductance from the ends to the centre tap was 2.3 to 2.5 times too low and their common-mode Q about 5 instead of 13. With the halves and the centre-tap leads coupled as drawn, S21 and S11 stayed at 14.53 dB and -11.9 dB at tt, but drive_flags read 1 at tt and at ff, -40 C, 1.32 V on the extracted core and at ss, 125 C, 1.08 V at pre_layout=1, with vg1 crossing zero reactance near 20 to 21.4 GHz at -1.0 to -3.8 ohm.
     - Blocks common-mode stability
     - The couplings between a winding's halves and between halves of different windings follow the drawn arrangement, while the windings' whole mutual inductance is kept. Each centre tap has a 30 um lead with its own inductance, its coupling to the halves and to the other lead, and its winding's loss per um. The common-mode loss follows from the series resistance that sets the differential Q of 12, which gives the one-turn windings a common-mode Q near 13. About 56 ohm of rppd in series with each gate centre-tap feed, outside the core, damps the gate common mode and carries no signal current. Rows drive_flags and drive_flags_bound then read 0 at all 27 points in ``make signoff``, and the common-mode kick at the first gates decays by 18.9 to 20.5 dB in 2 ns at all 27 points (tran bench with ``signoff sim``). The tran bench also kicks the first gates in common mode (see the design failures).
     - Rows drive_flags and drive_flags_bound at all 27 points, kick_cc and kick_gate_cc (at most -10 dB 2 ns after the kick) at every corner, and tests/test_xfmr_geometry.py, which holds the model's couplings within 0.05 and its common-mode inductance within 15% of an independent filament sum.
   * - R22
     - The input's one-turn TopMetal1 secondary lay under the outer turn of a two-turn primary, whose voltage along that turn does not run in step with the secondary's, yet the capacitance between the windings was split 1/6, 2/3, 1/6 as if it did. The exact energy gives about three times the modelled coupling, which puts the input primary's self-resonance at 35.85 GHz, under the 36.19 GHz of row winding_srf. On its EM test the model's capacitance was about 20% low while only the self-resonance was compared, within 15%. The primary's crossover would also have needed an underpass, which was not modelled.
     - Blocks the winding self-resonance row
     - The input transformer is one turn of TopMetal2 (16 um) over one turn of TopMetal1 (6 um) on the same 140 um outline, both with their ends at the bottom and their centre taps at the top, so the two windings' voltages run in step and the split holds between them in the differential mode. No winding crosses over, so no winding has an underpass. The capacitance between the two stacked centre-tap leads is modelled, and so is that of the crossing where the inner winding's lead of the side-by-side interstage and output transformers passes under the outer winding on TopMetal1. The EM test also compares the winding capacitance implied by the self-resonance and the 2 to 3 GHz inductance, 22.9 fF in the model against 29.0 fF in the field solution (21.2% low).
     - tests/test_xfmr_em.py (winding capacitance within 32%, which follows from the 15% allowed on the self-resonance) and row winding_srf, which reads 62.6 GHz at the output primary as its lowest self-resonance and 103 GHz for the input windings. Rows s11 and s11_bound at every corner and grid point.
   * - R23
     - Only S21 and S11 were held at pre_layout=1, while the specification takes the NF from .noise on the schematic, where the kit's devices default to pre_layout=1. At ss, 125 C, 1.08 V the signed-off design gave 8.31 dB of NF on the schematic, 8.04 dB on the extracted core at pre_layout=1 and 6.93 dB on the extracted core as drawn, against the 7.5 dB limit.
     - Blocks NF
     - The noise bench puts the core's schematic, with the kit's default device wiring, in place of the extracted core in its own copy of the netlist. The noise_extracted and noise_bound benches hold the NF of the extracted core as drawn and at pre_layout=1, and sparam_bound runs the whole sparam deck at pre_layout=1. The noise was recovered by the stacked one-turn input transformer (coupling 0.69 against 0.57), about 470 ohm across the second gates, about 60 fF and 2.6 kohm across the first gates and about 16 fF across the input. In ``make signoff`` on the circuits of commit b7ccc71 the NF is at most 7.09 dB on the schematic, 6.16 dB on the extracted core and 6.77 dB at pre_layout=1 (ss, 125 C, 1.08 V), and S11 is at most -7.48 dB on the extracted core (ff, -40 C, 1.32 V) and -7.65 dB at pre_layout=1 (ss, 27 C, 1.32 V).
     - Row nf on the schematic, rows nf_extracted, nf_bound and their reference-current rows at all 27 points, and rows s12_bound, k_dd_bound, delta_dd_bound, k_cc_bound, delta_cc_bound, drive_flags_bound and iref_sparam_bound beside s21_bound and s11_bound.
   * - R24
     - A trial field solution of the interstage transformer, drawn from its geometry without centre taps or leads, gave 0.424 and 0.329 nH at 24 GHz and a coupling of 0.62 at 5 GHz, where the lumped model gave 0.481 and 0.347 nH and 0.534. Once all three transformers were drawn and solved with their six terminals (``make em``), the model read the common mode from the ends to the centre tap 3 to 4 times low, and the differential inductance 4 to 10% high at 5 GHz and 8 to 25% high at 24.125 GHz.
     - Costs margin; moves the band and the match
     - The model now carries the taps' ground return in series with both centre taps, the silicon's capacitance and conductance in series under the oxide, each terminal path as drawn, and every inductance scaled by 0.938 from the solutions (design failures, sections Common mode with an ideal ground, Substrate as a ground plane at the silicon and Inductance a few percent high). The amplifier's transformers return their taps' current on a Metal1 spine down the mirror axis, because the solutions' one-sided ring cost 1.3 dB of NF. On the agreeing model the band moved to 27.4 GHz, and cap_cmim across each tank brought it back on the solved outlines. In ``.ci/run`` on a clean clone of commit 926be55 every row of the models configuration was met: worst S21 14.88 dB, worst S11 -8.34 dB, worst NF 6.58 dB on the schematic, 5.76 dB extracted and 7.06 dB at the pessimistic bound, worst S11 at that bound -7.93 dB, drain swing 1.60 V, and the trim search kept code 3 at every corner.
     - tests/test_xfmr_em_solutions.py, which holds the model against the committed solutions at 5 and 24.125 GHz (33 of 36 comparisons met, three listed misses), and every row of the models configuration.

The new rows were run once on slips planted in a scratch copy, with ``signoff sim`` at one point each. The previous input network fails nf (8.31 dB on the schematic) and nf_bound (8.04 dB) at ss, 125 C, 1.08 V. The corrected transformer model without the centre-tap feed resistors fails drive_flags and drive_flags_bound. The rppd across the second gates written 0.7u long for 7u fails nf_extracted (9.09 dB), nf_bound (9.98 dB) and s21_bound (2.75 dB) at ss, 125 C, 1.08 V. The beta multiplier's rppd written 136u long for 13.6u sets the reference at 8.7 uA and fails every new reference-current row, nf_extracted and nf_bound at tt. The core's DC block joined to its own drain (the layout fault) fails s12_bound (-17.2 dB), k_dd_bound (-0.42) and delta_dd_bound (39.8) at tt. No slip was found that fails k_cc_bound, delta_cc_bound or kick_gate_cc: without the feed resistors the gate kick still decays by 17.6 dB in 2 ns.

Review of the field-solved transformers
---------------------------------------

The design signed off on drawn, field-solved transformers was read again by a reviewer who had no part in it, with copies of its sign-off decks rerun (Design review of the architecture, section Review of the field-solved transformers). The transformer model agreed with the solutions at the two frequencies where it was held only because two of its errors cancelled there, and four smaller faults were shown. The figures of the fixes come from the run named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The silicon under each oxide lump was a 180 um plate in series, which cut each winding's capacitance to the silicon about six-fold: the kit's octagon resonated at 38.1 GHz in the model against 22.75 GHz. Below 12 GHz every solution's inductance falls by 6 to 8% as the current crowds to the traces' edges, which the model left out, and its one series resistance gave a Q of 2.5 at 5 GHz against 3.8 to 8.2. Near 24 GHz the two errors cancelled within 3.5%. With the silicon shorted, S21 at the pessimistic bound read 6.38 dB, S11 there -6.73 dB and NF there 7.505 dB.
     - Blocks S21, S11 and NF at the pessimistic bound
     - Each winding's series branch is a ladder with sections for the crowding and the skin depth, and the oxide of each lump reaches the silicon under its own side of the axis, which reaches the surrounding ground. The constants were calibrated on the kit's octagon and the three solutions together, with scales of each transformer's own where the shared ones left a figure outside its tolerance (Design failures, section Two errors that cancelled at the band). Two loss sets: the specification's Q of 12 for every specification row, and the windings' own loss as solved. The band was retuned on the new model at both bounds (Design failures, section Band on the field-solved model).
     - tests/test_xfmr_em_solutions.py at 17 frequencies from 2 GHz up (281 of 285 comparisons met, four listed misses of the common mode near its own resonance), tests/test_xfmr_em.py on the kit's octagon, strict again, and rows s21_bound, s11_bound, nf_bound and winding_srf in ``.ci/run`` (README, section Results).
   * - R26
     - The noise row put the core's schematic in place of its extraction with no wire loads, so it read about 0.5 dB below the same core with its extracted wiring at the same device capacitance (6.58 against 7.06 dB at ss, 125 C, 1.08 V).
     - Costs the NF row's meaning
     - The noise bench adds the drawn core's extracted wiring capacitance to the schematic core, to ground and between nets, each value with the extraction's figure beside it, from spice/unavar_core_wires.sp, which ``make wires`` writes from the extraction. Only this bench includes it. At typical the NF reads 5.02 dB in ``.ci/run`` on a clean clone of commit 119a5b4.
     - Row nf at all 27 points, and tests/test_noise_benches.py, which holds the loads' placement and fails on a missing or garbled file or a net that the schematic lacks.
   * - R27
     - Two of the transformers' three 'tool:' rows were never tried: signoff's own help gives a route for inductors, a netlist of the project's own named by the cell's extracted key.
     - Costs the drawn transformers their electrical check
     - Each transformer cell names spice/unavar_xfmr_solved.sp, the lumped model at the drawn geometry with its own loss in plain numbers (``make xfmr-netlist``), and a bench on it gives row winding_inductance, each winding's inductance at 24.125 GHz against its solution within 2%. pex refuses the netlist's inductors ("lstp1 is no kit device, resistor or capacitor"), so pex and the row stay open as 'tool:' rows, and lvs still refuses the ideal elements. On the lumped model itself (signoff sim with --schematic) the row reads 0.35%.
     - signoff/pending with the messages seen, and tests/test_xfmr_solved_netlist.py, which holds the plain-number netlist to the model's impedance.
   * - R28
     - The driving-point probes at vg1 and vg2 sat behind the 56 ohm feeds, so no probe saw the gate centre taps, where tap1's series resonance kept 2.6 ohm at the pessimistic bound.
     - Costs stability margin
     - The sparam bench drives tap1 and tap2 in turn and forms each tap alone and the two in phase, which the flag rows count. The two in anti-phase, a port between taps of two stages that no element joins, flagged in all 58 runs of the sparam bench in ``.ci/run`` on a clean clone of commit 119a5b4. It reads the first stage's forward common-mode transfer from tap1 to tap2, which no element closes into a loop, so it is printed as tap_pair_flags and not counted.
     - Rows drive_flags, drive_flags_bound, drive_flags_solved and trim_drive_flags, and tests/test_rfmeasure.py.
   * - R29
     - The ground return was two inductors coupled by 1, so every run printed that the inductive system was not positive definite.
     - Cosmetic
     - Each tap's current returns from its own pin, so the two returns couple at 0.994 to 0.996 (Design failures, section Ground return coupled by one).
     - tests/test_ground_returns.py, and the run logs of ``.ci/run``, none of which holds the warning.
   * - R30
     - The committed model parameters came from commit b7ccc71, up to 3.7 dB below the transistors' S21 at typical, and no row read them.
     - Misses the model row
     - ``make model-params`` rerun on the present circuit.
     - Row model_shipped_agreement.
   * - R31
     - Documents quoted earlier circuits; the absolute maximum input used the fast corner at 125 C only, yet at 27 C drains pass 1.65 V below -20.5 dBm.
     - Misleads users
     - Restated on 5540ac5; maximum withdrawn.
     - Figures name their runs.
   * - R32
     - The interstage and output windings were 3 um apart on TopMetal2 beside traces wider than 5 um over runs above 50 um, which breaks the kit's recommended TM2.bR (5 um), and the kit's deck did not report it.
     - Breaks a kit rule
     - Windings 5.25 um apart, solved again and their trims refitted.
     - tests/test_xfmr_layout.py and the layout script's own refusal.
