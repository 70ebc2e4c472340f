Crossing corners
================

The sign-off corners of ninvref are tt, slow (ss, 2.3 V, -40 C, passives wcs)
and fast (ff, 3.6 V, 125 C, passives bcs). Before we count the corners as
closed, every whole-circuit bench runs once at the crossings of the
specification's ranges as well: slow and cold at high supply, fast and hot at
low supply, each MOS extreme against the opposite passives, and the skewed
MOS corners. These runs are kept out of CI, so their configuration lives in
``crossings/`` and not in ``signoff/``.

What was run
------------

The figures below come from one run of the command that ``make crossings``
makes, here with five cores::

    signoff sim crossings/ninvref_crossings.toml loop psrr line tc startup bias_start brownout \
      --corner ss_cold_3v6,ff_hot_2v3,ss_bcs_cold_2v3,ss_bcs_cold_3v6,ss_bcs_hot_2v3,ss_bcs_hot_3v6,ff_wcs_cold_2v3,ff_wcs_cold_3v6,ff_wcs_hot_2v3,ff_wcs_hot_3v6,ss_hot_2v3,ff_cold_2v3,sf_27c_2v3,fs_27c_2v3 \
      --samples 0 --out build/crossings -j 5

It ran on commit 7f0150f, whose circuits are the ones committed here (the
trim rail and the VDDD-good detector, C3 of 12 by 12 um and the 3 um clamp),
with the solver options unchanged, beside the trim part of the 100 mismatch
samples and a model bench run. Every cell is simulated from its schematic
except ninvref_core, whose netlist is extracted from its layout.

``crossings/ninvref_crossings.toml`` includes ``signoff/ninvref.toml`` as it
is, so every row, bench and limit is the sign-off one, and adds only the
corners below. vddd is 1.08 V with ss MOS, 1.32 V with ff MOS and 1.2 V
otherwise, and vref_target is 1.0429 V throughout. The sf and fs corners give
no res, cap or hbt, so signoff takes the kit's typical passives (res_typ,
cap_typ, hbt_typ).

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - res, cap, hbt
     - vdd (V)
     - temp (C)
   * - ss_cold_3v6
     - ss
     - wcs
     - 3.6
     - -40
   * - ff_hot_2v3
     - ff
     - bcs
     - 2.3
     - 125
   * - ss_bcs_cold_2v3, ss_bcs_cold_3v6
     - ss
     - bcs
     - 2.3, 3.6
     - -40
   * - ss_bcs_hot_2v3, ss_bcs_hot_3v6
     - ss
     - bcs
     - 2.3, 3.6
     - 125
   * - ff_wcs_cold_2v3, ff_wcs_cold_3v6
     - ff
     - wcs
     - 2.3, 3.6
     - -40
   * - ff_wcs_hot_2v3, ff_wcs_hot_3v6
     - ff
     - wcs
     - 2.3, 3.6
     - 125
   * - ss_hot_2v3
     - ss
     - wcs
     - 2.3
     - 125
   * - ff_cold_2v3
     - ff
     - bcs
     - 2.3
     - -40
   * - sf_27c_2v3
     - sf
     - typical
     - 2.3
     - 27
   * - fs_27c_2v3
     - fs
     - typical
     - 2.3
     - 27

Note that a row's ``at`` values replace the corner's own supply or
temperature for that bench. tc runs at 2.3 and 3.6 V, line at -40 and 125 C
(it sweeps VDD itself), and startup and bias_start at ramps of 10 us and
1 ms to 2.3 and 3.6 V. Only loop, psrr and brownout see the corner's own vdd
and temp. tc also trims at 27 C and sweeps temperature itself, so the
corner's temperature does not enter its figures either. This is why, for tc,
line, startup and bias_start, corners that differ only in supply show equal
figures below, and for tc and line so do corners that differ only in
temperature.

Results
-------

Every figure that a row judges is listed with its limit, as the worst value
over the points that the row runs at that corner. A run that did not solve
counts as a miss. The tables are printed by ``tools/record_table.py`` from the
run's ``spec/values.csv``.

One thing missed. The brownout bench did not solve at ss_cold_3v6: its first
case (code -16, dip to 0.8 V, return in 100 ns) stopped with 'Timestep too
small' in a Q2 unit at 80.09 us, right at the return edge, so brownout_peak
and brownout_recover have no value there. It stands in ``signoff/pending``.
Everything else met its limit. The worst margins were psrr_10k at 53.5 dB
(ff_wcs_hot_3v6), tc_box at 14.0 ppm/C and accuracy at 3.19 mV
(ff_wcs_cold_2v3, 2.3 V), startup_settle at 8.39 us (ss_cold_3v6) and
brownout_peak at 4.79 %.

.. list-table::
   :header-rows: 1

   * - corner
     - tc_box (at most 50 ppm/C)
     - tc_typical (at most 25 ppm/C, stretch)
     - accuracy (at most 18 mV)
     - line_regulation (at most 4 mV)
     - psrr_10k (at least 40 dB)
   * - ss_cold_3v6
     - 13.8
     - 13
     - 3.11
     - 0.315
     - 56.3
   * - ff_hot_2v3
     - 8.94
     - 8.75
     - 1.78
     - 0.33
     - 56.7
   * - ss_bcs_cold_2v3
     - 9.04
     - 8.65
     - 1.84
     - 0.315
     - 58.7
   * - ss_bcs_cold_3v6
     - 9.04
     - 9.04
     - 1.84
     - 0.315
     - 58.8
   * - ss_bcs_hot_2v3
     - 9.04
     - 8.65
     - 1.84
     - 0.315
     - 56.7
   * - ss_bcs_hot_3v6
     - 9.04
     - 9.04
     - 1.84
     - 0.315
     - 56.9
   * - ff_wcs_cold_2v3
     - 14
     - 14
     - 3.19
     - 0.334
     - 56.2
   * - ff_wcs_cold_3v6
     - 14
     - 13
     - 3.19
     - 0.334
     - 55.9
   * - ff_wcs_hot_2v3
     - 14
     - 14
     - 3.19
     - 0.334
     - 54.6
   * - ff_wcs_hot_3v6
     - 14
     - 13
     - 3.19
     - 0.334
     - 53.5
   * - ss_hot_2v3
     - 13.8
     - 13.8
     - 3.11
     - 0.315
     - 54.6
   * - ff_cold_2v3
     - 8.94
     - 8.75
     - 1.78
     - 0.33
     - 58.5
   * - sf_27c_2v3
     - 13.5
     - 13.5
     - 2.94
     - 0.325
     - 56.8
   * - fs_27c_2v3
     - 13.2
     - 13.2
     - 2.9
     - 0.313
     - 56.7

.. list-table::
   :header-rows: 1

   * - corner
     - psrr_dc (at least 60 dB, stretch)
     - phase_margin (at least 55 deg)
     - startup_settle (at most 50 us)
     - bias_startup (at most 50 us)
     - loop_method (at most 0.5 deg)
   * - ss_cold_3v6
     - 82.8
     - 97.6
     - 8.39
     - 2.52
     - 0.0007
   * - ff_hot_2v3
     - 65.1
     - 93.7
     - 3.22
     - 0
     - 0.0007
   * - ss_bcs_cold_2v3
     - 74.9
     - 94.5
     - 5.59
     - 0.738
     - 0.0007
   * - ss_bcs_cold_3v6
     - 83.1
     - 94.6
     - 5.59
     - 0.738
     - 0.0007
   * - ss_bcs_hot_2v3
     - 65.1
     - 94
     - 4.16
     - 0
     - 0.0007
   * - ss_bcs_hot_3v6
     - 69.8
     - 94.1
     - 4.16
     - 0
     - 0.0007
   * - ff_wcs_cold_2v3
     - 75.1
     - 97.2
     - 7.46
     - 1.51
     - 0.0007
   * - ff_wcs_cold_3v6
     - 83.5
     - 97.4
     - 7.46
     - 1.51
     - 0.0007
   * - ff_wcs_hot_2v3
     - 65.1
     - 96.2
     - 6.76
     - 0
     - 0.0007
   * - ff_wcs_hot_3v6
     - 71
     - 96.3
     - 6.76
     - 0
     - 0.0007
   * - ss_hot_2v3
     - 65.2
     - 96.4
     - 7.7
     - 0
     - 0.0007
   * - ff_cold_2v3
     - 75
     - 94.1
     - 4.69
     - 0
     - 0.0007
   * - sf_27c_2v3
     - 70.8
     - 95.8
     - 5.92
     - 0
     - 0.0007
   * - fs_27c_2v3
     - 70.8
     - 95.6
     - 5.86
     - 0
     - 0.0007

.. list-table::
   :header-rows: 1

   * - corner
     - startup_final (at most 1 %)
     - bias_final (at most 5 %)
   * - ss_cold_3v6
     - 0.000204
     - 0.000158
   * - ff_hot_2v3
     - 0.000389
     - 6.79e-05
   * - ss_bcs_cold_2v3
     - 0.000287
     - 0.000114
   * - ss_bcs_cold_3v6
     - 0.000287
     - 0.000114
   * - ss_bcs_hot_2v3
     - 0.000434
     - 7.89e-05
   * - ss_bcs_hot_3v6
     - 0.000434
     - 7.89e-05
   * - ff_wcs_cold_2v3
     - 0.000467
     - 0.000155
   * - ff_wcs_cold_3v6
     - 0.000467
     - 0.000155
   * - ff_wcs_hot_2v3
     - 0.000483
     - 8.44e-05
   * - ff_wcs_hot_3v6
     - 0.000483
     - 8.44e-05
   * - ss_hot_2v3
     - 7.13e-05
     - 5.98e-05
   * - ff_cold_2v3
     - 0.000422
     - 0.000101
   * - sf_27c_2v3
     - 0.000406
     - 0.000109
   * - fs_27c_2v3
     - 0.000469
     - 0.000111


An earlier run
--------------

The same command at commit b4b2027, with the first drawn core and a 20.6 kOhm
source resistor, missed two things. brownout_peak read 5.31 % at
ss_bcs_cold_3v6 (dip to 1.5 V, 100 ns return), and bias_start stopped with
'Timestep too small' on the 1 ms ramp to 3.6 V at ss_cold_3v6, ss_hot_2v3 and
sf_27c_2v3. The source resistor then went to 31 kOhm and bias_start got
trtol=1, as the other transient benches have (doc/failures.rst).
