Mismatch, 100 samples
=====================

ninvref is trimmed once, at 27 C and 3.3 V, so what is left after the trim is
set by mismatch. The sign-off rows draw 30 samples for the trim and 10 for the
temperature sweep. To see further into the tails we run both benches with 100
samples and a fixed seed, outside CI.

What was run
------------

``make mismatch100`` runs the trim and tc benches with 100 samples::

    signoff sim signoff/ninvref.toml trim tc --samples 100 --seed 4242 --out build/mismatch100 -j 4

On the final netlists only its trim part was run, with two cores, beside the
crossing corners and a model bench run::

    signoff sim signoff/ninvref.toml trim --samples 100 --seed 4242 --out build/mismatch100 -j 2

It ran on commit 907bb76, with changes to the model bench and the documents
uncommitted at the time, and took 56 minutes. The tc part, about 600 runs
(100 samples at tt, slow and fast, each at 2.3 and 3.6 V), was not run again
on these netlists, and ``signoff/pending`` keeps it open. Every cell is
simulated from its schematic except ninvref_core, whose netlist is extracted
from its layout.

The seed numbers the samples 42420001 to 42420100. The trim rows with
samples are judged at tt, and the trim itself is always at 27 C and 3.3 V.
In the table below, worst is the sample farthest towards the limit, and sigma
is the standard deviation over the samples (with n - 1). untrimmed_spread is
judged as the mean minus and plus three sigma, which is what its worst
column gives.

Results
-------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - corner, supply
     - solved
     - worst
     - mean
     - sigma
     - result
   * - trim_accuracy
     - -4 to 4 mV, every sample
     - tt, 3.3 V
     - 100 of 100
     - 2.98
     - 0.07
     - 1.71
     - met
   * - trim_range_mismatch
     - at least 2 codes, every sample
     - tt, 3.3 V
     - 100 of 100
     - 8
     - 13.5
     - 1.61
     - met
   * - untrimmed_spread
     - -50 to 50 mV, mean and 3 sigma (stretch)
     - tt, 3.3 V
     - 100 of 100
     - -42.4 and 41.1
     - -0.65
     - 13.9
     - met

Every sample solved and met its limit. The largest residual after the trim,
2.98 mV, uses 75 % of the 4 mV, the smallest trim margin was 8 codes, and
the untrimmed spread used 42 of its 50 mV. The same run's points without
mismatch also solved: trim_step 5.685 mV at every corner and trim_range 15
codes at tt and slow and 14 at fast.

An earlier run
--------------

The whole of ``make mismatch100`` last ran on commit b4b2027, with the first
drawn core and a 20.6 kOhm source resistor, before the trim domain. Its tc
part met tc_box_mismatch (at most 29.6 ppm/C) and accuracy_mismatch (at most
7.03 mV) at every corner and supply where its runs solved, and four samples
at slow and 3.6 V and two points without mismatch did not solve, in an
operating point or with a sweep that started away from its operating point.
Those figures belong to that circuit, not to this one.
