# Unavar

Unavar is a 24.125 GHz differential receive amplifier for an automotive radar receiver on IHP SG13G2. Two common-source differential stages in sg13_lv MOS are coupled by transformers whose lumped models are computed from their octagonal windings on the top metals. Each stage is neutralized by a cross-coupled pair of MOS varactors with the gain transistors' finger geometry, tuned by a 3-bit code, so that the neutralization can follow Cgd from one process corner to the next. A constant-gm reference biases the gain transistors through replica mirrors, and a control ladder whose taps follow a threshold replica of the varactor sets the varactors' control voltage. The code is held in a code register (synthesisable SystemVerilog, routed by the stock OpenROAD flow), which resets to mid-scale. The core (both gain cells and the bias mirror) is drawn by a klayout.db script, and every transistor row is judged on its extracted netlist between the lumped transformers, except the noise figure, which the specification takes from .noise on the schematic, with the drawn core's own wiring capacitance as estimated wire loads. The RF rows, noise included, are also held on the extracted netlist with the kit's pre-layout estimate of the device wiring, the other bound of the device capacitance, and on the transformers' own loss as field-solved in place of the specification's Q of 12. A real-number SystemVerilog model, fitted to the extracted core by the model bench, gives the gain, isolation and compression against code, supply and temperature. The datasheet is doc/datasheet.rst.

```
   clk, rst_n, load, code_in[2:0]
                         |
                 +---------------+
                 | code register |
                 +---------------+
                         | code[2:0]
                 +---------------+   iladder   +------------+
                 |  ctrl_ladder  |<------------|  bias_ref  |
                 +---------------+             +------------+
                         | vctrl                  | ib1, ib2
                         v                        v
         +------+ g1 +-----------+ d1 +------+ g2 +-----------+ d2 +------+
 inp/inn | T_in |--->| gain_cell |--->| T_mid|--->| gain_cell |--->| T_out| outp/outn
         +------+    +-----------+    +------+    +-----------+    +------+
          ct: vg1                     ct: vdd, vg2                 ct: vdd
                  core: gain cells, bias mirror (vg1, vg2), drawn and extracted
```

## Code register

The varactor code is held in a 3-bit register on the control interface (rtl/unavar_code_reg.sv). It leaves reset at mid-scale, code 4, and takes code_in at a rising edge of clk while load is high. Its ports are:

| port | direction | meaning | reset value | timing |
| --- | --- | --- | --- | --- |
| clk | input | control-interface clock | | 20 ns period (50 MHz), rising edge active |
| rst_n | input | reset, active low | | asserted asynchronously, released in step with clk (timed like load) |
| load | input | loads code_in into the register when high | | sampled at the rising edge of clk |
| code_in[2:0] | input | next neutralization code | | sampled at the rising edge of clk |
| code[2:0] | output | neutralization code to the control ladder | 4 (100) | changes after the rising edge of clk |

The inputs must settle within 4 ns of the clock edge at the registers and hold for 0.5 ns after it, and the outputs settle at least 4 ns before the next edge, as flow/unavar_code_reg.sdc constrains them. The register is routed by the stock OpenROAD-flow-scripts flow on ihp-sg13g2 and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with 5% derates. `make register` writes it in the kit's standard cells as the ngspice subcircuit `unavar_code_reg` in build/register/unavar_code_reg.sp, with the ports `clk rst_n load code_in0 code_in1 code_in2 code0 code1 code2 vdd vss`.

## Results

All figures below come from `make signoff` on commit 3fcc256 on 8 cores, beside other runs: the models configuration ended in `SIGNOFF PASS` (71 of 71 rows in 2214 s, 4 of 4 planted faults caught in 476 s), the drawn core's in `SIGNOFF PASS`, and the transformers' in `SIGNOFF OPEN` on its 'tool:' rows. `make test` on the same circuits passed 1368 tests, and the 4 listed misses failed as listed. Every transistor row but the noise figure simulates the drawn core as extracted (capacitance only, every gain and varactor finger in the kit's RF mode), between the transformers' lumped models and beside the reference, the ladder and the code register, which are simulated as schematics. The noise figure row simulates the core's own schematic with the kit's default device wiring (pre_layout=1), as the specification takes it from .noise on the schematic. The RF rows are held again, noise included, on the extracted netlist with the kit's pre-layout estimate of the device wiring, the other bound of the device capacitance, and on the transformers' own loss as field-solved.

The transformers are drawn (layout/unavar_xfmr.py) and were solved in a field solver (`make em`). Every row rests on their lumped model, which tests/test_xfmr_em_solutions.py holds against those solutions: 281 of 285 comparisons of inductance, coupling, common mode, self-resonance and Q are within their tolerances, and four are listed misses (datasheet, section Matching network). The code table holds code 3 at the typical, slow and fast corners, as the trim search chose. The typical column is tt, 1.2 V, 27 C. The worst column is the worst of the 27 points of tt, ss and ff at 1.08, 1.2 and 1.32 V and -40, 27 and 125 C where the row is held there (ss carries the slow resistors and capacitors, ff the fast ones). The datasheet gives every row at every corner.

| figure | limit | typical | worst over the corners | where the worst lies |
| --- | --- | --- | --- | --- |
| differential S21 at 24.125 GHz, extracted core | at least 7 dB | 18.6 dB | 14.9 dB | ss, -40 C, 1.08 V |
| differential S12 at 24.125 GHz, extracted core | at most -25 dB | -72.8 dB | -69.4 dB | tt, 27 C, 1.08 V |
| S12 over 30 fixed-seed mismatch samples at typical | at most -25 dB | | -59.2 dB | sample 12 |
| worst S11 from 24.0 to 24.25 GHz, extracted core | at most -7 dB | -11.2 dB | -8.3 dB | ff, -40 C, 1.32 V |
| least Rollett K, differential mode, 1 to 60 GHz | above 1 | 150 | 116 | tt, 27 C, 1.08 V |
| largest delta, differential mode | below 1 | 0.877 | 0.877 | ff, -40 C, 1.08 V |
| least Rollett K, common mode | above 1 | 34.6 | 33.0 | ss, -40 C, 1.32 V |
| largest delta, common mode | below 1 | 0.857 | 0.857 | ss, -40 C, 1.08 V |
| noise figure at 24.125 GHz, 290 K source, core's schematic | at most 7.5 dB | 5.0 dB | 6.9 dB | ss, 125 C, 1.08 V |
| control node against its tap, eight codes | at most 10 mV at ff, 125 C | | 0.034 mV | ff, 125 C, 1.08 V |
| supply power, no input | at most 55 mW at typical | 26.1 mW | | |
| reference current after power-up and after release from the zero-current state | at least 10 uA | 51.7 uA | 30.4 uA | ss, -40 C, 1.08 V |
| transient gain after power-up through the code register (-30 dBm tone) | at least 7 dB | 18.7 dB | 15.1 dB | ss, -40 C, 1.08 V |
| model's S21 against the transistors', between the fitted points | at most 1 dB at typical | 0.082 dB | | |
| failed checks of the code register's Icarus testbench around the model | 0 | 0 | | |
| unknown register outputs from reset on, in Icarus | 0 | 0 | | |
| routing and DRC violations of the register's flow | 0 | 0 | | |
| worst setup or hold slack of the register, slow and fast corners, 5% derate | at least 0 ns | | 0.119 ns | hold, fast corner |
| S21 at typical (stretch) | at least 13 dB | 18.6 dB | | |
| input P1dB at typical (stretch) | at least -22 dBm | -14.4 dBm | | |

The project's own rows in the same run:

| figure | limit | typical | worst over the corners |
| --- | --- | --- | --- |
| noise figure, extracted core as drawn (noise_extracted) | at most 7.5 dB | 4.5 dB | 6.0 dB (ss, 125 C, 1.08 V) |
| noise figure, extracted core at the kit's pre-layout device capacitance (noise_bound) | at most 7.5 dB | 5.0 dB | 6.9 dB (ss, 125 C, 1.08 V) |
| S21 at 24.125 GHz at the pre-layout device capacitance (sparam_bound) | at least 7 dB | 15.3 dB | 11.0 dB (ss, -40 C, 1.08 V) |
| worst S11 from 24.0 to 24.25 GHz at the pre-layout device capacitance | at most -7 dB | -11.0 dB | -8.6 dB (ss, -40 C, 1.32 V) |
| S12 at 24.125 GHz at the pre-layout device capacitance | at most -25 dB | -52.4 dB | -51.1 dB (tt, 27 C, 1.08 V) |
| least Rollett K at the pre-layout device capacitance, differential and common mode | above 1 | 18.3 and 62.6 | 15.9 (ff, 27 C, 1.08 V) and 58.6 (ss, -40 C, 1.08 V) |
| largest delta at the pre-layout device capacitance, differential and common mode | below 1 | 0.877 and 0.856 | 0.877 and 0.857 |
| S21, worst S11 and NF with the transformers' own loss as field-solved (sparam_solved, noise_solved) | as the rows above | 20.7 dB, -11.0 dB, 4.3 dB | 17.2 dB (ss, -40 C, 1.08 V), -8.1 dB (ff, -40 C, 1.32 V), 5.6 dB (ss, 125 C, 1.08 V) |
| least Rollett K and largest delta with the transformers' own loss, differential and common mode | K above 1, delta below 1 | K 89.1 and 25.1 | K 68.3 and 24.0, delta 0.978 and 0.975 |
| driving-point flags, all three netlists | 0 | 0 | 0 |
| lowest self-resonance of any transformer winding alone, lumped model | at least 36.19 GHz (1.5 times 24.125 GHz) | 77.7 GHz | 77.7 GHz |
| largest drain-source peak of a gain transistor at -22 dBm of input | at most 1.65 V | 1.48 V | 1.63 V (ff, 125 C, 1.32 V) |
| decay 2 ns after a differential kick at the interstage | at most -10 dB | -85.0 dB | -85.0 dB (tt) |
| decay 2 ns after a common-mode kick at the interstage | at most -10 dB | -46.1 dB | -43.2 dB (ss) |
| decay 2 ns after a common-mode kick at the first gates | at most -10 dB | -19.3 dB | -19.3 dB (tt) |
| varactor through its block over Cgd, table code, drains at the amplifier's operating point | 0.9 to 1.1 | 0.945 | 0.934 to 0.998 |
| code table against the trim search | 0 | 0 | 0 |
| least Rollett K over all eight codes and the nine points, differential and common mode | above 1 | 2.23 and 27.1 (tt, nine points) | 1.58 (ff) and 26.7 (ss) |
| largest delta over all eight codes and the nine points, differential and common mode | below 1 | 0.877 and 0.857 (tt, nine points) | 0.877 and 0.857 |
| model's S21 at the table code, least over the nine points of typical and the four between them | at least 7 dB | | 16.7 dB |
| model's S21 with the committed parameter file against the transistors', every code | at most 1 dB at typical | 0.082 dB | |
| gate-bias settling after a 20 ns supply ramp | at most 100 ns | 34 ns | 53 ns (ss) |
| reference current at every bench's operating point | at least 10 uA | 51.7 uA | 30.4 uA |

The datasheet's large-signal, mid-scale and crossing tables come from `make swing`, `make midscale` and `make crossings` run on commit f2422c1, the circuits of the run above. The model's parameters in model/params come from `make model-params` on commit f2422c1, and commit 3fcc256 holds them. The planted faults of the models configuration are a start-up circuit removed (startup), two code bits crossed between the register and the amplifier (tran_code), the rppd across the second gates written 1.1u long for 11u (model_s21) and a register that resets to code 3 (logic_failures). The drawn core's own configuration, `signoff/unavar_core.toml`, gives zero DRC errors, an LVS match, the bracket rows on the extracted core alone, and catches its layout fault. The transformers' configuration, `signoff/unavar_xfmr.toml`, passes DRC on the three drawn cells, and its LVS, extraction and bench rows stay open in signoff/pending with their 'tool:' reasons. Nothing is signed off until `signoff run` ends in `SIGNOFF PASS`.

## Using it

| command | what it does |
| --- | --- |
| `make typical` | the whole amplifier at typical: prints S21, S12, S11, NF and supply power |
| `make test` | the tests of the project's own measurements, of the transformer model against the committed field solutions, the kit's EM solution and a filament sum over its drawn windings, of the kit's resistor noise, of the code register's transistor netlist, of the flow bench's report reader and of the logic bench |
| `make register` | the code register's transistor netlist in build/register from its synthesised gates (about 5 s) |
| `make layout` | the core's and the transformers' GDS in build/layout from layout/unavar_core.py and layout/unavar_xfmr.py |
| `make xfmr-layout` | the transformers' GDS, and the field solver's copies with their ground ring and port sheets in build/em/gds |
| `make ground` | the ground returns' block of spice/unavar.sp (each tap's return on the drawn spine and on the field solutions' ring) from a filament sum |
| `make wires` | spice/unavar_core_wires.sp, the noise bench's wire loads on the core's schematic, from the drawn core's extraction |
| `make xfmr-netlist` | spice/unavar_xfmr_solved.sp, the transformers' lumped model at the drawn geometry with their own loss in plain numbers, which the transformers' configuration names as their extracted netlist |
| `make em` | field solutions of the three transformers and the kit's octagon (Palace, four processes each, two side by side, not part of CI; the output and the interstage on the layout of commit 3f542a9 took 118 and 132 minutes side by side), then doc/xfmr_em.txt at every compared frequency from 2 GHz up, each transformer's trims (`make xfmr-trims`), doc/xfmr_em_table.rst and the plots against both loss sets of the model |
| `make xfmr-trims` | each transformer's trims in spice/unavar.sp, so that its lumped model meets the committed field solution at 24.125 GHz (flow/em/trims.py) |
| `make signoff` | `signoff run` on every configuration in signoff/, after `make layout` and `make register` |
| `make trim` | the trim search at the three process corners, which writes spice/code_table.sp |
| `make crossings` | each block's shortest bench at the corners beyond sign-off's (benches/crossings.toml) |
| `make model-params` | the model bench at tt, ss_cold and ff_hot, and the fitted parameters of each corner into model/params |
| `make compression` | compression at all eight codes and nine supply and temperature points at typical (72 transients, benches/compression.toml) |
| `make midscale` | sparam and noise at the fixed mid-scale code 4 beside the table code at every corner, into doc/midscale_table.rst |
| `make swing` | the p1db bench at the typical, slow and fast corners, for the compression curves and the drain swing |
| `make rows` | the datasheet's table of every row at every corner (doc/rows_table.rst) from the last `make signoff` |
| `make layout-png` | the layout's image in doc/img |

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason. The project also needs ngspice, Icarus Verilog 13 (iverilog and vvp), KLayout, the IHP SG13G2 PDK under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` with its yosys and OpenROAD, and Python 3 with NumPy and pytest (matplotlib for the datasheet's plots, and gds2palace, palace-solver, scikit-rf and gmsh in a virtual environment of its own for `make em`). `.ci/run` installs those that are missing from the package registries, stops with a message where signoff, Icarus Verilog 13, KLayout, the PDK or the flow is missing, and runs `make test` and `make signoff`. The datasheet's plots are drawn with matplotlib by doc/plots.py and flow/em/plots.py.

## Layout of the project

| folder | content |
| --- | --- |
| spice/ | one subcircuit a file: `unavar_top` (the amplifier with its code register), `unavar` (the amplifier), `unavar_core`, `unavar_gain_cell`, `unavar_bias_mirror`, `unavar_bias_ref`, `unavar_ctrl_ladder`, `unavar_xfmr`, and the code table that `make trim` writes |
| layout/ | the core's klayout.db script and the generator of its image |
| rtl/ | the code register |
| flow/ | the code register's flow configuration, constraints, flow script and bench, and the generator of its transistor netlist |
| benches/ | ngspice testbenches, their measurement scripts, the trim search, the model bench and the configurations of the crossings, the compression sweep and the mid-scale comparison |
| model/ | the real-number SystemVerilog model and its parameters at each process corner |
| tb/ | the self-checking Icarus testbenches of the model and of the code register around it |
| signoff/ | the locked limits, the configurations of the amplifier and of the drawn core, and the pending list |
| tests/ | tests of the measurements and of the transformer model, their inputs in tests/cases, the kit's EM solution of a 2 nH octagon in tests/fixtures, planted faults in tests/faults |
| doc/ | datasheet, real-number model, code register testbench, layout, design review, design failures, crossings, and the generators of the datasheet's plots and mid-scale table |
