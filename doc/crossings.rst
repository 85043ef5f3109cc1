Crossings
=========

Each block's shortest bench was run once outside the sign-off corners, at the crossings that the specification's ranges allow, with ``make crossings`` (``signoff sim benches/crossings.toml bias startup control bracket sparam --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs --samples 0``). The configuration benches/crossings.toml includes the sign-off configuration and adds three corners. Every figure is from the extracted core, with the reference, the ladder and the transformers as schematics, and the code table's code 3. Benches whose rows sweep supply and temperature (sparam, bracket, control) ran at each point of their rows, the others at the corner's own point.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors and capacitors
     - Supply
     - Temperature
     - Crossing
   * - ss_cold
     - ss
     - wcs
     - 1.08 V
     - -40 C
     - slow and cold
   * - ff_hot_low
     - ff
     - bcs
     - 1.08 V
     - 125 C
     - fast and hot at low supply
   * - ss_bcs
     - ss
     - bcs
     - 1.08 V
     - -40 C
     - slow transistors with fast passives
   * - ff_wcs
     - ff
     - wcs
     - 1.08 V
     - 125 C
     - fast transistors with slow passives

Every block worked at all four corners, and every row held. The worst figure of each row over the four corners is below. The figures come from ``make crossings`` on commit f2422c1, on the extracted core between the geometry-based transformer models.

.. list-table::
   :header-rows: 1

   * - Block and bench
     - Figure
     - Worst
     - Where
   * - whole amplifier, sparam
     - S21 at 24.125 GHz
     - 14.76 dB
     - ss_bcs, 125 C, 1.08 V (14.92 dB at ss_cold, -40 C, 1.08 V)
   * - whole amplifier, sparam
     - worst S11 from 24.0 to 24.25 GHz
     - -7.86 dB
     - ss_bcs, -40 C, 1.32 V
   * - whole amplifier, sparam
     - S12 at 24.125 GHz
     - -68.6 dB
     - ff_wcs, 27 C, 1.08 V
   * - whole amplifier, sparam
     - least Rollett K, differential and common mode
     - 104 and 31.8
     - ff_wcs, 27 C, 1.08 V and ss_bcs, -40 C, 1.32 V
   * - whole amplifier, sparam
     - driving-point flags
     - 0
     -
   * - gain cells, bracket
     - varactor over Cgd at code 0 and code 7
     - 1.205 and 0.670
     - ss_bcs, 125 C, 1.08 V and ff_wcs, -40 C, 1.32 V
   * - gain cells, bracket
     - varactor over Cgd at code 3, drains at the amplifier's operating point
     - 0.932 to 1.006
     - ff_wcs, 125 C, 1.08 V and ss_bcs, -40 C, 1.32 V
   * - ladder, control
     - control node against its tap, eight codes, 125 C
     - 0.048 mV
     - ss_bcs, 1.08 V
   * - reference, startup
     - reference current after power-up and after release from the zero-current state
     - 30.4 uA
     - ss_cold
   * - reference and mirror, bias
     - gate-bias settling after a 20 ns ramp
     - 53 ns
     - ss_cold
   * - whole amplifier, startup
     - supply power with no input
     - 34.9 mW
     - ff_hot_low

At ss_bcs, where the slow transistors meet the best-case capacitors, S11 lies between -8.47 and -7.86 dB over the nine supply and temperature points, and reads -7.97 dB at 1.08 V and -40 C.

The power row is specified at typical only and is shown here for the spread. The reference and the mirror are unchanged since the crossings run on commit 3288b19, which read the reference's PMOS outputs 72 mV above their saturation voltage at ff_hot_low (183 mV at ss_cold); that margin was not read again.
