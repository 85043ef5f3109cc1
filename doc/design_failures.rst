Design failures
===============

Each failure met while the first cut was designed, with its cause and its fix. Figures come from the project's benches (sparam, tran, bias and bracket) run on the schematic as the design stood at that step (with `signoff sim`, or as scratch copies of the same decks with stand-in bias and ladder blocks while those were not written yet), at typical (tt, 1.2 V, 27 C) unless the text names another point. The code-by-code K figures come from copies of the sparam deck rerun with each code in turn.

Differential instability of the first tuning
--------------------------------------------

The first transformer values, chosen for S21 and S11 alone, gave 29 dB of S21 at code 5 but a Rollett K below zero near 27 GHz at codes 3 and 4 and from code 6 up. The sg13_lv_nmos model as used here carries no gate or substrate resistance, so each neutralized stage has a maximum available gain near 23 dB at 24 GHz and little loss to spend on stability. One code step of neutralization error was then enough for oscillation.

The transformers were retuned with Rollett K over three neighbouring control voltages (0.24, 0.30 and 0.36 V) in the objective, and a 1.5 kOhm rppd was placed across the first stage's drains. S21 is now 23.1 dB and K stays above 2 from code 4 up.

Over-neutralized codes were unstable
------------------------------------

With the retuned design, codes 0 to 3 still gave K below 1 near 16 GHz at typical, and at the fast corner, -40 C and 1.32 V even the mid-scale code 4 did (K of -0.47), although the code register will reset to mid-scale at every power-up. The varactor then exceeds Cgd by 15 to 30%, and the stage sees positive feedback below its resonance, where the drain load is inductive. The bracket needs code 0 at least 15% above Cgd, so the varactor range could not be narrowed.

The fix is loss where the second stage meets its neighbours: 600 ohm of rppd across the second stage's gates and 500 ohm across its drains, with the output transformer's secondary retuned from 430 to 552 pH. A first try left code 0 at the fast corner, -40 C and 1.32 V with K of 0.89 near 32 GHz once the transformers were centred (below), and lowering the first stage's drain damping from 1.5 to 1 kOhm raised that to 2.7. S21 at typical fell from 23.1 to 17.9 dB. K now stays above 2.6 at every code at the fast and slow corners at -40 C and 1.32 V, and above 4.8 at every code at typical.

Response centred below the band
-------------------------------

With the damping in place, S21 peaked near 22.7 GHz and S11 had its minimum near 23.3 GHz, so S11 at the band edge reached -7.6 dB at the fast corner, 125 C and 1.08 V. Every transformer inductance was scaled by 0.93, which moves both up by about 0.8 GHz. The worst S11 over the 27 points improved to -9.7 dB.

Gate common-mode oscillation near 16 GHz
----------------------------------------

The first top level with its real bias mirror showed a driving-point flag at the interstage in common mode (about -3 kOhm at the zero crossing, 16.4 GHz) and a common-mode kick that did not decay. In common mode the cross-coupled varactors add to Cgd rather than cancel it, and the gate centre taps were decoupled by a lossless 3 pF, so each stage formed a tuned-gate, tuned-drain oscillator. A 50 ohm rppd in series with each centre-tap decoupling capacitor removes every flag. It carries no differential current, because the centre tap is a virtual ground for the signal.

Slow bias power-up
------------------

After a 20 ns supply ramp the gate bias reached only 0.63 V of its 0.81 V 140 ns later, so the tran bench measured 9 dB of gain on an amplifier whose small-signal S21 was 23 dB, and at the slow cold corner the reference had not started at all when the tone arrived. The reference's PMOS mirrors carried about 1400 um2 of gate at l=1u, a start-up current near 2 uA charged them, and a 10.5 kOhm rhigh into the 3 pF centre-tap capacitor added a 30 ns filter.

The mirrors now use 8.4 um fingers at l=0.35u with the same ratios (173 um2 of gate), the start-up pulls about 0.2 mA until the reference reaches 40% of its current, and the gate-bias filter is 1 kOhm into 3 pF. The gate bias settles within 1% in 34 ns at typical and 53 ns at the slow cold corner after the end of the ramp, and a project row (bias_settle, at most 100 ns) holds it.

A side effect is that the reference now leaves its zero-current state by leakage alone in most conditions, so a start-up that no longer acts is caught by the power-up time at the slow cold corner (343 ns there) rather than by a dead reference. The planted fault aims at that row.

Neutralization capacitance read from the wrong side
---------------------------------------------------

The first plan for the bracket measurement drove a gate and read the drain current. The kit's MOS capacitances are not reciprocal, so that reads the drain's charge response (about 31 fF at typical) instead of Cgd (19 fF), and every corner would have shown code 0 below Cgd. The bracket bench drives each drain and reads both gate currents instead.

Gain devices in the kit's RF mode
---------------------------------

The first cut simulated its gain transistors in the kit's plain MOS mode, which has almost no gate resistance at 24 GHz. The kit's RF mode of the same device (rfmode=1) adds gate resistance, non-quasi-static charge, a substrate network and gate-edge capacitance, and signoff's extraction gives it to every transistor that carries the signal. One gain transistor's unilateral gain at 24.125 GHz is 20.6 dB in the plain mode and 14.8 dB in RF mode written finger by finger (ng=1 with m fingers), against 5.8 dB as one 24-finger instance, whose gate resistance carries the mode's fixed 40 ohm offset once.

The gain pairs and the varactors are now simulated in RF mode finger by finger, as the extraction simulates them, and every other MOS stays in the plain mode. With nothing else changed the sparam bench gave 7.5 dB of S21 at typical and code 5 (schematic), against 17.9 dB in the plain mode. The two sections below give the retuning that followed.

Band moved down by the RF mode's gate charge
--------------------------------------------

Finger by finger, the RF mode gives each finger the gate charge of a one-finger device, so the transformers tuned for the plain mode resonated well below the band. At typical and code 5 the S21 peak (13.1 dB) sat at 19.6 GHz, S21 at 24.125 GHz was 7.5 dB and S11 in the band was -3.9 dB (sparam bench, schematic). Over the three corners and nine supply and temperature points the s11 row was missed everywhere (-3.4 dB at worst, at ff, 125 C and 1.32 V), and the s21 row was missed at the slow corner (4.0 dB at 125 C and 1.08 V).

The six inductances were retuned by a search on scratch copies of the sparam and noise decks. The search maximized S21 at the slow corner (125 C, 1.08 V) and at typical, held the in-band S11 below -10.5 dB at five corner points, the NF at ss, 125 C and 1.08 V below 6.5 dB and Rollett K at code 0 above 1.8, and kept the S21 peak at typical within 70 MHz of 24.125 GHz. The damping and varactor changes of the next section were in place during the search.

.. list-table::
   :header-rows: 1

   * - transformer
     - primary before
     - primary now
     - secondary before
     - secondary now
   * - input
     - 260 pH
     - 223 pH
     - 947 pH
     - 632 pH
   * - interstage
     - 1811 pH
     - 2319 pH
     - 2325 pH
     - 1531 pH
   * - output
     - 1191 pH
     - 902 pH
     - 513 pH
     - 316 pH

At typical and code 5 the S21 peak is now at 24.1 GHz, S21 is 18.1 dB and S11 is -15.4 dB (sparam bench, schematic). At code 5 over all 27 points the worst S21 is 14.1 dB and the worst NF 6.1 dB (noise bench), both at ss, 125 C and 1.08 V, and the worst S11 is -11.0 dB at ss, -40 C and 1.08 V.

Code 0 unstable without the damping
-----------------------------------

The damping resistors (1 kOhm across the first drains, 600 ohm across the second gates and 500 ohm across the second drains) were sized when each stage had about 20 dB of unilateral gain to spend. In RF mode, with every inductance at 0.66 of its old value, they cost 4.8 dB of S21 at typical (11.3 against 16.1 dB, schematic), and the slow corner kept only 7.7 dB at 125 C and 1.08 V.

Without them the over-neutralized end of the control range oscillated. With the control node held at 0 V (code 0), K fell to -0.36 near 17.5 GHz at ff, -40 C and 1.32 V, and to 0.54 near 17 GHz at typical. These runs were scratch copies of the sparam deck with the ladder output replaced by a voltage source, so that the whole range from 0 to 1.1 V could be swept whatever the ladder's taps. Nine varactor fingers put code 0 from 28 to 40% above Cgd, and below its resonance, where the drain load is inductive, that much negative feedback capacitance gives each stage a negative input conductance. Keeping the first two resistors alone left K at 0.90 and cost 1.3 dB.

The damping resistors were removed and the varactor was cut from nine fingers to eight. The bracket bench then gives at least 1.17 times Cgd at code 0 and at most 0.69 times at code 7 over all 27 points, so both ends stay 15% clear of Cgd. After the retune above, K over the control range from 0 to 1.1 V in eleven steps is at least 2.18 at all 27 points (ff, -40 C, 1.32 V, near 11.6 GHz, at the under-neutralized end), and code by code with the ladder it is at least 2.28 (ff, code 0). The common-mode K stays above 400 and no driving-point flag appears at any code.

Control taps that did not follow the varactor
---------------------------------------------

The first control ladder made taps 1 to 6 from the reference current, a long-channel constant-gm current, dropped across six equal rppd steps of about 60 mV, with tap 0 at ground and tap 7 at the gate-bias replica. The varactor's capacitance changes mostly where the gate bias less the control is near the varactor's own threshold (0.18 to 0.42 V of control at typical), and that point moves with temperature and process while the taps did not. With the bracket bench swept over all eight codes on the schematic, codes 0 to 3 spanned only 1.30 to 1.22 of Cgd, tap 7 sat 0.46 V above tap 6 (0.823 V against 0.365 V at tt, 27 C), a step of 0.27 of Cgd at ss, -40 C, and the ratio at code 5 fell from 1.149 at ss, -40 C to 1.013 at ss, 125 C (1.103 to 0.955 at ff), about one code step.

The taps now come from a threshold replica. A source follower of five of the varactor's own fingers (2 um by 0.13 um, body at ground) has its gate on tap 7 and its source on tap 4, which therefore sits at the gate bias less the varactor's threshold with the body effect included, where the varactor is half-way in capacitance. Below tap 4 the string divides tap 4 to ground, because the taps that are even in capacitance stay within about 2% of fixed fractions of that centre from -40 to 125 C at every process corner. Above tap 4 an eighth of the reference current sets the two steps to taps 5 and 6. A half copy of the reference current drawn from tap 4 makes the follower's current follow the reference, so that its gate-source voltage drifts with temperature as the varactor's threshold does. The steps are even in capacitance at typical and stay even for a varactor of 7 to 14 fingers, since the transition voltage does not depend on the finger count.

A step from code 0 to code 7 then took 130 ns to settle within 1 mV at ss, 1.08 V, -40 C. The transmission gates on the path to tap 7 conduct weakly there, because their PMOS sit near 0.8 V with the body at the supply, and the replica's current had to charge the 1 pF output bypass as well as the varactor nodes. Those three PMOS were widened from 8 to 24 um and the bypass reduced to 0.5 pF, which the control nodes do not need at 24 GHz behind their 22 kOhm feeds.

The bracket bench gives the ratio of the varactor through its block to Cgd below (schematic, mean over both stages and sides, 1.2 V).

======== ====== ===== ===== ===== ===== ===== ===== ===== =====
corner   temp   code0 code1 code2 code3 code4 code5 code6 code7
======== ====== ===== ===== ===== ===== ===== ===== ===== =====
tt       -40 C  1.349 1.268 1.183 1.091 0.998 0.914 0.828 0.738
tt       27 C   1.341 1.253 1.165 1.073 0.983 0.898 0.814 0.734
tt       125 C  1.331 1.246 1.162 1.076 0.990 0.896 0.802 0.726
ss       -40 C  1.370 1.287 1.200 1.103 1.004 0.919 0.831 0.743
ss       27 C   1.362 1.272 1.181 1.084 0.990 0.903 0.819 0.739
ss       125 C  1.356 1.268 1.180 1.089 0.998 0.903 0.810 0.734
ff       -40 C  1.331 1.258 1.183 1.100 1.012 0.925 0.828 0.733
ff       27 C   1.321 1.242 1.164 1.081 0.996 0.907 0.813 0.728
ff       125 C  1.307 1.230 1.156 1.079 0.998 0.902 0.797 0.717
======== ====== ===== ===== ===== ===== ===== ===== ===== =====

A code step is now about 0.085 of Cgd, and the ratio at code 4 moves by at most 0.016 from -40 to 125 C at any corner. Over the nine supply and temperature points code 4 stays within 0.975 to 1.007 at tt, 0.982 to 1.012 at ss and 0.985 to 1.024 at ff. Code 5, the table code until the trim search runs, lies at 0.896 to 0.927. The control nodes sit within 0.04 mV of their tap at ff, 125 C (control bench), the step from code 0 to 7 settles in 94 ns at ss, 1.08 V, -40 C and in 60 ns at tt (ladder bench), and the ladder draws 214 uA from the supply at tt, 27 C (127 uA at ss, 1.08 V, -40 C, 363 uA at ff, 1.32 V, 125 C) besides the 51 uA reference current at its input.

Band moved up on the extracted core
-----------------------------------

Once the core was drawn and extracted, the transformer values found on the RF-mode schematic left S11 at -2.7 dB in the band and the S21 peak at 26.3 GHz at typical (sparam bench, extracted core, code 4). Signoff's extraction gives every gain and varactor finger pre_layout=0, and the kit's model then drops its own estimate of overlap and fringe capacitance, which the extraction is expected to supply. The extraction supplies only the drawn wiring. Cgd of a first-stage gain transistor fell from 24.9 to 17.3 fF (bracket bench), the gate and drain capacitances fell with it, and the drawn wiring added 34 fF from each drain and 9.5 fF from each gate to vss, against the 8 and 6 fF of the estimated wire loads that the schematic carried. The varactor has the gain transistor's finger geometry and lost its fringe estimate too, so the bracket survived (1.27 at code 0 and 0.64 at code 7 at typical), but the code nearest to Cgd moved from 4 to 3.

The six inductances were searched again on the extracted core, on scratch copies of the sparam and noise decks, for the largest least margin of S21 at typical and at ss, 125 C, 1.08 V, the in-band S11 at six corner points, the NF at ss, 125 C, 1.08 V and Rollett K at code 0 at typical and at ff, -40 C, 1.32 V. The values in the top level are the result. With the table code of the moment (4) the sparam and noise benches on the extracted core then gave at least 13.6 dB of S21 (ss, -40 C, 1.08 V), at most -14.3 dB of S11 and at most 5.3 dB of NF (ss, 125 C, 1.08 V) over all 27 points, with K_dd of at least 18.

Trim search stopped by the memory limit
---------------------------------------

The first trim search over the three process corners on the extracted core was stopped when the machine ran out of memory and killed an ngspice run. Each run of the sparam bench held about 1.5 GB and each run of the bracket bench about 2.9 GB, because every AC plot of the driving-point and bracket loops kept every node of the extracted core (about 90 MB a plot) and each reset of the bracket bench held another copy of the circuit. The trim search runs up to 24 of them at once. Both benches now switch their sources with alter instead of a parameter and a reset, and save only the nodes and branches that they read, which gives the same figures to the last digit at 0.22 GB and 0.04 GB a run.

Power-up stalled at the slow cold corner
----------------------------------------

The first sign-off run on the extracted core stopped the startup, tran and bias benches at ss, 1.08 V, -40 C after 30 minutes without a result, and the tran and p1db benches took 15 and 28 minutes at typical. On a copy of the startup deck, 40 ns of the 100 ns supply ramp took 2 s and 50 ns did not finish in 300 s. The stall came with the varactors in the kit's RF mode: with them in the plain mode the same 50 ns took 1 s, and the schematic core, whose varactors are one RF-mode instance with m copies, needed 55,000 time points for it. The gear integration that the first cut had chosen against 'timestep too small' was the cause. With trapezoidal integration and the same reltol of 1e-4 the 50 ns took 2.6 s, the whole startup deck at that corner 24 s, and the tran deck at typical 451 s instead of 938 s. Every configuration now integrates with the trapezoidal method. The AC, noise and operating-point benches do not depend on it.

The bias bench's 10 us supply ramp carried a second copy of the extracted core and still had not finished after 15 minutes with trapezoidal integration. The startup bench already powers the whole amplifier up with a 10 us ramp and holds its reference current, so the bias bench now keeps the 20 ns ramp alone, for the gate-bias settling and its reference current.

Cold power-up held the step below 1 ps
--------------------------------------

After the change to trapezoidal integration the bias bench still took 918 s at ss, 1.08 V, -40 C in the sign-off run of commit abce120, against 10 s at tt. Its power-up wrote 60,000 time points in the first 40 ns at that corner and 1,100 in the whole run at tt. A copy of the deck that wrote every vector from 8 to 8.05 ns showed the cause: the non-quasi-static spline charges of the RF-mode gain and varactor fingers rang at about 1e-15 C while the devices were cold and off, and the charge tolerance of 1e-14 C held the step near 0.4 ps. A 0.5 ohm resistor in series with the drain supply and xmu of 0.4 changed nothing, and gear integration had not finished after 7 minutes. The bias and tran decks now set the charge tolerance to 1e-12 C. The bias bench then runs in 11 s at that corner, and its settling time moved from 53.10 to 53.15 ns. An option changed between a stop and a resume of the same transient had no effect, so the tolerance holds for the whole run.

Tran bench time and tone level
------------------------------

With a maximum step of 2 ps over its 162 ns the tran bench took 992 s at tt and 1281 s at ss, -40 C in the same run, against the plan's 3 minutes a corner. With the step left to the truncation error it took 70 s at tt, but a -40 dBm tone then read 0.13 dB low at tt and 0.54 dB low at ss, 1.08 V, -40 C against a 2 ps step (13.64 against 14.18 dB), because the tolerances scale with node voltages near the supply while the tone is a few millivolts. A step forced to 2 ps by breakpoints during the tone alone read 0.15 dB high. The tone is now -30 dBm, which lies at least 12 dB below the input P1dB at every process corner (p1db bench) and gives a gain within 0.06 dB of the -40 dBm gain with a 2 ps step. It reads 14.243 dB at ss, -40 C against 14.242 dB from the p1db bench's 2 ps step at the same level. With the code register added and the kicks moved to 210 ns, each corner takes 154 to 167 s with the three corners running at once.

P1dB bench time
---------------

Ten transients of 5 ns each took 1547 s at tt, while the gain at -11 dBm settles within 0.03 dB by 0.5 ns after a cold start. The ten levels are now steps of one 8.3 ns transient, 20 cycles each, read over the last 12 cycles of each step, and the bench takes 167 s. The input P1dB at tt moved from -14.96 to -15.10 dBm with the new level spacing. The first stepped run put -3 dBm in place of -10 dBm at the last level, because the B-source pwl function carries its last slope on past its last point. The last level is now written twice.

Transient gain at small input levels
------------------------------------

The first stepped transient of the model bench began at -35 dBm of input, to give the compression curve a small-signal reference. On a scratch copy of the bench's deck (extracted core, typical, code 3, ten steps of 0.7 ns) that step read 17.85 dB and 130.0 degrees at typical, while the next step at -24 dBm read 17.90 dB and 135.6 degrees, and the bench's ac run gave 18.20 dB and 135.2 degrees at the same point. The cause was not isolated. ngspice scales its tolerances with the node voltages, most of which sit near the supply, so a tone of a few millivolts has the loosest relative tolerance of all the steps. The lowest step now puts the small-signal output at -6 dBm (about -24 dBm of input at typical), the small-signal gain of the compression curve comes from the Rapp fit rather than from the lowest step, and the model's linear gain comes from the ac run. The fitted gain still lies about 0.2 dB below the ac run's S21, with tmax of 2 ps and of 0.1 ps alike, so the saturated output power in the parameter file is moved by that difference to keep the transistors' input P1dB.

Parameter reader in Icarus
--------------------------

The model's first parameter reader split each line into an array of strings with $sscanf. Icarus 13 compiles that but cannot write into an array element of type string: the run printed ``set_word(vvp_vector4_t) not implemented for 17vvp_darray_string`` and left every field empty, so the first line failed its format check. The reader now scans into separate string variables. A local variable named ``table`` failed to compile for the same version, because Icarus keeps the Verilog-1995 keyword of user-defined primitives in SystemVerilog mode.

Compression sweep stopped by its time-out
-----------------------------------------

The first run of ``make compression`` with three ngspice runs at a time was stopped by signoff after 30 minutes, its default time-out for a bench, with 52 of the 72 transients done. The compression configuration now gives its bench 120 minutes.

Flow density rules
------------------

The stock flow's own DRC step reported 15 errors on the routed code register, all of them chip-wide density rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). The stock flow has no step that fills Activ or GatPoly, so a block of this size cannot meet them on its own. The flow script runs the kit's minimal deck again with density rules off, and the flow bench counts its errors with the router's DRC and antenna counts. Density is left to the chip's fill, and no density check is made on the register.

Carriage returns in the logic bench's cases
-------------------------------------------

The first logic testbench dropped the first letter of every case name, because Icarus reads the escape sequence for a carriage return in a string literal as a plain letter r, so the code that trimmed whitespace removed it. The testbench now compares whitespace by character code.

Windings that the kit cannot make
---------------------------------

The transformers were first free inductances with fixed 6 fF to ground and 4 fF between windings, whatever their size. The interstage windings came out at 3.34 nH and 1.96 nH and the output primary at 1.12 nH. The kit's own openEMS solution of a 2 nH octagon on TopMetal2 (two turns of 12 um, 254 um across) has 1.69 nH and resonates near 22.7 GHz, about 29 fF across its port, so a 3.34 nH winding drawn in this stack would resonate near 15 GHz. With each winding's capacitance scaled from that solution, the signed-off design gave -7.3 dB of S21 at typical (design review, R14).

The transformer model now takes each winding's turns, outer size, trace width and space and its place in the stack, and computes its inductance, coupling and capacitances from them (see the datasheet's matching network). Built as the octagon of the EM solution and driven alone (the deck of tests/test_xfmr_em.py, run by hand on commit eb2f0c6 with the same model), it gives 1.807 to 1.822 nH at 2 to 3 GHz against 1.683 to 1.692 nH from the fixture's port voltage and current (7.4 to 7.7% high, the current-sheet expression's own error plus the solution's feed lines, which the model leaves out), and a self-resonance of 24.64 GHz against 22.75 GHz (8.3% high). Both lie within the 10% and 15% that the comparison asks. At 24 GHz the windings that keep their self-resonance above 36 GHz are one turn of 150 to 300 um, a few hundred pH to about 0.8 nH, so the tanks take more capacitance than the bare devices give.

Band centred on the extracted bound
-----------------------------------

The extraction gives every gain and varactor finger pre_layout=0, which drops the kit's own estimate of contact and first-metal capacitance. With the kit's estimate (pre_layout=1) on the same extracted netlist, the signed-off design gave 5.5 dB of S21 at typical and 2.1 dB at ss, -40 C, 1.08 V, S11 near -5.4 dB, and its S21 peak moved from 22.3 to 19.2 GHz (sparam_bound bench on the old transformers). The band had been centred on the optimistic bound, with 24.125 GHz on its upper skirt.

The transformer geometries, one tuning capacitor and one damping resistor were searched together on scratch copies of the extracted core at both bounds, at five corner points each (tt, 27 C, 1.2 V; ss and ff at -40 and 125 C and 1.08 or 1.32 V). The core was reduced to its eight-port admittance from an ngspice S-parameter run at each point and bound, and the matching network was solved around it from the same equations as the transformer model. The search held the mean of the two bounds' S21 peaks within 1 GHz of 24.125 GHz, the in-band S11 below -10 dB, S21 above 10 dB, the second drains' small-signal swing at -22 dBm and every winding's self-resonance alone above 40 GHz. It chose a 2:1 stacked input transformer with 58 fF across the first gates, loosely coupled side-by-side windings for the interstage and output (k near 0.55 and 0.59, so the tanks stagger), and about 310 ohm across the second gates. The S21 peaks now lie near 25.9 GHz on the extracted bound and 23.1 GHz on the pre-layout bound at typical, 1.2 V and 27 C (sparam and sparam_bound benches in ``make signoff`` on commit 3288b19, which gave the results in the README).

Input match at the fast corner's capacitors
-------------------------------------------

The search took the capacitor across the first gates as a fixed 55 fF. The fast corner carries the kit's best-case capacitors, which take 10% off cap_cmim, and the sparam bench then read -8.07 dB of S11 at ff, -40 C, 1.32 V, against -10.4 dB in the search. The slow corner, with 10% more, kept its margin. The capacitor was raised to about 58 fF, which balanced the two ends: -9.33 dB at ff, -40 C, 1.32 V on the extracted bound and -9.50 dB at ss, 27 C, 1.2 V on the pre-layout bound (scratch copies of the sparam deck at those points).

Start-up row blind to the start-up circuit
------------------------------------------

Both supply ramps of the startup bench began from all nodes at 0 V, which turns the reference's PMOS mirror fully on while the supply rises, so the row printed the same current with the start-up device removed. The bench now also releases the reference from its zero-current state (supply up, the mirror's gate at vdd, the diode and resistor nodes at 0 V) and reads the current 2 us later, and the startup row takes the least of the two ramps and the release. Without the start-up device the reference stays near 0.2 nA at typical and below 0.1 pA at ss, -40 C. At ff, 125 C junction leakage alone starts it within about 100 ns, so the planted fault is caught at the typical and slow corners only.

Code read before the control node settled
-----------------------------------------

The tran bench's code row read only the register's outputs, so swapped or open code wiring between the register and the ladder passed. At the old reads (55 and 70 ns) the control node had not yet settled to within 10 mV of its tap (16 mV off tap 4 at 55 ns, typical). The load now comes at the 120 ns clock edge, and each code is checked on the register and as the control node at that code's tap within 10 mV, after reset, after the load and after two held edges. At typical the control node lies 0.049, 0.139 and 0.0013 mV from its tap at the three reads.

Transient gain below the ac S21
-------------------------------

On the design before the transformer rebuild the transient gain at -30 dBm read 17.94 dB at typical against an ac S21 of 18.20 dB. Copies of the p1db deck, each with one change, showed two causes. The trapezoidal rule answers a tone at f as the circuit does at tan(pi f h)/(pi h), so the 2 ps step that the deck allowed put the tone at 24.31 GHz, on the band's upper skirt: 17.877 dB at -40 dBm, against 18.152 dB with a 0.5 ps step and 18.166 dB with 0.25 ps. The rest is the amplifier's own gain at that level: with a 0.25 ps step it read 18.197, 18.166, 18.116, 18.030 and 17.941 dB at -50, -40, -35, -30 and -25 dBm. The charge tolerance of 1e-12 C, the read-out window, the terminations and the RF mode's non-quasi-static charge each moved the gap by 0.005 dB or less.

The p1db and swing benches now step at 0.5 ps or less, and the p1db bench holds its first level for two segments. The input P1dB at typical on the old transformers moved from -15.10 to -15.89 dBm. The tran bench keeps its free step and reads about 0.09 dB low for the same reason, which its 7 dB rows leave far behind.

Bracket drains at the supply
----------------------------

The bracket bench held the core's drains at vdd, but the windings drop them below the supply (1.081 V at stage 1 and 1.152 V at stage 2 at typical and 1.2 V with the old transformers). The table code's least ratio at typical was then 0.948 and should have been 0.929. The bench now takes the drain voltages from an operating point of the whole amplifier in the same deck, and the trim search shares that deck. The amplifier beside the core tripled the default solver's time, so the bench solves with KLU, which gives the same ratios within 2e-8.

Common mode of the one-turn windings
------------------------------------

The transformer model coupled the two halves of every winding by a fixed 0.4, the figure of a symmetric two-turn winding. The halves of a one-turn loop couple weakly and with the opposite sign, so five of the six windings carried too little common-mode inductance and too low a common-mode Q (design review, R21). The model now takes the coupling between a winding's halves and between halves of different windings from Neumann's integral between half circles at each turn's radius, weighted by the arc that meets each angle difference and summed by eight-point Gauss-Legendre, with Maxwell's formula for whole loops. The windings' whole mutual inductance is kept, and only its split between the sides follows the arcs. Each centre tap has a straight 30 um lead with Grover's bar inductance and its winding's loss per um.

An independent filament sum (flow/em/filaments.py, 6 by 2 filaments a trace) is compared with the model in ngspice by tests/test_xfmr_geometry.py, and all 27 comparisons pass. At the pins the interstage primary's halves couple at -0.108 in the model against -0.121 in the filament sum, and the interstage primary's common-mode inductance is 149.5 against 138.2 pH. The differential inductance is printed only, since the model's current-sheet expression reads it 7 to 13% above the filament sum.

With the couplings as drawn, a scratch copy of the sparam deck on the signed-off circuit kept S21 and S11 at 14.53 dB and -11.9 dB at tt, but drive_flags read 1 at tt and at ff, -40 C, 1.32 V on the extracted core and at ss, 125 C, 1.08 V at pre_layout=1. The flag lay at vg1 near 20 to 21.4 GHz with -1.0 to -3.8 ohm, where the centre-tap leads and the halves' own coupling tune the gate common mode. About 56 ohm of rppd in series with each gate centre-tap feed, outside the core (xrt1 and xrt2), damps that mode, and since the tap carries no signal current the differential figures do not see it. The driving-point flags then read 0 at all 27 points at both bounds in ``make signoff`` on the circuits of commit b7ccc71. The tran bench now also kicks the first gates in common mode, and row kick_gate_cc holds the decay 2 ns later at -10 dB or less. On a copy of the tran deck at tt without the two feed resistors that kick still decayed by 17.6 dB (19.7 dB with them), so the driving-point rows, not the kick, catch the missing resistors. A copy without the resistors and without the core's damping of the centre-tap decoupling did not finish its transient in 38 minutes, against about 4 minutes for the deck as it is, and gave no figure.

User function in a conditional parameter
----------------------------------------

ngspice 45 did not expand a user function (.func) inside the first branch of a conditional expression in a .param, and stopped with ``Undefined parameter``. The model therefore selects between its one-turn and two-turn expressions arithmetically, weighting them by (2 - turns) and (turns - 1), which holds for windings of one or two turns.

Centre-tap lead taken as uncoupled
----------------------------------

The first lead model left out the lead's coupling to its own winding and to the other winding's lead, on the argument that the lead meets the winding at right angles. The filament sum found about 5 pH to each half and 6 to 8 pH between the two leads, because the lead runs parallel to parts of the sides. The lead's mutual inductance with each half is now in closed form, since Neumann's integral over a half circle gives 2 min(1, r/y) at each point y of a radial lead, and the two leads' mutual inductance comes from Grover's formula for parallel filaments.

Noise figure at the pessimistic bound
-------------------------------------

The noise figure was held only on the extracted core as drawn, while the specification takes it from .noise on the schematic, where the kit's devices default to pre_layout=1 (design review, R23). On the signed-off design at ss, 125 C, 1.08 V the NF was 8.31 dB on the schematic, 8.04 dB on the extracted core at pre_layout=1 and 6.93 dB on the extracted core as drawn, against the 7.5 dB limit. A noise breakdown at pre_layout=1 at that point put about 46% of the circuit's noise in the first gain pair, 16% in the 310 ohm rppd across the second gates, 16% in the input secondary's loss and 17% in the second gain pair.

Searches on scratch copies of the sign-off decks at six corner points and both bounds tried the following in turn. More first-stage current alone, from 21 to 35 mirror fingers, moved the NF at pre_layout=1 from 8.04 to 7.90 dB. A larger rppd across the second gates, from 310 to about 690 ohm, moved it to 7.55 dB with S11 unchanged. The stacked one-turn input alone gave 5.9 to 7.0 dB at that point but an S11 of only -6 to -7.6 dB over both bounds (next section). A shunt capacitor at the primary and a 2.6 kohm rppd across the first gates then widened the match.

The design now has the stacked one-turn input transformer (coupling 0.69 against 0.57), about 470 ohm across the second gates, about 60 fF and 2.6 kohm across the first gates and about 16 fF across the input. With the first stage's current back at its first value (next section), ``make signoff`` on the circuits of commit b7ccc71 gave at most 7.09 dB of NF on the schematic, 6.16 dB on the extracted core and 6.77 dB at pre_layout=1, all at ss, 125 C, 1.08 V, and S11 at most -7.48 dB on the extracted core and -7.65 dB at pre_layout=1. The margins of NF and S11 are thin, 0.4 and 0.5 dB.

The planted fault aimed at row model_s21 gave the input windings each other's geometry, which no longer applies to a transformer whose windings share one outline. A slip of the decimal point in the first gates' tuning capacitor (63u on a side for 6.3u) was tried first. It put the input tank far below the band, S21 fell to about -8 dB, and the model bench then stopped because the model's gain never compressed by 1 dB within its levels, so the row gave no value and signoff did not count the fault as caught. The fault is now a slip of the decimal point in the rppd across the second gates (0.7u long for 7u, about 47 ohm for 470 ohm), which leaves S21 near 7 dB at typical and 3 dB at ss, 1.08 V, -40 C and keeps the model bench running.

First-stage current against the shared control
-----------------------------------------------

The first searches also raised the first stage's mirror from 21 to 35 fingers, about 8.7 mA in each first gain transistor at typical. The trim search on that design (``make trim``) found no code that held the neutralization ratio within 0.9 to 1.1 in both stages: at the typical corner, code 3 gave 0.93 to 1.15 of Cgd, code 4 a lowest margin of -0.56 dB, and every code's least margin was negative at every corner. The two stages share one control voltage, and the denser first stage's Cgd no longer matched the second stage's at the same code. The current bought only 0.1 to 0.15 dB of NF at the pessimistic bound, so the first stage went back to 21 fingers, the same current density as the second stage, and the rerun trim search kept code 3 at every corner with a least margin of 0.30 to 0.39 dB.

Stacked input matched at one bound only
---------------------------------------

The stacked one-turn input first matched at one bound of the device capacitance only, and S11 came near -5 dB at the other. The input tank's resonance moved by about 8% between the bounds, with its peak at tt near 24.6 GHz at pre_layout=0 and near 22.7 GHz at pre_layout=1. A shunt capacitor at the primary (about 16 fF across the input) and the 2.6 kohm rppd across the first gates widened the match, at a cost of about 0.5 dB of NF.

Start-up stall on the corrected transformer model
--------------------------------------------------

With the halves and centre-tap leads coupled as drawn, the startup bench's first transient at ss, 1.08 V, -40 C made no progress in 25 minutes of the first ``make signoff`` on the changed design, while tt and ff finished in about a minute. A copy of that run with the previous transformer model finished in under a minute, and so did a copy with the charge tolerance raised from 1e-14 to 1e-12 C, which the bias and tran benches already set for the same cold RF-mode charges. Both copies gave the same reference current after the release from the zero-current state (30.43 uA). The startup bench now sets the charge tolerance to 1e-12 C as well.


Ground ring slit between the ends' ports
-----------------------------------------

The first field solutions of the drawn transformers referred all six ports to a Metal1 ring slit on the mirror axis below the windings, so that the ring stayed symmetric. The slit lay between the two ends' ports, and the differential current had to return round the whole ring: the input primary read 0.66 nH with a Q of 1.4 at 5 GHz, where the winding alone is near 0.25 nH. The slit now sits at the middle of the ring's left side, and both ends' ports meet the ring's bottom bar a few tens of um apart. The ring's slit is then off the axis, so the columns of p2 and s2 that are taken from p1 and s1 by mirror symmetry carry the small asymmetry of the ring's path between the two ends' contacts.

Six driven ports a solution
---------------------------

With each of the six ports driven in turn, Palace's adaptive sweep took about 8 to 11 minutes an excitation on four processes, near an hour a transformer. Each transformer is mirror-symmetric about its vertical axis, so only p1, pct, s1 and sct are driven, the p2 and s2 ports are loaded but not driven, and their columns come from p1's and s1's with the two ends of each winding exchanged (flow/em/solve.py). A solution then takes about 25 minutes.

Current-sheet inductance of one-turn windings
----------------------------------------------

The model took each winding's inductance from the current-sheet expression for planar spirals, which for these one-turn windings read 7 to 13% above a filament sum with the current spread evenly, and about 20% above a trial field solution of the interstage transformer (0.395 against 0.483 nH for the primary at 5 GHz). At the band the current keeps to the traces' edges, and a filament sum in which each trace's filaments share its current in the inductive limit came within 3% of that trial solution. The model now takes each trace as its two halves, each a loop at its half's current centroid with the half-strip's geometric mean distance, and eliminates the circulation between the halves. A first form of it, with the loops at the traces' very edges, read the secondaries' inductance 8 to 10% high and the stacked input's coupling 0.09 low against the same filament sum, and was replaced.

With the new model the typical S21 peak moved from 26.0 to 28.3 GHz and S11 at 24.125 GHz rose to -3.3 dB. Tuning it back with cap_cmim across the first drains, the second gates and the second drains, and more capacitance across the input and the first gates, held S21 and S11 at typical but lowered every tank's impedance: the NF at ss, 125 C, 1.08 V went to 7.90 dB on the schematic and 7.92 dB at the pessimistic bound. The windings were enlarged instead, so that each keeps about its former inductance.

Common mode with an ideal ground
--------------------------------

Against the field solutions the model read every winding's common-mode inductance, from the ends to the centre tap, 3 to 4 times low (0.093 against 0.349 nH for the input primary at 5 GHz). In the solutions the tap's current returns to the ends' ports round the right side of the ground ring, about 0.4 to 0.6 nH of return path, while the model's centre taps met an ideal ground. The model now carries the return in series with both taps, one conductor for both, with its self-inductance and its mutual inductance with each half and each lead from a filament sum over the drawn path (flow/em/ground.py, ``make ground``). With the solutions' ring in that place it reads the common mode 4 to 12% high.

The ring returns the current along one side only, so its mutual inductance with a winding's two halves differs (-80 against +13 pH for the input secondary), and common-mode current in the taps induces a differential voltage. With that ring on all three transformers, ``make typical`` gave 6.36 dB of NF against 5.06 dB with the input transformer's ring taken out (resized outlines, before the retune below): the 56 ohm gate-tap feed's noise reached the first gates in the differential mode. The amplifier's transformers now return their taps' current on a Metal1 spine down the mirror axis, from the taps' leads to the ends, whose mutual inductances with the two halves are equal and opposite. The ring stays in the field solver's copy only, and the comparison with the solutions puts the ring's figures in the model.

Substrate as a ground plane at the silicon
------------------------------------------

The model took each winding's capacitance to a ground at the silicon's surface, so its inductance rose 5 to 17% from 5 to 24.125 GHz, against 1 to 2% in the solutions, and it read the inductance at the band 8 to 25% high. The kit's silicon (2 S/m) relaxes near 3 GHz, and above that the field runs through it as a dielectric to the grounded back of the die, 180 um down. Each lump of the oxide's capacitance now sees the silicon's capacitance and conductance in series (Yue and Wong, "Physical modeling of spiral inductors on silicon", 2000), over each trace's width and the oxide's height on either side. The inductance then rises 1 to 3% toward the band.

Inductance a few percent high
-----------------------------

With the ground return and the silicon in place, the model still read 4 to 9% more differential inductance than the solutions at 5 GHz. A filament sum of the interstage in the inductive limit falls by 5% from 6 by 2 to 24 by 4 filaments a trace, which accounts for most of it, and the half-loop expressions had been checked against the 6 by 2 sum. No expression was found for the rest, so every inductance of the model is scaled by 0.938, the mean ratio of the solutions' differential inductance at 5 GHz to the model's over the six windings. Every differential inductance then lies within 4% of its solution at both frequencies, every common mode within 11%, and every coupling within 0.03 but the output's at 5 GHz (0.662 against 0.622).

Band above 24 GHz on the agreeing model
---------------------------------------

On the agreeing model the typical S21 peak moved to 27.4 GHz, with 12.6 dB of S21 and -5.8 dB of S11 at 24.125 GHz (``signoff sim`` on the sparam bench at tt, 1.2 V, 27 C), because the model's windings had lost both inductance at the band and capacitance to the silicon. Enlarging the outlines by 8 to 15% brought the inductance back, but drawn outlines that the field solutions no longer described. The solved outlines were kept, and cap_cmim of about 18 fF across the first drains, the second gates, the second drains and the output, with about 22 fF across the input and 66 fF across the first gates, brought the peak back to 24.0 GHz with 18.9 dB of S21, -11.5 dB of S11 and 4.82 dB of NF at typical. At ss, 1.08 V, 125 C the NF reads 6.58 dB on the schematic and 7.06 dB at the pessimistic bound (``signoff sim`` at that point).

Kit octagon's self-resonance on the silicon in series
-----------------------------------------------------

With the silicon's capacitance in series under the oxide, the model of the kit's two-turn 2 nH octagon resonated at 38.1 GHz against 22.75 GHz in the kit's openEMS solution. The one-turn transformers' solutions pointed the same way. The model then had too little capacitance to the silicon, while a surface ground had given too much. The section Two errors that cancelled at the band gives the fix.

Two errors that cancelled at the band
-------------------------------------

The model held to the field solutions at 5 and 24.125 GHz agreed there only because two errors cancelled. Its silicon plate in series under every oxide lump cut each winding's capacitance about six-fold, and its one series resistance left out the current crowding below 12 GHz, which lowers the inductance by 6 to 8% and raises the resistance. The solutions of the drawn windings were made again by ``make em`` (Palace through gds2palace, two solutions side by side on four processes each, 50 to 60 minutes a transformer), now tabulated at 17 frequencies from 2 to 80 GHz, and they show both errors over the whole sweep.

Each winding's series branch is now a ladder: the band's inductance with the trace's dc resistance, then a section for the crowding (the inductance that the filled trace adds over the edge currents, across a resistance in proportion to the dc one) and a section for the skin depth. The oxide of every lump reaches the silicon under its own side of the axis, which reaches the surrounding ground. A direct path through the silicon between the two sides was tried and calibrated to 0.007 of its geometric value, so it was left out. The ground returns are one for each tap (the section below on the returns).

The constants were calibrated on the four solutions together (the kit's octagon and the three transformers, 283 comparisons), in three attempts:

1. Shared constants only (the inductance scale, the oxide's capacitance, the silicon's reach, the two sections, a shield of the stacked secondary by the primary above it, and the capacitance edge to edge between neighbouring traces): 56 comparisons missed. The input primary's inductance in the band stayed 5% high and the output primary's 5% low, which no shared constant moved together.
2. Two more shared constants for the edge currents (their centroid's offset from the trace's centre line and the share of the thickness in their geometric mean distance): 59 and then 70 comparisons missed. The model's dependence on trace width did not follow the solutions.
3. A scale of each winding's inductance, of the windings' coupling and of each winding's loss for each transformer alone, set at 24.125 GHz, a separate scale for the ground returns, and the inductance scale set by the kit's octagon at 2 to 3 GHz (0.918): four comparisons missed.

The four that miss stay in tests/test_xfmr_em_solutions.py as listed misses. All are common-mode inductances near the common mode's own resonance, 25% below it: the input transformer's at 50 GHz (model 12.6% and 12.8% below the solution, held to 10%) and the interstage's at 40 GHz (10.6% and 10.0%). The kit's octagon now resonates at 22.81 GHz in the model against 22.75 GHz, and its test is strict again.

The solutions' port strips and ring add about 0.64 ohm in series with each winding, the excess of every solution's differential resistance at 1 GHz over the drawn winding's dc resistance (0.56 to 0.68 ohm over the six windings). The comparison puts 0.32 ohm in series with each end terminal. An estimate of the strips' resistance and inductance from their drawn geometry was tried first, and gave 1.19 ohm for the input primary where the solution shows 0.66 ohm, so it was not used.

Ground return coupled by one
----------------------------

Both taps' returns were one conductor, written as two inductors coupled by 1, so every run printed that the inductive system was not positive definite, which would hide a real warning. Each tap's current now returns from its own pin, whose height differs between the taps by 5 to 16 um, so the two returns share most of the spine or ring and couple at 0.994 to 0.996. No run log of the amplifier's benches or of the comparison holds the warning.


Band on the field-solved model
------------------------------

On the calibrated model the band stayed near 24 GHz on the extracted core and near 21.9 GHz at the pessimistic bound, but the old tuning left the worst S11 at -7.42 dB (ff, 1.32 V, -40 C, extracted core), S21 at the bound at 8.43 dB (ss, 1.08 V, -40 C) and the NF at the bound at 6.99 dB (ss, 1.08 V, 125 C). These figures come from scratch copies of the sparam and noise decks at six corner points and both bounds, without the driving-point probes. A search over the six tuning capacitors and the two gate resistors on the same copies, which held S21 above 8 dB, S11 below -8 dB and the NF below 7.0 dB at both bounds, set the capacitors to about 17, 69, 17, 7, 8 and 24 fF and the second gates' resistor to 1.75 kohm. The trim search (``make trim``) then found Rollett K of 0.43 at code 0, the over-neutralized end, at ff, 1.32 V, -40 C, and 0.85 at typical, because the second gates were damped less. With 730 ohm across the second gates and 1.8 kohm across the first gates, K over every code and point of the trim search is at least 1.47 (ff, trim rows in ``.ci/run`` on a clean clone of commit 119a5b4), code 3 stays the table code at every corner, and the NF at the bound rises from 6.83 to 6.93 dB at its worst point on the scratch copies.

On the transformers' own loss the interstage's common mode crossed zero reactance near 2.5 GHz with -0.01 to -0.1 ohm at every fast-corner point and at typical, 1.32 V (sparam_solved bench, drive_flags_solved row), because the windings' own low-frequency loss is lower than the specification's. One of the four supply decoupling plates now returns to ground through about 16 ohm of rppd. On a copy of the sign-off run at ff, 27 C, 1.32 V the least resistance at a crossing rose from -0.10 to +0.57 ohm, with 8 ohm giving +0.43 ohm and 3 ohm +0.14 ohm.

Model parameters of an earlier circuit
--------------------------------------

The model's parameter files in model/params were written by ``make model-params`` on commit b7ccc71 and were not made again when the transformer model was field-solved and the band retuned, which raised the typical S21 by about 2.8 dB. The model bench fits a new file in its own run folder and compares the model on that file, so row model_agreement kept passing (0.072 dB in ``.ci/run`` on commit 926be55) while the files that the IP ships gave the model's S21 up to 3.7 dB below the transistors' at typical.

The model bench now also queries the model with the committed file of its corner at every code and at all thirteen points of its ac runs, and row model_shipped_agreement holds the largest S21 distance at typical to 1 dB. ``make model-params`` on commit dc003e0 showed the fault before it replaced the files: 3.73 dB at tt, 4.32 dB at ss_cold and 3.11 dB at ff_hot, each at code 0, 1.32 V, -40 C, and 4.30 to 4.39 dB of S12. Because signoff sim then exits non-zero, the target now copies each corner's fit when the bench printed its last figure, and stops only where the bench itself failed. On the files it wrote, the row read 0.080 dB in ``.ci/run`` on a clean clone of commit 119a5b4.

Side-by-side windings nearer than the wide-line space
-----------------------------------------------------

The interstage and output windings lay 3 um apart on TopMetal2, each trace 7 to 13.5 um wide, along seven sides of 85 to 100 um. The kit's recommended rule TM2.bR asks 5 um beside a TopMetal2 line wider than 5 um over a run of more than 50 um. The kit's KLayout deck, run with its recommended rules, did not report it, and the sign-off's DRC passed the cells.

Each outer winding now grows 2 um across and each inner one shrinks 2.5 um, so the windings are 5.25 um apart, 0.25 um over the rule for the grid on the 45-degree sides, and each inner winding's via pad lies within its own trace. In the field solutions (``make em``'s solves on the layout of commit 3f542a9) the coupling at 24.125 GHz falls from 0.649 to 0.577 in the interstage and from 0.662 to 0.591 in the output, the primaries' inductance rises by 4.0% and 3.6%, and every winding's Q rises by 11 to 13%. With each transformer's trims refitted to its solution (``make xfmr-trims``) the typical response peaks at 24.9 GHz instead of 24.75 GHz and S21 at 24.125 GHz falls by 0.24 dB, from 18.85 to 18.61 dB (sparam bench at tt, 1.2 V, 27 C, ``signoff sim`` on commits 1409a01 and f2422c1), so the tuning stands: the trim search keeps code 3 at every corner (``make trim`` on commit f2422c1). The drains' swing rises: at -22 dBm of input the fast corner's drains peak at 1.63 V, within the drain_swing row's 1.65 V (swing bench, ``make signoff`` on commit 3fcc256), against 1.60 V before (``.ci/run`` on a clean clone of commit 5540ac5). Every row of the models configuration holds in that run.
