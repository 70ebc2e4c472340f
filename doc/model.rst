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

VREF is 0 V until VDD rises past VSTART. VREF then stays at 0 V for
DELAY_NS and approaches the equation's value with the time constant TAU_NS.
A later change of code, temperature or supply is followed with the same time
constant. Once running, the model keeps running until VDD falls below VSTOP,
which lies below VSTART, and then VREF decays towards 0 V with TAU_NS. A
restart after such a stop waits DELAY_NS again, as from power-up. The model
takes one exact first-order step every STEP_NS (10 ns by default), so a bench
that only reads settled values can set STEP_NS to TAU_NS and run quickly.

The code reads as 0 and VREF sits at TAP16 until VDDD rises past VDDD_ON.
After that the TRIM pins pick the tap, until VDDD falls below VDDD_OFF, when
the code reads as 0 again. With VDDD good, a TRIM bit that is X or Z makes
VREF read NaN, so that no check of VREF can pass on an unknown code. VREF
returns to its settled path once the code is known.

Parameters
----------

The fitted parameters live in ``model/ninvref_model_fit.svh``, which the
model includes into its parameter list. The model bench writes that file at
every run, and ``make model-params`` runs the bench at tt and copies the
file into ``model/``, so the committed values are the typical corner's. A
bench or a chip simulation that instantiates the model without overrides
runs these values, as the logic bench does. Add ``model/`` to the include
path (``iverilog -I model``, ``verilator -Imodel``). The file's second line
names the command and the commit that fitted it.

.. list-table::
   :header-rows: 1

   * - parameter
     - committed (tt)
     - from
   * - VG0, VBE0, XTI
     - 0.9843 V, 0.7086 V, 3.898
     - VBE3 against temperature, block
   * - NF, TNF
     - 1.0236, 162.5 ppm/K
     - drop over R3 against temperature, block
   * - R2BASE_OVER_R3, RSTEP_OVER_R3
     - 4.4116, 0.10326
     - the 32 taps over R3 at 27 C, block
   * - LINE, LINE_TC
     - 0.130 mV/V, 0.78 uV/V per K
     - TAP16 against temperature at 2.3, 3.3 and 3.6 V, block
   * - VSTART, DELAY_NS, TAU_NS
     - 1.944 V, 2734 ns, 1435 ns
     - whole circuit, VDD and VDDD ramping in 1 us and in 10 us
   * - VSTOP
     - 1.285 V
     - whole circuit, VDD falling from 3.3 V in 1 ms
   * - VDDD_ON, VDDD_OFF
     - 0.9689 V, 0.9277 V
     - whole circuit at code -1, VDDD ramping up from 0.8 V and down again

VG0 and XTI are an effective pair. The branch current is not exactly PTAT,
because R3 has its own temperature coefficient, and over -40 to 125 C the fit
trades VG0 against XTI. Their VBE3 stays within 0.07 mV of the block's. nF
comes from the drop over R3, which holds the amplifier's systematic offset
too, so it is the nF that sets the current. The kit's npn13G2 gives 1.018 and
150 ppm/K.

The start-up threshold is not the plan's 2.3 V. On the 10 us ramp VREF is
already at 25 % when VDD passes 2.3 V, so a 2.3 V threshold would need a
negative delay. Each ramp gives a start time t0 and a time constant from the
moments at which VREF comes within 10 % and 1 % of its DC value. A ramp of
length R passes the threshold at R VSTART / VDD, so the two start times give
VSTART and DELAY_NS. TAU_NS is the mean of the two time constants.

The stop threshold is where VREF first leaves 1 % of its value as VDD falls
from the corner's supply in 1 ms. The running circuit holds VREF within
0.1 % down to 1.5 V and within 1 % down to 1.28 V at tt. Below that VREF
follows VDD down (0.74 V at VDD = 0.8 V) and collapses below about 0.4 V. The
model takes the simpler path and drops to 0 V, so after a deep dip it is
back within 1 % about 5 us later than the circuit (model_brownout below).

The VDDD thresholds are where VREF passes half way between code 0 and the
code on the pins (code -1, one step apart), the last time on the way up and
the first time on the way down. The VDDD-good detector sets both, and the
ramps read 0.969 and 0.928 V at tt, where the vdddok bench reads 0.966 and
0.928 V at the same rate. DC sweeps of VDDD stopped in an npn13G2 unit at
the detector's flip (doc/failures.rst), so the deck ramps VDDD at 2 mV/us in
two transients, as the vdddok bench does.

Model bench
-----------

``benches/model/run.py`` is the command bench ``model``. It runs six decks
from ``benches/model/`` in the run's folder, each including the corner's
header and the cells that signoff writes. It fits, writes the parameter file,
runs the model in Icarus and prints every fitted parameter and its figures.

.. list-table::
   :header-rows: 1

   * - deck
     - what it simulates
   * - ``block.sp``
     - bias, start-up, mirror, amplifier and core without the trim tree:
       the 32 taps at 27 C and 3.3 V, and Q3, VB, the node above Q2 and
       TAP16 from 25 C up to 125 C and down to -40 C at 2.3, 3.3 and 3.6 V
   * - ``startup.sp``
     - the whole circuit at code 0, VDD and VDDD ramping from 0 V in 1 us and
       in 10 us
   * - ``supply.sp``
     - the whole circuit at code -1 with the pins on VDDD: VDD falling from
       the corner's supply to 0 V in 1 ms, then, from discharged nodes, VDDD
       ramping from 0.8 V up to the corner's level and back at 2 mV/us
   * - ``whole.sp``
     - the whole circuit at every code at 27 C and 3.3 V, each from its own
       operating point, and from -40 to 125 C at codes -16, 0 and +15 at 2.3,
       3.3 and 3.6 V
   * - ``heldout.sp``
     - the whole circuit at 2.5, 2.9 and 3.45 V and codes -9, -1, 7 and 12,
       from -38.5 to 121.5 C in 5 C steps from a 26.5 C operating point, so
       every point lies between the whole deck's supplies, codes and
       temperatures
   * - ``dip.sp``
     - the whole circuit at code 0 from 0 V: VDD ramps up in 10 us, dips to
       1.5 V at 40 us and to 0.8 V at 90 us, each held 10 us and returning in
       1 us, and the run ends at 140 us

The bench prints these figures. Each is the largest distance or time over
its points.

.. list-table::
   :header-rows: 1

   * - figure
     - model
     - points
     - row
   * - error_mv
     - the fit of this run
     - the whole deck's 338 points
     - model_agreement, at most 2 mV
   * - heldout_error_mv
     - the fit of this run
     - the held-out deck's 396 points
     - none
   * - shipped_error_mv
     - the committed file
     - both sets of points
     - model_shipped, at most 2 mV
   * - ramp_disagree_us
     - the committed file
     - the two ramps of ``startup.sp``
     - model_startup, at most 10 us
   * - dip_disagree_us
     - the committed file
     - the record of ``dip.sp``
     - model_brownout, at most 10 us

The two time figures are the longest stretch of a record over which the
model and the circuit disagree on whether VREF lies within 1 % of its DC
value at the corner. The model runs at the record's times with VDD held at
the mean of each interval. The bench also prints the worst point of
error_mv and of shipped_error_mv (worst_temp_c, worst_vdd_v, worst_code and
the same with shipped_) and where the longest dip stretch starts
(dip_disagree_at_us).

The bench fails when a deck stops or reports an error, a record is missing,
short or garbled, a temperature sweep's first point is off its operating
point or two adjacent points jump, VREF leaves the conducting band, a fit
comes out degenerate, or the committed file is missing, lacks a parameter or
holds a line it cannot read. The run folder keeps ``model_parameters.json``,
``model_compare.csv`` (the fit), ``model_shipped.csv`` (the committed file),
``model_dip.csv`` (both through the dips) and ``generated/``, which holds the
parameter file for ``make model-params``.

Results at tt
-------------

These come from ``signoff sim signoff/ninvref.toml model --corner tt --out
build/exp/m`` on commit 7f0150f, whose local changes at the time were in
``doc/`` and the bench's time limit, the run whose fit was copied into
``model/`` as ``make model-params`` does. shipped_error_mv there was read
against the file committed before it, which has the same static parameters.
The bench took 14 minutes beside other simulations on the same eight cores.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - worst point
   * - error_mv
     - 0.329 mV
     - 125 C, 2.3 V, code +15
   * - heldout_error_mv
     - 0.227 mV
     -
   * - shipped_error_mv
     - 0.329 mV (the file before this fit)
     - 125 C, 2.3 V, code +15
   * - ramp_disagree_us
     - 0.38 us
     -
   * - dip_disagree_us
     - 5.5 us
     - from 104.3 us, after the 0.8 V dip

The worst static point is where the supply term bends (doc/sweeps.rst).
Through the 1.5 V dip the model keeps running, and the longest stretch on
which the two disagree comes after the 0.8 V dip, where the model, which
restarts from 0 V after DELAY_NS, is back within 1 % 5.5 us later than the
circuit.

The planted fault ``tests/faults/tree_inputs_swapped.patch`` crosses the two
inputs of the mux that takes TAP16 and TAP17. The model's taps come from the
core alone, so code 0 and code 1 stay one step from the circuit and
``error_mv`` reaches 7.55 mV at 125 C and 3.3 V, code 0.
