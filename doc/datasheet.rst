Unavar datasheet
================

Unavar amplifies a 24.125 GHz differential signal from a 100 ohm differential source into a 100 ohm differential load. Two neutralized common-source stages in sg13_lv MOS sit between three lumped transformers. The neutralization code selects one of eight control voltages for the cross-coupled varactors, so that one code a process corner keeps the amplifier matched, isolated and stable over supply and temperature.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input, 50 ohm per side, common mode grounded by the input transformer's centre tap
   * - outp, outn
     - output
     - differential output, 50 ohm per side, common mode grounded by the output transformer's centre tap
   * - vdd
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V, 20 pF of decoupling on chip
   * - vss
     - ground
     - substrate and signal ground
   * - code0, code1, code2
     - input
     - neutralization code (code0 is the least significant bit), CMOS levels of vdd, static in operation

Operating conditions
--------------------

The amplifier is specified from -40 to 125 C at 1.08 to 1.32 V on the typical, slow and fast corners of the kit. The gain transistors carry about 5.6 mA each at typical (28.0 mW from the supply in the startup bench, less 0.8 mA for the bias blocks in the bias bench) and draw their gate bias from replica mirrors of a constant-gm reference. The gate bias settles within 100 ns of the end of the supply ramp.

Neutralization code
-------------------

Code 0 puts the varactor control at ground, where the varactors are inverted and their capacitance through the DC block is largest (about 1.3 times Cgd at typical). Codes 1 to 6 step the control up by the drop of a constant-gm current across rppd, 60 mV a step at 27 C. Code 7 puts the control at a replica of the gate bias, where the varactors are depleted (about 0.78 times Cgd). The first release uses code 5 at every corner. The rows hold that code only, but Rollett K stays above 2.6 at every code at the points that were swept code by code: typical, the slow and the fast corner at -40 C and 1.32 V, and the fast corner at 125 C and 1.08 V.

Main curves
-----------

.. image:: img/sparam_corners.png

Differential S21 and S11 at code 5 at typical and at the two points where S21 (ss, 1.08 V, 125 C) and S11 (ss, 1.32 V, -40 C) are worst, from the run folders of ``signoff run signoff/unavar.toml`` on the schematic, drawn by ``python3 doc/plots.py build/signoff/unavar/spec doc/img``.

The figures of every row, at typical and at the worst corner, are in the README's table of results.
