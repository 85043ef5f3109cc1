Core layout
===========

The core (``unavar_core``) holds both gain cells and the bias mirror. It is drawn by one klayout.db script, ``layout/unavar_core.py``, which places the kit's PCells from the SG13_dev library (nmos, cmim, rppd, rhigh, ptap1) and wires them with rectangles and via arrays. The transformers stay outside the core. The core measures 196.6 um by 111.8 um, of which signoff counts 21,868 um2 as drawn area.

.. figure:: img/unavar_core_layout.png

   The drawn core. The image is generated from the GDS by ``layout/core_png.py`` with KLayout's LayoutView (``make layout-png``).

Floorplan
---------

The signal runs from left to right along one horizontal centre line. The first stage sits at the input edge and the second at the output edge, with a 100 um slot between them for the interstage transformer, which is drawn with the top level. The first stage's drain ports and the second stage's gate ports face each other across the slot. Below both stages a channel carries vss and the control and bias lines to the input edge, and below the channel sit the two 3 pF gate-bias decoupling capacitors. The slot width and every device size are named constants at the top of the script, so a size change in the schematic is one line there.

Each stage is mirror-symmetric about the centre line, the p half above and the n half below. Outward from the centre line each half has the vss bus with its substrate tie, the gain and varactor rows, the gate bar and the drain bus. The varactor row sits beside its gain row on the gate side, with the same 2 um by 0.13 um fingers in the same orientation, and both rows share one gate bar. The DC block is placed outward of the varactor row, and its rhigh feed beside the block. The bias replica is placed on the centre line beside the gain rows, with its rhigh feed below it.

The cross-coupling runs through two TopMetal1 columns between the varactor row and the gain row. Each drain bus leaves on TopMetal2, drops to its own column and runs across the centre line to the opposite DC block's top plate. Both drains have the same lengths on each layer and one crossing each, because each TopMetal2 bus also runs over the other drain's column. The nearer column keeps 3.5 um from the varactor's control bus, so the residual coupling from each drain to the varactor on its own side is 0.19 fF on one side and 0.12 fF on the other. Metal that serves only one half (the vss spine and the bias lines) is drawn as far above the centre line as below it, so both drains see the same metal.

Ports
-----

Every port is labelled in the top cell on the metal named below.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Metal
   * - g1p, g1n
     - input edge, either side of the centre line
     - TopMetal2
   * - d1p, d1n
     - first stage, facing the slot
     - TopMetal2
   * - g2p, g2n
     - second stage, facing the slot
     - TopMetal2
   * - d2p, d2n
     - output edge
     - TopMetal2
   * - vss
     - input edge, top line of the channel
     - TopMetal1
   * - vctrl, ib1, vg1, ib2, vg2
     - input edge, channel, in this order downward
     - Metal4

Current density
---------------

The drain wiring is sized for 12 mA a gain transistor, its current at the fast corner and 125 C, against the kit's electromigration limits for 11 years at 105 C (SG13G2 Process Specification, section 2.15, Maximum Current Densities): 1 mA/um of Metal1 (0.36 mA for widths up to 0.36 um), 2 mA/um of Metal2 to Metal5, 15 mA/um of TopMetal1, 16 mA/um of TopMetal2, 0.3 mA a contact, 0.4 mA a Via1 to Via4, 1.4 mA a TopVia1 and 10 mA a TopVia2. A strip between two fingers carries 1 mA. Each drain strip rises through five Via1 and five Via2 cuts to a 0.6 um Metal3 strip, and each source strip runs a 0.38 um Metal2 strip beside its Metal1, because Metal1 alone takes only 0.36 mA at the finger pitch. The drain bus and the drain ports are 3 um of TopMetal2. The script refuses to draw a layout whose strips or drain bus would exceed these limits at the finger current in ``FINGER_CURRENT_MA``, 0.5 mA at the hot corner, which the replica mirror holds whatever the finger count.

Building and sign-off
---------------------

``make layout`` writes ``build/layout/unavar_core.gds`` with ``klayout -zz``, which loads the kit's PCells from ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`` in the sg13g2 technology. ``make signoff`` builds it first. The configuration ``signoff/unavar_core.toml`` (kind analog) runs the kit's DRC, LVS against the core's schematic with both subcircuits, extraction with capacitance, and the bracket bench on the extracted core at three corners. The bench's bias reference and control ladder are not drawn, so they are included as schematics. The planted layout fault joins each DC block to the drain on its own side, and LVS catches it.

Each RF transistor is extracted finger by finger as a separate instance (ng=1, w=2u, no m), and every gain and varactor finger carries rfmode=1 and pre_layout=0. The replicas stay in the plain mode.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 125 C
   * - varactor through its block over Cgd, code 0 (at least 1)
     - 1.267
     - 1.262
     - 1.269
   * - varactor through its block over Cgd, code 7 (at most 1)
     - 0.636
     - 0.632
     - 0.634
   * - Cgd of a first-stage gain transistor
     - 17.3 fF
     - 17.2 fF
     - 17.4 fF

The figures come from ``signoff run signoff/unavar_core.toml`` by ``.ci/run`` on a clean clone of commit abce120. DRC finds no error, and LVS matches. The extracted wiring adds 319 fF in all, 31 fF from each drain to vss, 9.3 fF from each gate to vss and 2.6 fF between the two drains of a stage. Cgd in the extracted core is 7.6 fF below the schematic's 24.9 fF at typical. The kit's model drops its own estimate of overlap and fringe capacitance when pre_layout=0, which takes one 24-finger device from 24.9 to 15.7 fF at 0.8 V of gate bias, and the drawn wiring adds 1.6 fF back.

Kit notes
---------

The kit's KLayout PCells already draw EXTBlock on rppd and rhigh and nSD on rhigh, which Magic leaves out when it writes a layout, so the script adds neither. A TopVia2 with no TopMetal1 under it passes the kit's DRC deck as signoff runs it, and only LVS sees the open. Magic gives a varactor's shared diffusion to one finger and writes as=0 for the others, and the kit's model computes default junction areas wherever as is 0, so the control node carries about twice its drawn junction area (16 against 7.4 um2 for nine fingers, when the varactor had nine) in simulation.
