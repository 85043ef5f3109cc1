Unavar datasheet
================

Unavar is a 24.125 GHz differential receive amplifier for the receive path of an automotive radar on IHP SG13G2. It amplifies a signal from a 100 ohm differential source into a 100 ohm differential load through two common-source stages in sg13_lv MOS between three lumped transformers. Each stage is neutralized by a cross-coupled pair of MOS varactors with the gain transistors' finger geometry. A 3-bit code, held in an on-chip code register, selects the varactors' control voltage from a control ladder, so that one code for each process corner keeps the amplifier matched, isolated and stable over supply and temperature. A constant-gm reference with start-up biases the gain transistors through replica mirrors.

The IP is delivered as ngspice subcircuits (``unavar_top`` with the register, ``unavar`` without it), the core's klayout.db layout script, the register's synthesisable SystemVerilog with its flow script, and a real-number SystemVerilog model with its parameters at each process corner. Every figure below says whether it comes from the extracted layout, the schematic, the model or the RTL. The electrical characteristics, the main curves and the figures of the operating conditions and the neutralization code come from ``make signoff`` on commit 3fcc256, in which the models configuration met all 71 of its rows and caught its four planted faults, unless the section names another run. The large-signal, mid-scale and crossing tables come from ``make swing``, ``make midscale`` and ``make crossings`` on commit f2422c1. The real-number model's parameters come from ``make model-params`` on commit f2422c1, and 3fcc256 commits them; no circuit, bench or configuration changed between f2422c1 and 3fcc256 but those files.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - differential RF input, 50 ohm per side, common mode grounded by the input transformer's centre tap
   * - outp, outn
     - output
     - differential RF output, 50 ohm per side, common mode grounded by the output transformer's centre tap
   * - vdd
     - supply
     - 1.2 V nominal (1.08 to 1.32 V), shared by the amplifier and the code register, 20 pF of decoupling on chip
   * - vss
     - ground
     - substrate and signal ground
   * - clk
     - input
     - control-interface clock, 20 ns period, rising edge active
   * - rst_n
     - input
     - reset, active low, asserted asynchronously
   * - load
     - input
     - takes code_in into the register at a rising edge of clk while high
   * - code_in0, code_in1, code_in2
     - input
     - next neutralization code, code_in0 the least significant bit

``unavar`` has code0, code1 and code2 in place of the four digital inputs, for a system that holds the code elsewhere. All digital inputs have CMOS levels of vdd.

Digital interface
-----------------

The register leaves reset at mid-scale (code 4) and takes code_in at a rising edge of clk while load is high. A load with load held high for one cycle is enough, and the code is kept with load low whatever code_in does. The clock may stop once the code is loaded.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - clock period
     - 20 ns
     - constraint of the flow
   * - setup of load, code_in and the release of rst_n before the rising edge
     - 4 ns
     - constraint of the flow
   * - hold after the rising edge
     - 0.5 ns
     - constraint of the flow
   * - code after reset
     - 4
     - RTL, and the tran bench on transistors
   * - worst setup slack, slow and fast corners with 5% derate
     - 15.13 ns (slow corner)
     - routed register, flow bench
   * - worst hold slack, slow and fast corners with 5% derate
     - 0.119 ns (fast corner)
     - routed register, flow bench
   * - routing, antenna and layout DRC violations
     - 0
     - routed register, flow bench (chip-wide density rules are left to the chip's fill)

The register is routed by the stock OpenROAD-flow-scripts flow on ihp-sg13g2 (flow/run_flow.sh) and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. The tran bench releases rst_n after the supply ramp, loads the table code at the clock edge at 120 ns and holds it over the edges at 160 and 180 ns, and it reads the control node against the expected code's tap at 118, 158 and 205 ns. The control node lay at most 1.0 mV from its tap at those reads at every corner (0.069, 0.139 and 0.0013 mV at typical, 0.96 mV after reset at ss, -40 C), on the code register as transistors (tran bench, ``make signoff`` on commit 3fcc256), well inside the 10 mV that the tran_code row allows.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.08 to 1.32 V, 1.2 V nominal, through a bond wire of up to 1 nH and 0.5 ohm in the benches
   * - temperature
     - -40 to 125 C
   * - process
     - the kit's typical, slow and fast MOS corners, the slow one with the worst-case and the fast one with the best-case resistors and capacitors
   * - source and load
     - 100 ohm differential
   * - supply ramp
     - 20 ns to 10 us, with rst_n held low until the supply is up

The amplifier draws 26.1 mW at typical, 1.2 V and 27 C (startup bench, extracted core). The reference current is 51.7 uA at typical and at least 30.4 uA at every corner and grid point, also 2 us after a release from its zero-current state, and the gate bias settles within 53 ns of the end of a 20 ns supply ramp at every corner (bias bench).

Matching network
----------------

Three transformers match the 100 ohm source to the first gates, the first drains to the second gates and the second drains to the 100 ohm load. Each winding is one octagonal turn of the kit's top metal with its ends at the bottom and its centre tap at the top, and layout/unavar_xfmr.py draws all three from the geometry in spice/unavar.sp. Under each transformer a 6 um Metal1 spine runs down the mirror axis from the centre taps' leads to the ends, and the taps' decoupling returns on it. The spine's mutual inductances with a winding's two halves are equal and opposite, so common-mode current in the taps induces no differential voltage.

.. list-table::
   :header-rows: 1

   * - Transformer
     - Primary
     - Secondary
     - Arrangement
   * - input
     - 16 um wide, 165 um across, port side, centre tap grounded
     - 5 um wide, 165 um across, first gates
     - TopMetal2 over TopMetal1, in step
   * - interstage
     - 11.5 um wide, 236 um across, first drains
     - 13.5 um wide, 202.5 um across, second gates
     - side by side on TopMetal2, 5.25 um apart
   * - output
     - 7 um wide, 270 um across, second drains
     - 11.5 um wide, 245.5 um across, port side, centre tap grounded
     - side by side on TopMetal2, 5.25 um apart

The side-by-side windings are 5.25 um apart, over the 5 um that the kit's recommended rule TM2.bR asks beside a TopMetal2 line wider than 5 um over a run of more than 50 um, with 0.25 um for the grid on the 45-degree sides. The inner winding's via pads lie within its own trace, so no TopMetal2 of the three cells comes within 5 um of other TopMetal2; the layout script refuses wide side-by-side windings nearer than the rule's space, and tests/test_xfmr_layout.py holds both. The kit's KLayout deck (run_drc.py with its recommended rules) reported no TM2.bR breach on the earlier windings either, 3 um apart: it measures the separation from TopMetal2 to the wide part of TopMetal2 itself, and that check returned nothing on these cells in KLayout 0.30.8, where a space check of the same TopMetal2 found each long side at 3 um.

.. image:: img/unavar_rf_layout.png

Each transformer was solved in Palace through gds2palace on the kit's stackup, with a port from each of its six terminals to a Metal1 ground ring slit at the middle of its left side, from 1 to 80 GHz (``make em``). The same set-up gives the kit's 2 nH octagon within 0.8% of the kit's openEMS inductance at 2 and 3 GHz, 1.5% of its self-resonance and 2.3% and 5.3% of its Q at 9 and 17 GHz. The interstage's and output's solutions were made by ``make em``'s solves on the layout of commit 3f542a9, and flow/em/figures.py wrote the committed table from them (doc/xfmr_em.txt) at 17 frequencies from 2 to 80 GHz. The input's and the octagon's drawings are byte-identical to those that ``make em`` solved on the layout of commit 8012f28, and their figures are kept from the table that it wrote on commit 2d299e1 (figures.py ``--keep``), as the table's header says. A transformer's figures are tabulated up to 0.8 of the lowest resonance of its windings, differential or common-mode: 50 GHz for the input, 40 GHz for the interstage and 32 GHz for the output. The table below gives the figures at 24.125 GHz, with the lumped model's beside them, the comparison's ring in place of the spine. Self-resonance is that of one winding with the other open.

.. list-table::
   :header-rows: 1

   * - Transformer
     - Inductance, primary and secondary (solution / model)
     - Coupling (solution / model)
     - Q, primary and secondary (solution / model with its own loss / model with the Q of 12)
     - Common mode through the ring, ends to centre tap (solution / model)
     - Self-resonance (solution / model)
   * - input
     - 261 / 261 pH, 355 / 355 pH
     - 0.696 / 0.696
     - 22.8 / 22.8 / 11.7, 10.3 / 10.3 / 11.3
     - 353 / 359 pH, 376 / 380 pH
     - above 80 GHz / above 80 GHz
   * - interstage
     - 449 / 449 pH, 383 / 383 pH
     - 0.577 / 0.577
     - 17.4 / 17.4 / 11.2, 24.3 / 24.3 / 11.5
     - 477 / 494 pH, 507 / 520 pH
     - above 80 GHz / above 80 GHz
   * - output
     - 624 / 624 pH, 525 / 525 pH
     - 0.591 / 0.591
     - 13.9 / 13.9 / 10.9, 20.2 / 20.2 / 11.2
     - 573 / 584 pH, 592 / 597 pH
     - 75.4 / 75.5 GHz, 75.0 / 75.5 GHz

The lumped model (spice/unavar_xfmr.sp) is what every bench simulates. At the band each trace's current keeps to its edges, so each half of a trace is a loop at its half's current centroid with the half-strip's geometric mean distance, and the circulation between the halves is eliminated. The halves of a winding, and of different windings, couple by Neumann's integral between half circles. Each centre tap has a 30 um lead and each end a terminal path as drawn, with its own inductance (Grover's bar formula) and couplings. Each tap's ground return, on the spine in the amplifier and on the ring in the comparison, runs from the tap's own pin to the ends, and its inductances come from a filament sum over its drawn path (flow/em/ground.py).

Each winding's series branch follows frequency as a ladder, in the manner of the frequency-independent equivalent circuits of spiral inductors (Cao et al., IEEE Journal of Solid-State Circuits, 2003). The band's inductance carries the trace's dc resistance from the kit's sheet resistance. A crowding section adds the inductance of the filled trace over that of the edge currents across a resistance in proportion to the dc one, and a skin section adds a share of the inductance across another. Below about 12 GHz the inductance therefore falls by 6 to 8% as the current leaves the middle of the trace, as the solutions show. The capacitance of each lump to the silicon comes from the kit's typical interconnect stack (Sakurai and Tamaru), and reaches the silicon under its own side of the winding's axis, which reaches the surrounding ground with the silicon's capacitance and conductance in parallel (Yue and Wong, "Physical modeling of spiral inductors on silicon", 2000). A winding's differential field therefore crosses from one side's silicon to the other's, and the oxide sees that path in series. Neighbouring traces, the turns of a two-turn winding and the two windings of a side-by-side transformer, couple by the capacitance edge to edge across their space.

The model's constants were calibrated on the four solutions together. The inductance scale (0.918) comes from the kit's octagon at 2 to 3 GHz. The ground returns' scale (0.852), the oxide's and edge-to-edge capacitance (0.806 and 2.54 times their expressions), the silicon's reach and the two sections' constants are shared by every winding. Each transformer also has scales of its own, given in spice/unavar.sp and written by ``make xfmr-trims`` (flow/em/trims.py) so that the model meets its own solution at 24.125 GHz: each winding's inductance (0.89 to 1.00) and loss, and the windings' coupling (0.99 to 1.05). Two loss sets are chosen by the model's parameter loss. The specification's (loss=0), which every specification row uses, adds series resistance so that each winding's series branch has a Q of 12 at 24.125 GHz. Its ends show 10.9 to 11.7, because the winding's capacitance and the silicon lower it. The windings' own loss as solved (loss=1) is what the project rows on the solved loss use.

tests/test_xfmr_em_solutions.py holds the model with its own loss against the committed table at every tabulated frequency: inductance within 2% from 20 to 28 GHz and 5% elsewhere, coupling within 0.02 in the band and 0.03 elsewhere, common-mode inductance within 10%, self-resonance within 10%, and Q within 10% at 24.125 GHz and 20% elsewhere. The comparison puts 0.32 ohm in series with each end terminal for the solutions' port strips and ring. Of its 285 comparisons 281 pass. Four miss and are listed in the test, all common-mode inductances near the common mode's own resonance: the input's at 50 GHz (12.6% and 12.8% below the solution) and the interstage's at 40 GHz (10.2% and 10.5%). tests/test_xfmr_em.py holds the model of the kit's octagon strictly, its inductance within 5% at 2 to 3 GHz (within 2.6%) and its self-resonance within 10% (22.81 against 22.75 GHz). doc/xfmr_em_table.rst gives each figure's largest deviation, and the plots below give each winding's inductance and Q against frequency for the solution and both loss sets.

.. image:: img/xfmr_em_in.png

.. image:: img/xfmr_em_mid.png

.. image:: img/xfmr_em_out.png

About 17 fF of cap_cmim across the input, about 69 fF and 1.8 kohm of rppd across the first gates, about 17 fF across the first drains, about 7 fF across the second gates, about 8 fF across the second drains and about 24 fF across the output tune the tanks into the band and keep S11 below -8 dB at both bounds of the device's own wiring capacitance (at most -8.33 dB on the extracted core and -8.59 dB at the pre-layout bound over the 27 points, ``make signoff`` on commit 3fcc256). About 730 ohm of rppd across the second gates lowers the interstage Q for the same reason and keeps code 0 stable at the fast corner, and about 56 ohm of rppd in each gate centre-tap feed damps the gates' common mode and carries no signal current.

Neutralization code
-------------------

Code 0 puts the varactor control at ground, where the varactors are inverted and their capacitance through the DC block is largest (1.21 to 1.31 times Cgd over all 27 points). Code 7 puts it at a replica of the gate bias, where the varactors are depleted (0.61 to 0.65 times Cgd). Codes 1 to 6 lie across the varactor's C-V transition, around a tap set at the gate bias less the threshold of a replica of the varactor's finger, so a code keeps its place on the C-V curve over supply and temperature. A code step is about 0.1 of Cgd. These ratios come from the bracket bench on the extracted core, with the drains held at the amplifier's own operating point at each corner and grid point.

The code of each process corner comes from the trim search (``make trim``), which runs all eight codes at the nine supply and temperature points of the corner and keeps the code with the largest least margin over S21, S12, S11, Rollett K and delta in both modes and the neutralization ratio.

.. list-table::
   :header-rows: 1

   * - Process corner
     - Table code
     - Least ratio to Cgd at the table code
     - Greatest ratio to Cgd at the table code
   * - typical
     - 3
     - 0.934
     - 0.980
   * - slow
     - 3
     - 0.940
     - 0.986
   * - fast
     - 3
     - 0.945
     - 0.998

At every code and every supply and temperature point of the three corners, Rollett K from 1 to 60 GHz is at least 1.57 in the differential mode (least 2.23 at typical, 3.02 at the slow corner and 1.579 at the fast corner) and at least 26.6 in the common mode, and delta stays below 0.877 in the differential mode and 0.857 in the common mode (trim bench, rows trim_k_dd, trim_delta_dd, trim_k_cc and trim_delta_cc), so a load that passes through any code leaves the amplifier stable.

The table below compares the table code with the fixed mid-scale code 4 that the register holds after reset, at every corner and grid point (sparam bench on the extracted core, noise bench on the core's schematic, ``make midscale`` on commit f2422c1). Mid-scale still meets every row, with S11 no worse than -8.87 dB, and it neutralizes slightly less: it gives 0.17 to 0.33 dB more S21 at typical, 0.31 to 0.59 dB more at the fast corner and 0.03 to 0.11 dB more at the slow corner, and 0.02 to 0.05 dB less NF. Its S11 is 0.21 to 0.61 dB lower at the typical and fast corners, and 0.45 to 0.76 dB higher at the slow corner. What the table code buys is isolation and stability: 15 to 41 dB less S12 and a differential Rollett K 5.4 to 79 times higher at the same point, its least over each corner 5.8 to 7.0 times mid-scale's.

.. include:: midscale_table.rst

Electrical characteristics
--------------------------

The table gives every row of sign-off at every process corner: the range over the nine supply and temperature points where the row is held there, or the one figure of a row held at one point. The figures come from ``make signoff`` on commit 3fcc256, which met every row. The source column says what was simulated: the extracted core means the drawn core's extracted netlist (capacitance, every gain and varactor finger in the kit's RF mode, pre_layout=0) between the transformers' lumped models, reference and ladder. The core's schematic means the core's own netlist with the kit's default device wiring (pre_layout=1), which the nf row simulates because the specification takes the noise figure from .noise on the schematic. The rows of the sparam_bound and noise_bound benches simulate the extracted netlist with the kit's pre-layout estimate of the device wiring (pre_layout=1). "not held" marks a corner at which the specification does not hold the row. signoff's own report marks the transistor rows "met on the schematic", because the reference, the ladder, the transformers and the register have no layout. The core in those runs is the extracted one, which its entry in signoff/unavar.toml gives with its layout and parasitics.

.. include:: rows_table.rst

Beyond the sign-off corners every row held at the four crossings (``make crossings`` on commit f2422c1, document Crossings). The worst S11 among them is -7.86 dB, at the crossing of slow transistors with best-case capacitors (ss, bcs, 1.32 V, -40 C); at 1.08 V and -40 C there it is -7.97 dB.

Large signal
------------

The input P1dB comes from the p1db bench, which steps ten input levels from -40 to -10 dBm within one transient at 24.125 GHz, with a time step of at most 0.5 ps, and reads the gain over the last 12 cycles of each. The same bench reads the largest drain-source and drain-gate voltage of any gain transistor at each level and interpolates them to the input P1dB. The figures come from ``make swing`` on commit f2422c1 (p1db bench at the three process corners, each at its own supply and temperature point, extracted core), and the input at which the drain-source peak reaches 1.65 V is interpolated in dBm between the bench's per-level drain peaks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB
     - Drain-source peak at the P1dB
     - Drain-gate peak at the P1dB
     - Input at which the drain-source peak reaches 1.65 V
   * - tt, 1.2 V, 27 C
     - -14.4 dBm
     - 1.87 V
     - 1.33 V
     - -18.0 dBm
   * - ss, 1.08 V, -40 C
     - -12.4 dBm
     - 1.62 V
     - 1.10 V
     - -11.9 dBm
   * - ff, 1.32 V, 125 C
     - -14.0 dBm
     - 2.11 V
     - 1.55 V
     - -21.6 dBm

The kit's thin-oxide devices are 1.2 V devices. The kit characterizes its 1.2 V standard cells up to 1.65 V, and the SG13G2 process specification (section on the 1.2 V NMOS) gives a drain-source breakdown of at least 2.0 V for a 0.13 um channel. The output transformer presents a low drain load, so that at -22 dBm of input, the level of the specification's stretch P1dB row, the drains peak at 1.48 V at typical, 1.26 V at the slow corner and 1.63 V at the fast corner (swing bench, ``make signoff`` on commit 3fcc256), and the drain_swing row holds that peak at 1.65 V or less at those three corners.

No absolute maximum input for continuous operation is given. ``make swing`` runs the fast corner only at 1.32 V and 125 C, where its gain is the lowest of the three temperatures, and there the drains reach 1.65 V at -21.6 dBm (``make swing`` on commit f2422c1). At the fast corner, 1.32 V and 27 C, design review row R31 gives the drains past 1.65 V below -20.5 dBm on the circuit before the side-by-side windings were moved apart, and no make target runs the p1db bench at that point or at -40 C, so the input at which the fast corner's drains reach 1.65 V at its worst temperature is not given. Near the input P1dB at the fast corner the drains pass the 2.0 V breakdown minimum, so the amplifier must not be driven into compression for long. No reliability limit of the kit was found for short peaks.

The real-number model gives compression at every code and supply and temperature point. Its curve is fitted at the table code and applied to every code (document Real-number model, section Compression at every code).

Real-number model
-----------------

model/unavar_model.sv gives the output wave from the input wave through S21 and a Rapp compression curve, and the wave leaving the input from the wave entering the output through S12, against code, supply and temperature. Its parameters at each process corner are in model/params. At typical its S21 lies within 0.082 dB and 0.12 degree of the extracted core's at points between the fitted supply and temperature points, over all eight codes, and its input P1dB at the table code within 0.11 dB (model bench, tt run of ``make model-params`` on commit f2422c1, which wrote the committed files). With the committed typical file its S21 lies within 0.082 dB of the extracted core's at every code, at the grid points and between them (row model_shipped_agreement, ``make signoff`` on commit 3fcc256). The document Real-number model gives its equations, ports, parameter format and limits.

Main curves
-----------

.. image:: img/sparam_corners.png

Differential S21 and S11 at the table code at typical and at ss, 1.08 V, -40 C, where S21 is worst at both bounds, each at both bounds of the device wiring capacitance: the extracted core as signoff simulates it (solid, sparam bench) and the same netlist with the kit's pre-layout estimate (dashed, sparam_bound bench). The pre-layout bound's S21 peak lies about 2.3 GHz below the extracted core's, which peaks at 24.5 GHz (ss) and 24.75 GHz (typical) on the bench's frequency grid.

.. image:: img/nf_corners.png

Noise figure at the table code at typical and at ss, 1.08 V, 125 C, where it is worst on all three netlists, from .noise on the core's schematic (solid, noise bench, as the specification takes it), on the extracted core as drawn (dotted, noise_extracted bench) and on the extracted core with the kit's pre-layout estimate (dashed, noise_bound bench).

.. image:: img/code_sweep.png

S21 at 24.125 GHz against code at the three process corners at 1.2 V and 27 C (trim bench), and the varactor's capacitance through its block over Cgd against code at three points (bracket bench, mean over both stages and sides), both on the extracted core. The shaded band is the 0.9 to 1.1 that the table code must hold.

.. image:: img/compression.png

Transient gain against available input power at the three corners (p1db bench on the extracted core, ``make swing``).

The first three plots come from the run folders of ``make signoff`` on commit 3fcc256 in build/signoff/unavar, and the last from ``make swing`` on commit f2422c1, drawn by ``python3 doc/plots.py build/signoff/unavar/spec doc/img build/swing/spec``.

Layout
------

.. image:: img/unavar_core_layout.png

The core holds both gain cells with their varactor pairs, DC blocks and feed resistors, and the gate-bias mirrors, on 21868 um2. Its own configuration, signoff/unavar_core.toml, gave zero DRC errors, an LVS match and the bracket rows on the extracted core alone in ``.ci/run`` on a clean clone of commit 41801f3. The document Layout describes it.
