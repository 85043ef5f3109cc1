# Unavar

Unavar is a 24.125 GHz differential receive amplifier for an automotive radar receiver on IHP SG13G2. Two common-source differential stages in sg13_lv MOS are coupled by lumped transformers. Each stage is neutralized by a cross-coupled pair of MOS varactors with the gain transistors' finger geometry, tuned by a 3-bit code, so that the neutralization can follow Cgd from one process corner to the next. A constant-gm reference biases the gain transistors through replica mirrors, and a ladder of constant-gm taps sets the varactors' control voltage.

```
                     code[2:0]
                         |
                 +---------------+   iladder   +------------+
                 |  ctrl_ladder  |<------------|  bias_ref  |
                 +---------------+             +------------+
                         | vctrl                  | ib1, ib2
                         v                        v
         +------+ g1 +-----------+ d1 +------+ g2 +-----------+ d2 +------+
 inp/inn | T_in |--->| gain_cell |--->| T_mid|--->| gain_cell |--->| T_out| outp/outn
         +------+    +-----------+    +------+    +-----------+    +------+
          ct: vg1                     ct: vdd, vg2                 ct: vdd
                  core: gain cells, interstage damping, bias mirror (vg1, vg2)
```

## Results

@RESULTS@

## Using it

| command | what it does |
| --- | --- |
| `make typical` | the whole amplifier at typical: prints S21, S12, S11, NF and supply power |
| `make test` | the tests of the project's own measurements and of the kit's resistor noise |
| `make signoff` | `signoff run` on every configuration in signoff/ |

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason. The project also needs ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, and Python 3 with NumPy and pytest.

## Layout of the project

| folder | content |
| --- | --- |
| spice/ | one subcircuit a file: `unavar` (top), `unavar_core`, `unavar_gain_cell`, `unavar_bias_mirror`, `unavar_bias_ref`, `unavar_ctrl_ladder`, `unavar_xfmr`, the estimated wire loads and the code table |
| benches/ | ngspice testbenches and their measurement scripts |
| signoff/ | the locked limits, the project's configuration and the pending list |
| tests/ | tests of the measurements, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, design failures |
