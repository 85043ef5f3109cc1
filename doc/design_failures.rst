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

This is an open risk rather than a failure met in a run of the design as it stands. The gain transistors are simulated as the kit's plain sg13_lv_nmos, which is what the layout's extraction returns. The kit also offers an RF mode of the same device (rfmode=1), which adds gate resistance, non-quasi-static charge and a substrate network. In that mode the unilateral gain of one gain transistor at 24.125 GHz is 5.6 dB against 20 dB in the plain mode, and the first tuned amplifier gave 5.4 dB of S21 at typical instead of 23 dB (ngspice, schematic, stand-in ladder). If silicon follows the RF mode, two stages cannot meet the S21 row with these transformer losses.
