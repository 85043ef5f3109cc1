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

The amplifier is specified from -40 to 125 C at 1.08 to 1.32 V on the typical, slow and fast corners of the kit. The gain transistors carry about 5.2 mA each at typical and draw their gate bias from replica mirrors of a constant-gm reference. The gate bias settles within 100 ns of the end of the supply ramp. The figures of every row are in the README's table of results, from the sign-off run on the extracted core.

Neutralization code
-------------------

Code 0 puts the varactor control at ground, where the varactors are inverted and their capacitance through the DC block is largest (about 1.27 times Cgd at typical on the extracted core). Code 7 puts the control at a replica of the gate bias, where the varactors are depleted (about 0.64 times Cgd). Codes 1 to 6 lie across the varactor's C-V transition, around a tap that a threshold replica of the varactor's own finger sets at the gate bias less the varactor's threshold, so a code keeps its place on the C-V curve over supply and temperature. A code step is about 0.1 of Cgd.

The code of each process corner comes from the trim search (``make trim``), which runs all eight codes at the nine supply and temperature points of the corner and keeps the code with the largest least margin over S21, S12, S11, Rollett K and delta in both modes and the neutralization ratio. It chose code 3 at the typical, slow and fast corners. The trim bench's own rows hold Rollett K above 1, delta below 1 and no driving-point flag at every code, because the code register resets to mid-scale (code 4) and a load can pass through other codes.

Main curves
-----------

.. image:: img/sparam_corners.png

Differential S21 and S11 at code 3 at typical and at the two points where S21 (ss, 1.08 V, 125 C) and S11 (ss, 1.32 V, -40 C) are worst, on the extracted core, from the run folders of ``signoff run signoff/unavar.toml`` by ``.ci/run`` on a clean clone of commit abce120, drawn by ``python3 doc/plots.py build/signoff/unavar/spec doc/img``. S21 peaks near 22.5 GHz, and the band lies on its upper slope, where S11 has its minimum.

The figures of every row, at typical and at the worst corner, are in the README's table of results.
