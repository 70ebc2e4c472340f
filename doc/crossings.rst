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

Every case solved and met its limit. The worst margins were psrr_10k at
55.9 dB (ss_hot_2v3), tc_box at 14.0 ppm/C and accuracy at 3.19 mV
(ff_wcs_cold_2v3, 2.3 V), startup_settle at 11.5 us (ss_cold_3v6, 10 us ramp
to 2.3 V) and brownout_peak at 3.87 % (ff_wcs_hot_3v6). The run took 52
minutes.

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
     - 13.2
     - 3.1
     - 0.29
     - 61.8
   * - ff_hot_2v3
     - 8.92
     - 8.78
     - 1.78
     - 0.284
     - 59.7
   * - ss_bcs_cold_2v3
     - 9.05
     - 8.66
     - 1.85
     - 0.296
     - 59
   * - ss_bcs_cold_3v6
     - 9.05
     - 9.05
     - 1.85
     - 0.296
     - 65.3
   * - ss_bcs_hot_2v3
     - 9.05
     - 8.66
     - 1.85
     - 0.296
     - 57.8
   * - ss_bcs_hot_3v6
     - 9.05
     - 9.05
     - 1.85
     - 0.296
     - 61.6
   * - ff_wcs_cold_2v3
     - 14
     - 14
     - 3.19
     - 0.277
     - 57.8
   * - ff_wcs_cold_3v6
     - 14
     - 13.5
     - 3.19
     - 0.277
     - 61
   * - ff_wcs_hot_2v3
     - 14
     - 14
     - 3.19
     - 0.277
     - 58.8
   * - ff_wcs_hot_3v6
     - 14
     - 13.5
     - 3.19
     - 0.277
     - 57.2
   * - ss_hot_2v3
     - 13.8
     - 13.8
     - 3.1
     - 0.29
     - 55.9
   * - ff_cold_2v3
     - 8.92
     - 8.78
     - 1.78
     - 0.284
     - 59.9
   * - sf_27c_2v3
     - 13.5
     - 13.5
     - 2.94
     - 0.291
     - 57.6
   * - fs_27c_2v3
     - 13.2
     - 13.2
     - 2.9
     - 0.284
     - 58.3

.. list-table::
   :header-rows: 1

   * - corner
     - psrr_dc (at least 60 dB, stretch)
     - phase_margin (at least 55 deg)
     - startup_settle (at most 50 us)
     - bias_startup (at most 50 us)
     - loop_method (at most 0.5 deg)
   * - ss_cold_3v6
     - 82.9
     - 97.8
     - 11.5
     - 5.89
     - 0.0007
   * - ff_hot_2v3
     - 65.4
     - 93.8
     - 5.35
     - 0
     - 0.0007
   * - ss_bcs_cold_2v3
     - 74.9
     - 94.6
     - 8.75
     - 3.61
     - 0.0007
   * - ss_bcs_cold_3v6
     - 83.2
     - 94.7
     - 8.75
     - 3.61
     - 0.0007
   * - ss_bcs_hot_2v3
     - 65.2
     - 94.1
     - 6.32
     - 0.379
     - 0.0007
   * - ss_bcs_hot_3v6
     - 69.2
     - 94.2
     - 6.32
     - 0.379
     - 0.0007
   * - ff_wcs_cold_2v3
     - 75.1
     - 97.3
     - 11.1
     - 6.44
     - 0.0007
   * - ff_wcs_cold_3v6
     - 83
     - 97.5
     - 11.1
     - 6.44
     - 0.0007
   * - ff_wcs_hot_2v3
     - 65.6
     - 96.3
     - 8.57
     - 0
     - 0.0007
   * - ff_wcs_hot_3v6
     - 68.4
     - 96.4
     - 8.57
     - 0
     - 0.0007
   * - ss_hot_2v3
     - 65.3
     - 96.5
     - 9.62
     - 1.01
     - 0.0007
   * - ff_cold_2v3
     - 75
     - 94.2
     - 6.74
     - 2.23
     - 0.0007
   * - sf_27c_2v3
     - 70.8
     - 95.9
     - 8.07
     - 2.24
     - 0.0007
   * - fs_27c_2v3
     - 70.7
     - 95.7
     - 7.82
     - 1.67
     - 0.0007

.. list-table::
   :header-rows: 1

   * - corner
     - startup_final (at most 1 %)
     - bias_final (at most 5 %)
     - brownout_peak (at most 5 %)
     - brownout_recover (at most 50 us)
     - brownout_settled (at most 0.1 %)
   * - ss_cold_3v6
     - 0.000425
     - 9.6e-06
     - 2.39
     - 5.54
     - 4.23e-05
   * - ff_hot_2v3
     - 0.000148
     - 7.9e-05
     - 1.34
     - 3.92
     - 1.87e-05
   * - ss_bcs_cold_2v3
     - 0.000117
     - 9.38e-05
     - 2.14
     - 4.75
     - 3.87e-05
   * - ss_bcs_cold_3v6
     - 0.000117
     - 9.38e-05
     - 2.98
     - 3.93
     - 7.64e-06
   * - ss_bcs_hot_2v3
     - 0.000429
     - 3.55e-05
     - 0.729
     - 4.85
     - 2.32e-05
   * - ss_bcs_hot_3v6
     - 0.000429
     - 3.55e-05
     - 1.41
     - 5.27
     - 4.71e-06
   * - ff_wcs_cold_2v3
     - 0.000128
     - 7.64e-05
     - 1.39
     - 4.91
     - 1.79e-05
   * - ff_wcs_cold_3v6
     - 0.000128
     - 7.64e-05
     - 2.11
     - 6.5
     - 5.07e-05
   * - ff_wcs_hot_2v3
     - 0.000385
     - 5.89e-05
     - 0.88
     - 3.31
     - 8.9e-05
   * - ff_wcs_hot_3v6
     - 0.000385
     - 5.89e-05
     - 3.87
     - 9.05
     - 2.12e-05
   * - ss_hot_2v3
     - 0.000242
     - 3.52e-05
     - 0.694
     - 5.79
     - 0.000316
   * - ff_cold_2v3
     - 4.88e-05
     - 5.68e-05
     - 1.63
     - 3.95
     - 2.86e-05
   * - sf_27c_2v3
     - 0.000195
     - 0.000104
     - 0.902
     - 5.04
     - 2.67e-05
   * - fs_27c_2v3
     - 0.000382
     - 6.77e-05
     - 1.03
     - 5.11
     - 1.17e-05



Earlier runs
------------

The same command on commit 303e9b6, with C3 as large as C1 and a 2 um clamp,
missed two cases. brownout_peak read 6.22 % at ff_wcs_hot_3v6 (code +15, dip
to 1.5 V, 100 ns return), which took C3 to 12 by 12 um, and the tc bench's
first temperature sweep point did not solve at sf_27c_2v3 and 2.3 V ('timestep
too small' in an npn13G2 unit at 25 C). Both solve and meet their limits in
the run above. The run before the trim domain, on commit f64afb0, stopped in
the brownout bench at ss_cold_3v6 at 80.09 us, with the shifter's floating
default stack (design review R25); that case solves now.

The same command at commit b4b2027, with the first drawn core and a 20.6 kOhm
source resistor, missed two things. brownout_peak read 5.31 % at
ss_bcs_cold_3v6 (dip to 1.5 V, 100 ns return), and bias_start stopped with
'Timestep too small' on the 1 ms ramp to 3.6 V at ss_cold_3v6, ss_hot_2v3 and
sf_27c_2v3. The source resistor then went to 31 kOhm and bias_start got
trtol=1, as the other transient benches have (doc/failures.rst).
