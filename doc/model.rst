Real-number model
=================

The real-number model (model/unavar_model.sv) describes the amplifier at 24.125 GHz as a memoryless two-port in complex baseband, for SystemVerilog benches that need the amplifier's response but cannot run its transistors. It gives the output wave from the input wave through the small-signal S21 of the selected neutralization code and a compression curve, and the wave leaving the input from the wave entering the output through S12. S21, S12 and the compression curve follow the code, the supply and the temperature through tables that the model bench fits to the extracted core at one process corner. The model runs in Icarus Verilog 13 with ``iverilog -g2012``.

Equations
---------

The waves are power waves referred to the 100 ohm differential port, in square-root watts, so that the squared magnitude of a wave is its available power. With code :math:`c`, supply :math:`V` and temperature :math:`T`, the output wave is

.. math::

   b_2 = S_{21}(c, V, T)\, a_1\, g(u)\, e^{j \phi(u)}, \qquad
   b_1 = S_{12}(c, V, T)\, a_2

where the compression follows Rapp's AM-AM curve with the same smoothness for the AM-PM:

.. math::

   u = \frac{|S_{21}\, a_1|}{\sqrt{10^{(P_{sat} - 30)/10}}}, \qquad
   g(u) = \left(1 + u^{2p}\right)^{-1/(2p)}, \qquad
   \phi(u) = \Phi \, \frac{u^{2p}}{1 + u^{2p}}

:math:`P_{sat}` is the saturated output power in dBm, :math:`p` the smoothness and :math:`\Phi` the phase shift at saturation in degrees. The input 1 dB compression point is therefore

.. math::

   P_{1dB,in} = P_{sat} - |S_{21}|_{dB} + \frac{10}{p} \log_{10}\left(10^{p/10} - 1\right)

S21 and S12 are held in dB and in unwrapped degrees, :math:`S = 10^{D/20} e^{j \pi \theta / 180}`. Each of :math:`D`, :math:`\theta`, :math:`P_{sat}`, :math:`p` and :math:`\Phi` is interpolated between the nine grid points of supply (1.08, 1.2 and 1.32 V) and temperature (-40, 27 and 125 C) by quadratic Lagrange polynomials in each axis:

.. math::

   X(V, T) = \sum_{i=1}^{3} \sum_{k=1}^{3} \ell_i(V)\, m_k(T)\, X_{ik}, \qquad
   \ell_i(V) = \prod_{n \ne i} \frac{V - V_n}{V_i - V_n}

and :math:`m_k(T)` likewise over the temperatures. The compression parameters are fitted at the table code only, and every code uses the same curve against its own small-signal output :math:`|S_{21} a_1|`. S11 and S22 are not modelled, so :math:`b_1` does not depend on :math:`a_1` and :math:`b_2` does not depend on :math:`a_2`.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Unit
     - Description
   * - code[2:0]
     - input
     - logic
     -
     - neutralization code, code[0] the least significant bit
   * - vdd
     - input
     - real
     - V
     - supply
   * - temp
     - input
     - real
     - C
     - junction temperature
   * - a1_re, a1_im
     - input
     - real
     - sqrt(W)
     - wave entering the input port
   * - a2_re, a2_im
     - input
     - real
     - sqrt(W)
     - wave entering the output port
   * - b2_re, b2_im
     - output
     - real
     - sqrt(W)
     - wave leaving the output port
   * - b1_re, b1_im
     - output
     - real
     - sqrt(W)
     - wave leaving the input port, S12 times a2

The outputs follow every change of an input within the same time step. They are NaN while the parameters are not loaded, while code holds an X or Z bit and while vdd or temp is NaN, which is the real-number form of an unknown. A supply or temperature outside the grid is held at the nearest edge of the grid, and the model prints one warning the first time that happens. The model does not extrapolate.

The parameter file is named by the plusarg ``+unavar_params=FILE`` (the parameter ``PLUSARG`` renames it) and is read at time zero. A missing plusarg or file, a garbled number, a missing, repeated or unknown entry, a value off the grid or a line with the wrong number of fields stops the simulation with ``$fatal``. The model has no default parameters.

Parameter file
--------------

The file is plain text, one entry a line, with fields separated by blanks. A line that begins with ``#`` is a comment and blank lines are ignored, but a comment cannot follow an entry on the same line. The first entry must be ``unavar_model_params 1``, and the axes must come before the tables. Every entry below must be present exactly as often as the table says.

.. list-table::
   :header-rows: 1

   * - Entry
     - Fields
     - Count
   * - ``unavar_model_params``
     - format version, 1
     - 1
   * - ``corner``
     - name of the process corner of the fit (information only)
     - 1
   * - ``table_code``
     - code at which the compression was fitted (information only)
     - 1
   * - ``supplies``
     - the three supplies of the grid in V, rising
     - 1
   * - ``temperatures``
     - the three temperatures of the grid in C, rising
     - 1
   * - ``s21``
     - code, supply, temperature, S21 in dB, S21 in degrees
     - 72, one for each code and grid point
   * - ``s12``
     - code, supply, temperature, S12 in dB, S12 in degrees
     - 72, one for each code and grid point
   * - ``compression``
     - supply, temperature, saturated output power in dBm, smoothness (above 0), AM-PM at saturation in degrees
     - 9, one for each grid point

A supply or temperature in a table entry must equal one of the values on its axis line as written. The degrees of each code lie on the branch nearest to that code's value at 1.2 V and 27 C, and those centre values are unwrapped from the table code outwards, so the quadratic interpolation never crosses a jump of 360 degrees.

Parameters of each corner
-------------------------

model/params/ holds one parameter file for each process corner of sign-off (unavar_params_tt.txt, unavar_params_ss_cold.txt and unavar_params_ff_hot.txt). They are generated by ``make model-params``, which runs the model bench at tt, ss_cold and ff_hot (``signoff sim signoff/unavar.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/model-params``) and copies the file that the bench wrote at each corner. The first lines of each file name the bench and the copy. Each corner's file describes that corner's process at all nine supply and temperature points, so the supply and temperature of the corner's own name select only the point that sign-off judges. The committed files come from one run of ``make model-params`` on commit f2422c1, started at 13:41 UTC on 25 December 2026, which took about 14 minutes for the three corners one after another, beside other runs. A bench that needs the amplifier at typical takes model/params/unavar_params_tt.txt.

The model bench also queries the model with the committed file of its own corner at every code and at all thirteen points of its ac runs, and prints the largest S21 distance from the transistors as shipped_s21_error_db. Row model_shipped_agreement holds it at typical to the specification's 1 dB, because the bench's other figures judge the file that it fits in its own run folder, which a stale committed file would not change. In the run above, which read the files then committed, fitted on the circuit before the side-by-side windings were moved apart, it gave 0.61 dB at tt, 0.53 dB at ss_cold and 0.64 dB at ff_hot, each at code 0, 1.26 V, 80 C; with the files that it wrote, the row read 0.082 dB at tt in ``make signoff`` on commit 3fcc256.

.. list-table:: The model bench at each corner in that run (model against the extracted layout, S21 and P1dB at code 3 from the model)
   :header-rows: 1

   * - Corner
     - S21 error
     - Phase error
     - S12 error
     - S21, least over the points and at 1.2 V, 27 C
     - Input P1dB, least and at 1.2 V, 27 C
     - Wall time
   * - tt
     - 0.082 dB
     - 0.12 degrees
     - 0.83 dB
     - 16.72 and 18.61 dB
     - -14.08 and -13.78 dBm
     - 4 min 32 s
   * - ss_cold
     - 0.090 dB
     - 0.16 degrees
     - 0.64 dB
     - 14.92 and 16.71 dB
     - -12.71 and -12.41 dBm
     - 3 min 55 s
   * - ff_hot
     - 0.075 dB
     - 0.12 degrees
     - 1.27 dB
     - 18.33 and 20.02 dB
     - -15.30 and -15.15 dBm
     - 4 min 42 s

The S21 error is largest at 1.26 V and 80 C and at code 7, the least neutralized code, at every corner.

Model bench
-----------

The model bench (benches/model.py, bench ``model`` of signoff/unavar.toml) simulates the extracted core between the geometry-based transformer models, the schematic bias reference and control ladder, through the header and netlist that signoff gives a command bench, at the corner that it is given. It runs at most eight ngspice runs at a time, one thread each, in separate folders.

- An ac run (benches/model_ac.sp) at each of the nine grid points and at four points between them (1.14 V and 0 C, 1.26 V and 80 C, 1.14 V and 80 C, 1.26 V and 0 C) sets the eight codes in turn with ``alter`` on the code sources and reads the differential S21 and S12 at 24.125 GHz from a four-port S-parameter analysis with 50 ohm ports.
- A transient (benches/model_tran.sp) at each grid point drives the table code with a 24.125 GHz tone from 50 ohm per side into 50 ohm per side, stepped through seven levels of 0.55 ns each. The levels put the small-signal output at -6, -1, 1.5, 3.5, 5.5, 7.5 and 9.5 dBm, which is about -25 to -9 dBm of input at typical. In the transients of the tt run of ``make model-params`` on commit f2422c1 (Parameters of each corner) they span 0.05 to 2.8 dB of compression at 1.2 V, 27 C, and 0.04 to 3.5 dB over the nine points. The gain and phase of each step are read by a single-bin DFT over its last six cycles. The transient starts once its point's ac run has given the table code's S21.
- A least-squares fit of Rapp's curve in dB gives the small-signal gain, the saturated output power and the smoothness at each grid point, and a linear fit of the phase gives the AM-PM. The transient's small-signal gain differs from the ac run's S21 at the same point, through the trapezoidal rule's shift of the tone at the transient's step and the amplifier's own gain at the first step's level (design failures, section Transient gain below the ac S21), so the saturated output power written into the parameter file is moved by the difference, which keeps the model's input P1dB at the transient's.
- The bench writes the parameter file into its run folder, runs the model in Icarus (benches/model_query.sv) at every code and point in small signal and over an input sweep from -45 to 10 dBm in 0.05 dB steps at the table code, and compares the answers with the transistors.
- It then runs the model in small signal again on the committed file of its corner, model/params/unavar_params_CORNER.txt, at every code and point, in a folder of its own (shipped), and compares those answers with the same transistor runs.

A failed or unfinished ngspice run, an error in its log, a missing or garbled table, a window outside the data, a sweep that does not reach 1 dB of compression, a missing committed parameter file, a failed Icarus run or a wrong count of answers stops the bench with a message and a non-zero exit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - s21_error_db
     - largest difference of S21 in dB between the model and the transistors, over every code at the four points between the grid points
   * - s21_phase_error_deg, s12_error_db
     - the same for the phase of S21 in degrees and for S12 in dB
   * - s21_grid_error_db
     - the same at the grid points, a check of the file and the reader
   * - shipped_s21_error_db, shipped_s12_error_db
     - largest difference of S21 and of S12 in dB between the model on the committed file of the corner (model/params) and the transistors, over every code at the grid points and the points between
   * - s21_min_db, s21_typ_db
     - the model's S21 at the table code, least over the grid and the points between it, and at 1.2 V, 27 C
   * - ip1db_POINT_dbm
     - the model's input P1dB at the table code at each grid point, read from its own answers
   * - psat_POINT_dbm, smoothness_POINT, ampm_POINT_deg
     - the compression parameters written for each grid point
   * - ip1db_error_db
     - largest difference between the model's input P1dB and the transistors', interpolated between the transient's steps
   * - compression_fit_error_db, ampm_fit_error_deg
     - largest residual of the Rapp and AM-PM fits over the steps and grid points

Three rows hold the bench at typical. model_agreement holds s21_error_db and model_shipped_agreement holds shipped_s21_error_db at most 1 dB, the specification's own limit, and model_s21 holds s21_min_db at least 7 dB, the specification's S21 limit, applied to the model's own gain. The planted fault of the rppd across the second gates written 1.1u long for 11u (tests/faults/second_gate_load_slip.patch) is caught by model_s21.

Limits
------

- The model is memoryless. It has no bandwidth and no group delay, and it holds only the response at 24.125 GHz, so a modulated signal sees the same gain at every offset.
- S11 and S22 are not modelled.
- A change of code takes effect at once. The real control ladder settles within about 100 ns, and the code register resets to mid-scale, which the model sees only as the code at its input.
- Power-up, bias start-up and the supply's own dependence on time are not modelled. The supply and temperature are static inputs.
- The compression is fitted at the table code. Other codes use the same curve against their own small-signal output, which puts the input P1dB within 2.02 dB of the transistors' at every code, and within 0.38 dB at codes 2 to 6 (Compression at every code).
- AM-PM follows the shape of the AM-AM curve, which leaves up to 2.9 degrees of error beside the transistors' phase over the steps (Recorded figures).
- Noise, mismatch and harmonics are not modelled.

Recorded figures
----------------

The figures below come from the tt run of ``make model-params`` on commit f2422c1 (above). The transistor figures are from the extracted core between the geometry-based transformer models, with the schematic reference and ladder, and the model figures are from the model in Icarus with the parameters that the same run fitted, which are the committed model/params/unavar_params_tt.txt (commit 3fcc256). The bench took 4 min 32 s of wall time beside other runs. Its shipped figures read the files that it replaced, fitted on an earlier circuit: shipped_s21_error_db was 0.61 dB there. It prints where the S21 error is largest but not where the least S21 lies. The place given is the grid point at which the fitted parameter file holds the same S21.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - S21 error over every code at the four points between the grid points
     - 0.082 dB (code 7, 1.26 V, 80 C)
     - model against the extracted layout
   * - S21 phase error, same points
     - 0.12 degrees
     - model against the extracted layout
   * - S12 error, same points
     - 0.83 dB
     - model against the extracted layout
   * - S21 error at the grid points
     - 5e-7 dB
     - model against the extracted layout
   * - S21 at code 3, 1.2 V, 27 C
     - 18.61 dB
     - model
   * - least S21 at code 3 over the grid and the points between
     - 16.72 dB (1.08 V, -40 C)
     - model
   * - input P1dB error
     - 0.108 dB
     - model against the extracted layout
   * - largest residual of the Rapp fit
     - 0.0096 dB
     - fit to the extracted layout
   * - largest residual of the AM-PM fit
     - 2.8 degrees
     - fit to the extracted layout

.. list-table:: Input P1dB and compression parameters at code 3 (model, fitted to the extracted layout)
   :header-rows: 1

   * - Supply
     - Temperature
     - Input P1dB
     - Saturated output
     - Smoothness
     - AM-PM at saturation
   * - 1.08 V
     - -40 C
     - -12.27 dBm
     - 8.24 dBm
     - 1.26
     - 5.0 degrees
   * - 1.08 V
     - 27 C
     - -13.46 dBm
     - 7.81 dBm
     - 1.28
     - 2.6 degrees
   * - 1.08 V
     - 125 C
     - -13.11 dBm
     - 7.36 dBm
     - 1.32
     - -1.5 degrees
   * - 1.2 V
     - -40 C
     - -12.93 dBm
     - 9.51 dBm
     - 1.14
     - 7.3 degrees
   * - 1.2 V
     - 27 C
     - -13.78 dBm
     - 8.98 dBm
     - 1.20
     - 4.6 degrees
   * - 1.2 V
     - 125 C
     - -13.00 dBm
     - 8.44 dBm
     - 1.29
     - 0.4 degrees
   * - 1.32 V
     - -40 C
     - -13.55 dBm
     - 10.78 dBm
     - 1.04
     - 9.1 degrees
   * - 1.32 V
     - 27 C
     - -14.08 dBm
     - 10.13 dBm
     - 1.11
     - 6.4 degrees
   * - 1.32 V
     - 125 C
     - -12.91 dBm
     - 9.47 dBm
     - 1.24
     - 2.1 degrees

The p1db bench gave -14.35 dBm of input P1dB at typical on the extracted core in ``make signoff`` on commit 3fcc256, with its ten levels stepped within one transient at a step of at most 0.5 ps. Its reference is its own gain at -40 dBm, while the model bench's is the small-signal gain of the fit.

With the planted fault of the rppd across the second gates written 1.1u long for 11u, about 90 ohm for 730 ohm (tests/faults/second_gate_load_slip.patch), applied by sign-off to a copy of the circuits and benches in ``make signoff`` on commit 3fcc256, the model bench gave 6.69 dB for s21_min_db and 8.71 dB for s21_typ_db, so model_s21 (at least 7 dB) missed and the fault was caught.

Compression at every code
-------------------------

``make compression`` runs the bench's transients at all eight codes at the nine supply and temperature points of tt (benches/compression.toml), fits each as the bench fits the table code, and compares the transistors' input P1dB with the model's, which keeps the table code's curve for every code. The figures below come from one run of ``make compression`` on commit 3fcc256 with four ngspice runs at a time (MODEL_JOBS=4), started at 14:26 UTC on 25 December 2026 beside ``make signoff``, which took 28 min 24 s. The transistor figures are from the extracted core between the geometry-based transformer models, the model figures from the model in Icarus with the parameters of the same run, which equal model/params/unavar_params_tt.txt.

.. list-table:: Input P1dB at each code at tt
   :header-rows: 1

   * - Code
     - Transistors at 1.2 V, 27 C
     - Transistors over the nine points
     - Model at 1.2 V, 27 C
     - Largest error of the model
     - Saturated output of the transistors' fit

   * - 0
     - -13.71 dBm
     - -14.22 to -12.44 dBm
     - -12.60 dBm
     - +2.02 dB (1.32 V, -40 C)
     - 7.21 to 12.29 dBm
   * - 1
     - -13.57 dBm
     - -13.77 to -12.38 dBm
     - -13.05 dBm
     - +0.70 dB (1.2 V, -40 C)
     - 7.35 to 11.40 dBm
   * - 2
     - -13.74 dBm
     - -13.88 to -12.34 dBm
     - -13.44 dBm
     - +0.33 dB (1.08 V, -40 C)
     - 7.32 to 10.88 dBm
   * - 3
     - -13.89 dBm
     - -14.13 to -12.37 dBm
     - -13.78 dBm
     - +0.11 dB (1.2 V, 27 C)
     - 7.27 to 10.74 dBm
   * - 4
     - -13.96 dBm
     - -14.25 to -12.40 dBm
     - -14.03 dBm
     - -0.15 dB (1.32 V, -40 C)
     - 7.21 to 10.59 dBm
   * - 5
     - -13.99 dBm
     - -14.31 to -12.40 dBm
     - -14.18 dBm
     - -0.27 dB (1.32 V, -40 C)
     - 7.16 to 10.39 dBm
   * - 6
     - -13.98 dBm
     - -14.33 to -12.39 dBm
     - -14.29 dBm
     - -0.38 dB (1.32 V, -40 C)
     - 7.09 to 10.13 dBm
   * - 7
     - -13.73 dBm
     - -14.00 to -12.09 dBm
     - -14.55 dBm
     - -1.23 dB (1.32 V, -40 C)
     - 6.90 to 9.33 dBm

A positive error means that the model compresses at a higher input than the transistors. At 1.2 V, 27 C the transistors' input P1dB moves by only 0.42 dB over the eight codes, while the model's moves with the small-signal gain, by 1.95 dB from code 0 to code 7. The table code's curve therefore holds codes 2 to 6 within 0.38 dB, and the error grows towards the ends of the code range, to 1.23 dB at code 7 and to its largest, 2.02 dB, at code 0, both at 1.32 V, -40 C. The largest residual of the Rapp fit over all 72 transients was 0.083 dB, against 0.0096 dB at the table code.

Time step
---------

The transient has no tmax below its 2 ps print step, because the truncation error at reltol 1e-4 already keeps the step near 0.35 ps. ngspice was run once more on the bench's transient deck at 1.2 V and 27 C, taken from a run of the bench on the content of commit fdd52da, with tmax 0.1 ps (38,573 time points against 10,523, extracted core) moved the gain of each step by 0.008 to 0.035 dB, the fitted input P1dB by 0.03 dB (-15.34 against -15.31 dBm), the saturated output power by 0.007 dB, the smoothness by 0.001 and the AM-PM by 0.24 degrees. It took 7 min 45 s on one thread.

Testbench
---------

tb/unavar_model_tb.sv checks the model alone against tests/cases/model_params.txt, whose tables are quadratics in supply and temperature written by tests/cases/write_model_params.py, so that interpolation must give the formula exactly. It checks gain and phase at a grid point and at two points between grid points, the input 1 dB compression point, the AM-PM there and the saturated output, isolation with and without an input, codes 1 and 4 (whose bits mirror each other) in both orders, a supply above the grid and an unknown code bit. It ends with ``$fatal`` when a check fails. tests/test_model.py runs it, and runs it again on garbled copies of the parameter file, each of which must stop the simulation.
