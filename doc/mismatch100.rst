Mismatch, 100 samples
=====================

ninvref is trimmed once, at 27 C and 3.3 V, so what is left after the trim is
set by mismatch. The sign-off rows draw 30 samples for the trim and 10 for the
temperature sweep. To see further into the tails we run both benches with 100
samples and a fixed seed, outside CI.

What was run
------------

The figures below come from one run of ``make mismatch100``, which is::

    signoff sim signoff/ninvref.toml trim tc --samples 100 --seed 4242 --out build/mismatch100 -j 4

It took 47 minutes on four cores. The run had ``signoff/ninvref.toml`` and the
benches of commit b4b2027 (``rshunt=1e12``) and the compact core of commit
3fe1cad (the input pair in four rows of four). It has not been run again since
the second stage's source resistor went from 20.6 to 31 kOhm, bias_start got
trtol=1 and gmin went to 1e-13, so the runs that did not solve below are those
of that state. Every cell is simulated from its
schematic except ninvref_core, whose netlist is extracted from that layout.

The seed numbers the samples 42420001 to 42420100. The trim rows with
samples are judged at tt, and the tc rows at tt, slow and fast, each at 2.3
and 3.6 V. The trim itself is always at 27 C and 3.3 V. In the table below, worst is the sample farthest
towards the limit, and sigma is the standard deviation over the samples that
solved (with n - 1). untrimmed_spread is judged as the mean minus and plus
three sigma, which is what its worst column gives.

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
     - -2.93
     - 0.02
     - 1.60
     - met
   * - trim_range_mismatch
     - at least 2 codes, every sample
     - tt, 3.3 V
     - 100 of 100
     - 9
     - 13.7
     - 1.39
     - met
   * - untrimmed_spread
     - -50 to 50 mV, mean and 3 sigma (stretch)
     - tt, 3.3 V
     - 100 of 100
     - -37.4 and 36.4
     - -0.5
     - 12.3
     - met
   * - tc_box_mismatch
     - at most 50 ppm/C, every sample
     - tt, 2.3 V
     - 100 of 100
     - 28.6
     - 13.3
     - 4.15
     - met
   * - tc_box_mismatch
     - at most 50 ppm/C, every sample
     - tt, 3.6 V
     - 100 of 100
     - 29.6
     - 12.9
     - 4.07
     - met
   * - tc_box_mismatch
     - at most 50 ppm/C, every sample
     - slow, 2.3 V
     - 100 of 100
     - 28.2
     - 13.4
     - 4.03
     - met
   * - tc_box_mismatch
     - at most 50 ppm/C, every sample
     - slow, 3.6 V
     - 96 of 100
     - 29.2
     - 13.0
     - 3.98
     - missed (4 runs did not solve)
   * - tc_box_mismatch
     - at most 50 ppm/C, every sample
     - fast, 2.3 V
     - 100 of 100
     - 24.9
     - 13.0
     - 4.23
     - met
   * - tc_box_mismatch
     - at most 50 ppm/C, every sample
     - fast, 3.6 V
     - 100 of 100
     - 23.8
     - 12.8
     - 3.99
     - met
   * - accuracy_mismatch
     - at most 18 mV, every sample
     - tt, 2.3 V
     - 100 of 100
     - 6.76
     - 2.88
     - 1.41
     - met
   * - accuracy_mismatch
     - at most 18 mV, every sample
     - tt, 3.6 V
     - 100 of 100
     - 6.45
     - 2.75
     - 1.33
     - met
   * - accuracy_mismatch
     - at most 18 mV, every sample
     - slow, 2.3 V
     - 100 of 100
     - 7.03
     - 2.94
     - 1.37
     - met
   * - accuracy_mismatch
     - at most 18 mV, every sample
     - slow, 3.6 V
     - 96 of 100
     - 6.72
     - 2.79
     - 1.30
     - missed (4 runs did not solve)
   * - accuracy_mismatch
     - at most 18 mV, every sample
     - fast, 2.3 V
     - 100 of 100
     - 6.94
     - 2.83
     - 1.44
     - met
   * - accuracy_mismatch
     - at most 18 mV, every sample
     - fast, 3.6 V
     - 100 of 100
     - 6.64
     - 2.73
     - 1.34
     - met

Every sample that solved met its limit. The largest box coefficient, 29.6
ppm/C (tt, 3.6 V), uses 59 % of its limit, and the largest error, 7.03 mV
(slow, 2.3 V), uses 39 %. The smallest trim margin was 9 codes, and the
untrimmed spread used 37 of its 50 mV. At slow and 3.6 V four of the 100 runs
did not solve, so tc_box_mismatch and accuracy_mismatch are missed there.

Runs that did not solve
-----------------------

Three tc samples at slow and 3.6 V failed in an operating point, and a fourth
gave a sweep that started away from its operating point, which
``benches/figures.py`` rejects as a jump to another solution. The error lines
are from each run's ``run.log`` or ``post.log`` in
``build/mismatch100/spec/tc/``.

.. list-table::
   :header-rows: 1

   * - run
     - where it stopped
     - error line
   * - slow_vdd_3.6_sample_42420033
     - operating point at 25 C and the trimmed code, before the sweeps
     - ``Error: Transient op failed, timestep too small``
   * - slow_vdd_3.6_sample_42420053
     - first operating point, at the corner (-40 C, 3.6 V)
     - ``Error: Transient op failed, timestep too small``
   * - slow_vdd_3.6_sample_42420063
     - ``figures.py`` on the hot sweep
     - ``figures.py tc: tc_hot.txt: the first point reads 1.07090 V, the operating point at 25 C 1.04240 V``
   * - slow_vdd_3.6_sample_42420068
     - first operating point, at the corner (-40 C, 3.6 V)
     - ``Error: Transient op failed, timestep too small``

Every other point (tt, slow at 2.3 V, and fast at both supplies) solved all
100 samples.

Points without mismatch
-----------------------

The same command also runs the rows of trim and tc that have no samples, once
at each of tt, slow and fast. Two of those runs did not solve, both in the
first operating point at the fast corner (125 C, 3.6 V), where ngspice reported
a singular matrix in the inner nodes of an npn13G2 of the extracted core before
``Error: Transient op failed, timestep too small``. The rows trim_step and
trim_range (trim at fast) and tc_box and accuracy (tc at fast, 3.6 V) are
therefore missed in this run.

.. list-table::
   :header-rows: 1

   * - bench, point
     - figures
     - result
   * - trim, tt
     - step_mv 5.69 (at most 8), margin_codes 15 (at least 2)
     - met
   * - trim, slow
     - step_mv 5.69, margin_codes 15
     - met
   * - trim, fast
     - did not solve, ``Error: Transient op failed, timestep too small``
     - missed
   * - tc, tt, 2.3 and 3.6 V
     - box_ppm 11.7 and 10.9 (at most 50), error_mv 2.39 and 2.10 (at most 18)
     - met
   * - tc, slow, 2.3 and 3.6 V
     - box_ppm 12.2 and 11.5, error_mv 2.61 and 2.33
     - met
   * - tc, fast, 2.3 V
     - box_ppm 9.3, error_mv 1.90
     - met
   * - tc, fast, 3.6 V
     - did not solve, ``Error: Transient op failed, timestep too small``
     - missed

The stretch row tc_typical reads 10.8 ppm/C at tt (at most 25).

The same decks solved with the first drawn core in the crossing corner run
(``doc/crossings.rst``), where ff_hot_2v3 at 3.6 V is the fast point of tc.
Commit 3fe1cad lowers ``rshunt`` to 1e11 for this singular matrix. Copies of
the six failed run folders with ``rshunt=1e11`` in ``run.sp`` were run again by
hand (``ngspice -b run.sp``, then ``benches/figures.py``). Five solved, and
sample 42420033 at slow and 3.6 V still failed in the operating point at 25 C.
``make mismatch100`` must be run again on 3fe1cad before these points count.
