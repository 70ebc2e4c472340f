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

The figures below come from one run of ``make sweeps`` on commit fa913e4, the
netlists and benches of this tree. The commands were::

    signoff sim signoff/ninvref.toml model --corner tt,slow,fast --samples 0 --out build/sweeps/signoff -j 2
    python3 benches/model/sweeps.py build/sweeps/signoff build/sweeps tt slow fast

The model bench solved at tt only. At slow and fast it stopped in the VDDD
sweep of ``supply.sp``, where the VDDD-good detector flips: 'timestep too
small' in an npn13G2 unit of the core at VDDD = 0.96 V at slow and 0.89 V at
fast, so those corners fitted no parameters and ``sweeps.py`` stopped. The
same sweep at slow with 1 mV steps, or with the DC iteration limits raised
to 500 and 1000, stopped at the same place, and a version of the deck that
ramps VDDD in a transient instead stopped in another npn13G2 unit at slow
and fast. The tables below are therefore at tt, from ``python3
benches/model/sweeps.py build/sweeps/signoff build/sweeps tt`` on the same
run's records. The CI runs the model bench at tt only, where it solves.

As in every bench, ninvref_core is simulated from its extracted layout and
the other cells from their schematics. The run leaves these tables in
``build/sweeps``, each with a header line and one row a point.

.. list-table::
   :header-rows: 1

   * - table
     - contents
   * - model_grid.csv
     - VREF at every temperature, supply and code (15680 points at tt)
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

The tt fit of this run is the committed one (doc/model.rst): VG0 0.9843 V,
VBE0 0.7086 V, XTI 3.898, NF 1.0236, TNF 162.5 ppm/K, R2base/R3 4.4116,
Rstep/R3 0.10326, LINE 0.130 mV/V, LINE_TC 0.78 uV/V per K, VDDD_ON
0.9625 V, VDDD_OFF 0.9375 V, VSTART 1.739 V, VSTOP 1.285 V, DELAY 2.72 us and
TAU 1.44 us.

Agreement with the circuit
--------------------------

The model bench compares the model with the whole circuit at 338 points
(doc/model.rst). At tt the largest distance is 0.328 mV, at 125 C, 2.3 V and
code +15. At 125 C the straight supply term of the model cannot follow both
ends of the block's TAP16, which rises from 2.3 to 3.3 V and falls slightly
from 3.3 to 3.6 V.

Trimmed reference
-----------------

The model is trimmed at 27 C and 3.3 V to the code nearest the target,
1.0429 V (code 0 at tt), and then swept over temperature at every supply.
The box coefficient is 12.37, 11.90 and 11.77 ppm/C at 2.3, 3.3 and 3.6 V,
and the largest distance from target is 2.69 mV at 2.3 V. Both are well
inside the specification's 50 ppm/C and 18 mV. The model reads about 0.3 mV
low at 125 C, so a model box within 1 ppm/C of a limit would need the
transistors.

VREF against code is a straight line at 27 C and 3.3 V, 5.68 mV a step, from
0.9515 V at code -16 to 1.1277 V at code +15. The trim bench reads the same
5.68 mV step on the circuit.

Supply and start-up
-------------------

At the trimmed code VREF moves by 0.10 mV from 2.3 to 3.6 V at -40 C,
0.17 mV at 27 C and 0.27 mV at 125 C. The model settles within 7.00 us of VDD
crossing 2.3 V on the 10 us ramp to 2.3 V and within 7.81 us on the ramp to
3.6 V, and on the 1 ms ramps it has settled before VDD reaches 2.3 V, as the
circuit has. The model is read every 0.1 us after the ramp, which is the
resolution of these times.
