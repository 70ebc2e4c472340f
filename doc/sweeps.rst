Model sweeps
============

The real-number model (doc/model.rst) is cheap enough to run at every trim
code, every 5 C from -40 to 125 C (and 27 C) and every 0.1 V from 2.3 to
3.6 V, which the transistors are not. ``make sweeps`` first runs the model
bench at tt, slow and fast, so that each corner's parameters are fitted to
that corner's own block simulations in the same run, and then runs the model
over the whole grid with them. It is kept out of CI.

What was run
------------

Every figure below comes from one run of ``make sweeps`` on the tree of
commit 57d3e76 with the model, its bench and these records added. It took
4.0 minutes with two cores, nearly all of it in the three model benches.
The commands were::

    signoff sim signoff/ninvref.toml model --corner tt,slow,fast --samples 0 --out build/sweeps/signoff -j 2
    python3 benches/model/sweeps.py build/sweeps/signoff build/sweeps tt slow fast

As in every bench, ninvref_core is simulated from its extracted layout and
the other cells from their schematics. The run leaves these tables in
``build/sweeps``, each with a header line and one row a point.

.. list-table::
   :header-rows: 1

   * - table
     - contents
   * - model_grid.csv
     - VREF at every corner, temperature, supply and code (47040 points)
   * - tc_box.csv
     - the code that a 27 C, 3.3 V trim picks, and the box coefficient and
       the largest distance from target over temperature at that code, for
       every supply
   * - vref_code.csv
     - VREF at every code, 27 C and 3.3 V
   * - line.csv
     - VREF's change from 2.3 to 3.6 V at the trimmed code, for every
       temperature
   * - startup.csv
     - settling of the model as the startup bench runs it (code -1, VDD and
       VDDD ramping together), from VDD crossing 2.3 V to within 1 %
   * - agreement.csv
     - the model bench's own largest distance from the whole circuit, and
       where

Fitted parameters
-----------------

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow
     - fast
   * - VG0 (V)
     - 0.9843
     - 0.9845
     - 0.9842
   * - VBE0 (V)
     - 0.7086
     - 0.7141
     - 0.7052
   * - XTI
     - 3.898
     - 3.883
     - 3.906
   * - NF
     - 1.0236
     - 1.0238
     - 1.0234
   * - TNF (ppm/K)
     - 162.5
     - 162.2
     - 162.9
   * - R2base/R3
     - 4.4116
     - 4.4116
     - 4.4118
   * - Rstep/R3
     - 0.10326
     - 0.10324
     - 0.10328
   * - LINE (mV/V)
     - 0.130
     - 0.129
     - 0.131
   * - LINE_TC (uV/V per K)
     - 0.78
     - 0.79
     - 0.77
   * - VDDD_ON (V)
     - 0.61
     - 0.74
     - 0.45
   * - VSTART (V)
     - 1.55
     - 1.42
     - 1.47
   * - DELAY (us)
     - 2.19
     - 5.49
     - 1.32
   * - TAU (us)
     - 1.38
     - 1.41
     - 1.10

The tap ratios move by less than 0.05 % between corners, because R2 and R3
are made of the same rppd unit. The slow corner's start-up parameters are fitted to
ramps to its own 2.3 V.

Agreement with the circuit
--------------------------

The model bench compares the model with the whole circuit at 338 points
(doc/model.rst). The row model_agreement holds it at tt only, and the same
bench meets 2 mV at the other two corners as well.

.. list-table::
   :header-rows: 1

   * - corner
     - largest distance
     - where
   * - tt
     - 0.325 mV
     - 125 C, 2.3 V, code +15
   * - slow
     - 0.317 mV
     - 125 C, 2.3 V, code +15
   * - fast
     - 0.334 mV
     - 125 C, 2.3 V, code +15

Every worst point is at 125 C and 2.3 V. At 125 C the block's TAP16 rises
by 0.28 mV from 2.3 to 3.3 V and falls by 0.04 mV from 3.3 to 3.6 V, so the
straight supply term of the model cannot follow both ends.

Trimmed reference
-----------------

Each corner is trimmed at 27 C and 3.3 V to the code nearest the target,
1.0429 V, and then swept over temperature at every supply. The circuit's
figures for comparison are from the whole sign-off run that the README
names.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - box, 2.3 / 3.3 / 3.6 V (ppm/C)
     - from target, worst (mV)
     - circuit's box (ppm/C)
     - circuit's distance (mV)
   * - tt
     - 0
     - 12.39 / 11.92 / 11.78
     - 2.70 (2.3 V)
     - 13.3 (2.3 V)
     - 2.92 (2.3 V)
   * - slow
     - -1
     - 12.95 / 12.47 / 12.32
     - 2.91 (2.3 V)
     - 13.8 (2.3 V)
     - 3.11 (2.3 V)
   * - fast
     - +1
     - 9.41 / 9.77 / 9.88
     - 1.85 (3.6 V)
     - not in the README
     - not in the README

Every model figure is well inside the specification's 50 ppm/C and 18 mV.
The model reads the box 0.9 ppm/C below the circuit at tt and slow, and the
distance from target 0.2 mV below. That is the size of its error at 125 C
(0.3 mV), so a model box within 1 ppm/C of a limit would need the
transistors.

VREF against code is a straight line at 27 C and 3.3 V, 5.68 mV a step at
every corner, from 0.9515 to 1.1277 V at tt, 0.9571 to 1.1333 V at slow and
0.9480 to 1.1242 V at fast. The trim bench reads the same 5.68 mV step on the
circuit.

Supply and start-up
-------------------

At the trimmed code VREF moves by 0.10 mV from 2.3 to 3.6 V at -40 C,
0.17 mV at 27 C and 0.27 mV at 125 C, alike at every corner. The circuit's
line bench reads 0.32 mV at 125 C at tt, so the model's line figure is
0.05 mV low at the hot end.

.. list-table::
   :header-rows: 1

   * - corner
     - 10 us ramp, 2.3 V
     - 10 us ramp, 3.6 V
     - 1 ms ramp
     - circuit, 10 us ramp, 3.6 V
   * - tt
     - 5.3 us
     - 6.5 us
     - 0 us
     - 5.87 us
   * - slow
     - 8.2 us
     - 9.6 us
     - 0 us
     - 8.39 us
   * - fast
     - 2.8 us
     - 4.1 us
     - 0 us
     - not in the README

The model settles 0.6 us later than the circuit at tt and 1.2 us later at
slow, so its start-up figures err on the safe side, and both stay far inside
the specification's 50 us. On the 1 ms ramps the model has settled before
VDD reaches 2.3 V, as the circuit has. The model is read every 0.1 us after
the ramp, which is the resolution of these times.
