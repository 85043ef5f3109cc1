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
