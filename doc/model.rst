ninvref model
=============

``model/ninvref_model.sv`` is a real-number SystemVerilog model of ninvref for
logic benches and for sweeps too long for the transistors. It computes the
reference from the same equation as the circuit's design,

.. code-block:: text

   VREF  = VBE3(T) + (R2base/R3 + tap Rstep/R3) nF(T) (kT/q) ln 8 + LINE(T) (VDD - 3.3 V)
   VBE3  = VG0 - (VG0 - VBE0) T/T0 - (XTI - 1) (kT/q) ln(T/T0),    T0 = 300.15 K
   nF(T) = NF (1 + TNF (T - 27 C))
   LINE(T) = LINE + LINE_TC (T - 27 C)
   tap   = code + 16

where the code is TRIM read as two's complement. The first two terms are Q3's
base-emitter voltage and the drop over the R2 string down to the chosen tap,
which carries the branch current nF VT ln 8 / R3. The temperature term of nF
matters: with a constant nF the model misses 6.6 mV at 125 C (design review,
case R3).

.. list-table::
   :header-rows: 1

   * - port
     - type
     - use
   * - VDD
     - input real
     - analog supply, V
   * - VDDD
     - input real
     - core supply of the trim pins, V
   * - TEMP
     - input real
     - junction temperature, C
   * - TRIM[4:0]
     - input wire
     - trim code, two's complement, TRIM[4] the sign
   * - VREF
     - output real
     - reference, V

Operation
---------

VREF is 0 V while VDD is below VSTART. Once VDD has passed VSTART, VREF stays
at 0 V for DELAY_NS and then approaches the equation's value with the time
constant TAU_NS. A later change of code, temperature or supply is followed with
the same time constant, and a dip of VDD below VSTART takes VREF back to 0 V.
The model takes one exact first-order step every STEP_NS (10 ns by default),
so a bench that only reads settled values can set STEP_NS to TAU_NS and run
quickly.

While VDDD is below VDDD_ON the code reads as 0 and VREF sits at TAP16, as the
level shifters and the inverted MSB make the circuit do. With VDDD up, a TRIM
bit that is X or Z makes VREF read NaN, so that no check of VREF can pass on
an unknown code. VREF returns to its settled path once the code is known.

Parameters
----------

The defaults are the plan's design values where the plan gives one. They give
1.039 V at 27 C and code 0. The model bench fits every parameter at the corner
that it runs, and its fitted figures replace the defaults. The fitted column
is the tt run of the model bench (``signoff sim signoff/ninvref.toml model
--corner tt``).

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - fitted at tt
     - from
   * - VG0, VBE0, XTI
     - 1.056 V, 0.70 V, 2.30
     - 0.984 V, 0.7086 V, 3.90
     - VBE3 against temperature, block
   * - NF, TNF
     - 1.018, 150 ppm/K
     - 1.0236, 162 ppm/K
     - drop over R3 against temperature, block
   * - R2BASE_OVER_R3, RSTEP_OVER_R3
     - 4.44, 0.110
     - 4.4116, 0.10326
     - the 32 taps over R3 at 27 C, block
   * - LINE, LINE_TC
     - 0, 0
     - 0.130 mV/V, 0.78 uV/V per K
     - TAP16 against temperature at 2.3, 3.3 and 3.6 V, block
   * - VDDD_ON
     - 0.6 V
     - 0.61 V
     - one shifter and a mux, VDDD swept up
   * - VSTART, DELAY_NS, TAU_NS
     - 2.3 V, 5 us, 2 us
     - 1.55 V, 2.19 us, 1.38 us
     - whole circuit, 1 us and 10 us ramps

VG0 and XTI are an effective pair. The branch current is not exactly PTAT,
because R3 has its own temperature coefficient, and over -40 to 125 C the fit
trades VG0 against XTI. Their VBE3 stays within 0.07 mV of the block's. nF
comes from the drop over R3, which holds the amplifier's systematic offset
too, so it is the nF that sets the current. The kit's npn13G2 gives 1.018 and
150 ppm/K.

The start-up threshold is not the plan's 2.3 V. Once running, the reference
stays within 1 % of its value down to VDD = 1.3 V (a DC sweep of VDD downward
from 3.3 V at tt, run while the bench was built), and on the 10 us ramp VREF
is already at 25 % when VDD passes 2.3 V, so a 2.3 V threshold would need a
negative delay. Each ramp gives a start time t0 and a time constant from the
moments at which VREF comes within 10 % and 1 % of its DC value. A ramp of
length R passes the threshold at R VSTART / VDD, so the two start times give
VSTART and DELAY_NS. TAU_NS is the mean of the two time constants.

Model bench
-----------

``benches/model/run.py`` is the command bench ``model``. It runs four decks
from ``benches/model/`` in the run's folder, each including the corner's
header and the cells that signoff writes, then fits, runs the model in Icarus
and prints every fitted parameter and ``error_mv``.

.. list-table::
   :header-rows: 1

   * - deck
     - what it simulates
   * - ``block.sp``
     - bias, start-up, mirror, amplifier and core without the trim tree:
       the 32 taps at 27 C and 3.3 V, and Q3, VB, the node above Q2 and
       TAP16 from 25 C up to 125 C and down to -40 C at 2.3, 3.3 and 3.6 V
   * - ``shifter.sp``
     - one level shifter loaded by a mux, VDDD swept up from 0 V with the pin
       high
   * - ``startup.sp``
     - the whole circuit at code 0, VDD and VDDD ramping from 0 V in 1 us and
       in 10 us
   * - ``whole.sp``
     - the whole circuit at every code at 27 C and 3.3 V, each from its own
       operating point, and from -40 to 125 C at codes -16, 0 and +15 at 2.3,
       3.3 and 3.6 V

The model runs at the same 338 points, and ``error_mv`` is the largest
distance between the two (the row model_agreement, at most 2 mV at tt). The
bench also prints the worst point as worst_temp_c, worst_vdd_v and
worst_code. It fails when a deck stops or reports an error, a record is
missing, short or garbled, a temperature sweep's first point is off its 25 C
operating point or two adjacent points jump, VREF leaves the conducting band,
or a fit comes out degenerate. The run folder keeps ``model_parameters.json``
and ``model_compare.csv`` for the sweeps and the datasheet.

At tt the bench takes under two minutes on one core, of which the 32
operating points of the whole circuit take about 35 s. It reads 0.325 mV,
and its worst point is at 125 C and 2.3 V, where the supply term bends
(doc/sweeps.rst).

The planted fault ``tests/faults/tree_inputs_swapped.patch`` crosses the two
inputs of the mux that takes TAP16 and TAP17. The model's taps come from the
core alone, so code 0 and code 1 stay one step from the circuit and
``error_mv`` reaches 7.55 mV at 125 C and 3.3 V, code 0.
