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

The figures below come from one run of ``make crossings``, which is::

    signoff sim crossings/ninvref_crossings.toml loop psrr line tc startup bias_start brownout \
      --corner ss_cold_3v6,ff_hot_2v3,ss_bcs_cold_2v3,ss_bcs_cold_3v6,ss_bcs_hot_2v3,ss_bcs_hot_3v6,ff_wcs_cold_2v3,ff_wcs_cold_3v6,ff_wcs_hot_2v3,ff_wcs_hot_3v6,ss_hot_2v3,ff_cold_2v3,sf_27c_2v3,fs_27c_2v3 \
      --samples 0 --out build/crossings -j 5

It took 30 minutes on five cores. The project stood at commit b4b2027, so the
run had that commit's benches, ``rshunt=1e12`` and the first drawn core (the
input pair in two rows of eight). Every cell is simulated from its schematic
except ninvref_core, whose netlist is extracted from that layout. The target
copies ``spec/table.md`` and ``spec/values.csv`` from the
out folder into ``crossings/``, because signoff empties the out folder on every
run.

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

Every figure that a row judges is listed with its limit. A run that did not
solve counts as a miss. Two things missed:

* brownout.peak_pct at ss_bcs_cold_3v6 is 5.31 % against at most 5 %.
* bias_start did not solve at three points, every one a 1 ms ramp to 3.6 V:
  ss_cold_3v6, ss_hot_2v3 and sf_27c_2v3. The rows bias_startup and
  bias_final are therefore missed there.

Everything else met its limit. The stretch row tc_typical (box coefficient at
most 25 ppm/C, judged here at each corner's own supply) reads 9.3 to
12.4 ppm/C.

loop
~~~~

.. list-table:: At the corner's own supply and temperature
   :header-rows: 1

   * - corner
     - pm_deg (at least 55)
     - method_error_deg (at most 0.5)
     - result
   * - ss_cold_3v6
     - 99.8
     - 0.0007
     - met
   * - ff_hot_2v3
     - 94.5
     - 0.0007
     - met
   * - ss_bcs_cold_2v3
     - 95.4
     - 0.0007
     - met
   * - ss_bcs_cold_3v6
     - 95.6
     - 0.0007
     - met
   * - ss_bcs_hot_2v3
     - 94.9
     - 0.0007
     - met
   * - ss_bcs_hot_3v6
     - 95.0
     - 0.0007
     - met
   * - ff_wcs_cold_2v3
     - 99.2
     - 0.0007
     - met
   * - ff_wcs_cold_3v6
     - 99.5
     - 0.0007
     - met
   * - ff_wcs_hot_2v3
     - 97.9
     - 0.0007
     - met
   * - ff_wcs_hot_3v6
     - 98.1
     - 0.0007
     - met
   * - ss_hot_2v3
     - 98.2
     - 0.0007
     - met
   * - ff_cold_2v3
     - 95.0
     - 0.0007
     - met
   * - sf_27c_2v3
     - 97.3
     - 0.0007
     - met
   * - fs_27c_2v3
     - 97.1
     - 0.0007
     - met

psrr
~~~~

.. list-table:: At the corner's own supply and temperature
   :header-rows: 1

   * - corner
     - psrr_10k_db (at least 40)
     - psrr_dc_db (at least 60, stretch)
     - result
   * - ss_cold_3v6
     - 56.5
     - 82.8
     - met
   * - ff_hot_2v3
     - 56.8
     - 65.1
     - met
   * - ss_bcs_cold_2v3
     - 58.8
     - 74.9
     - met
   * - ss_bcs_cold_3v6
     - 59.1
     - 83.1
     - met
   * - ss_bcs_hot_2v3
     - 56.9
     - 65.2
     - met
   * - ss_bcs_hot_3v6
     - 57.1
     - 69.6
     - met
   * - ff_wcs_cold_2v3
     - 56.3
     - 75.1
     - met
   * - ff_wcs_cold_3v6
     - 56.2
     - 83.4
     - met
   * - ff_wcs_hot_2v3
     - 54.7
     - 65.1
     - met
   * - ff_wcs_hot_3v6
     - 53.8
     - 70.8
     - met
   * - ss_hot_2v3
     - 54.8
     - 65.2
     - met
   * - ff_cold_2v3
     - 58.6
     - 75.0
     - met
   * - sf_27c_2v3
     - 57.0
     - 70.8
     - met
   * - fs_27c_2v3
     - 56.8
     - 70.7
     - met

line
~~~~

.. list-table:: delta_mv in mV (at most 4), VDD swept from 3.6 to 2.3 V
   :header-rows: 1

   * - corner
     - -40 C
     - 125 C
     - result
   * - ss_cold_3v6
     - 0.10
     - 0.31
     - met
   * - ff_hot_2v3
     - 0.11
     - 0.33
     - met
   * - ss_bcs_cold_2v3
     - 0.11
     - 0.31
     - met
   * - ss_bcs_cold_3v6
     - 0.11
     - 0.31
     - met
   * - ss_bcs_hot_2v3
     - 0.11
     - 0.31
     - met
   * - ss_bcs_hot_3v6
     - 0.11
     - 0.31
     - met
   * - ff_wcs_cold_2v3
     - 0.10
     - 0.33
     - met
   * - ff_wcs_cold_3v6
     - 0.10
     - 0.33
     - met
   * - ff_wcs_hot_2v3
     - 0.10
     - 0.33
     - met
   * - ff_wcs_hot_3v6
     - 0.10
     - 0.33
     - met
   * - ss_hot_2v3
     - 0.10
     - 0.31
     - met
   * - ff_cold_2v3
     - 0.11
     - 0.33
     - met
   * - sf_27c_2v3
     - 0.10
     - 0.32
     - met
   * - fs_27c_2v3
     - 0.10
     - 0.31
     - met

tc
~~

.. list-table:: After a trim at 27 C and 3.3 V, box_ppm in ppm/C and error_mv in mV
   :header-rows: 1

   * - corner
     - box_ppm, 2.3 V (at most 50)
     - box_ppm, 3.6 V
     - error_mv, 2.3 V (at most 18)
     - error_mv, 3.6 V
     - result
   * - ss_cold_3v6
     - 12.2
     - 11.5
     - 2.61
     - 2.33
     - met
   * - ff_hot_2v3
     - 9.3
     - 9.7
     - 1.90
     - 2.07
     - met
   * - ss_bcs_cold_2v3
     - 9.4
     - 9.8
     - 1.95
     - 2.12
     - met
   * - ss_bcs_cold_3v6
     - 9.4
     - 9.8
     - 1.95
     - 2.12
     - met
   * - ss_bcs_hot_2v3
     - 9.4
     - 9.8
     - 1.95
     - 2.12
     - met
   * - ss_bcs_hot_3v6
     - 9.4
     - 9.8
     - 1.95
     - 2.12
     - met
   * - ff_wcs_cold_2v3
     - 12.4
     - 11.5
     - 2.68
     - 2.37
     - met
   * - ff_wcs_cold_3v6
     - 12.4
     - 11.5
     - 2.68
     - 2.37
     - met
   * - ff_wcs_hot_2v3
     - 12.4
     - 11.5
     - 2.68
     - 2.37
     - met
   * - ff_wcs_hot_3v6
     - 12.4
     - 11.5
     - 2.68
     - 2.37
     - met
   * - ss_hot_2v3
     - 12.2
     - 11.5
     - 2.61
     - 2.33
     - met
   * - ff_cold_2v3
     - 9.3
     - 9.7
     - 1.90
     - 2.07
     - met
   * - sf_27c_2v3
     - 11.7
     - 10.8
     - 2.38
     - 2.08
     - met
   * - fs_27c_2v3
     - 11.7
     - 10.9
     - 2.40
     - 2.12
     - met

startup
~~~~~~~

final_dev_pct is the worst of the four points.

.. list-table:: settle_us in us (at most 50) by ramp and supply
   :header-rows: 1

   * - corner
     - 10 us, 2.3 V
     - 10 us, 3.6 V
     - 1 ms, 2.3 V
     - 1 ms, 3.6 V
     - final_dev_pct, worst (at most 1 %)
     - result
   * - ss_cold_3v6
     - 7.3
     - 7.6
     - 0.0
     - 0.0
     - 0.0002
     - met
   * - ff_hot_2v3
     - 1.6
     - 2.7
     - 0.0
     - 0.0
     - 0.0003
     - met
   * - ss_bcs_cold_2v3
     - 4.5
     - 5.2
     - 0.0
     - 0.0
     - 0.0004
     - met
   * - ss_bcs_cold_3v6
     - 4.5
     - 5.2
     - 0.0
     - 0.0
     - 0.0004
     - met
   * - ss_bcs_hot_2v3
     - 3.0
     - 3.4
     - 0.0
     - 0.0
     - 0.0002
     - met
   * - ss_bcs_hot_3v6
     - 3.0
     - 3.4
     - 0.0
     - 0.0
     - 0.0002
     - met
   * - ff_wcs_cold_2v3
     - 6.0
     - 6.7
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - ff_wcs_cold_3v6
     - 6.0
     - 6.7
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - ff_wcs_hot_2v3
     - 4.0
     - 5.2
     - 0.0
     - 0.0
     - 0.0004
     - met
   * - ff_wcs_hot_3v6
     - 4.0
     - 5.2
     - 0.0
     - 0.0
     - 0.0004
     - met
   * - ss_hot_2v3
     - 5.4
     - 6.2
     - 0.0
     - 0.0
     - 0.0003
     - met
   * - ff_cold_2v3
     - 3.4
     - 4.3
     - 0.0
     - 0.0
     - 0.0005
     - met
   * - sf_27c_2v3
     - 4.2
     - 5.1
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - fs_27c_2v3
     - 4.1
     - 5.0
     - 0.0
     - 0.0
     - 0.0003
     - met

bias_start
~~~~~~~~~~

.. list-table:: settle_us in us (at most 50) by ramp and supply
   :header-rows: 1

   * - corner
     - 10 us, 2.3 V
     - 10 us, 3.6 V
     - 1 ms, 2.3 V
     - 1 ms, 3.6 V
     - final_dev_pct, worst (at most 5 %)
     - result
   * - ss_cold_3v6
     - 0.6
     - 2.4
     - 0.0
     - no solution
     - 0.0001
     - missed (1 ms, 3.6 V did not solve)
   * - ff_hot_2v3
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - ss_bcs_cold_2v3
     - 0.0
     - 0.7
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - ss_bcs_cold_3v6
     - 0.0
     - 0.7
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - ss_bcs_hot_2v3
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - ss_bcs_hot_3v6
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - ff_wcs_cold_2v3
     - 0.0
     - 1.4
     - 0.0
     - 0.0
     - 0.0002
     - met
   * - ff_wcs_cold_3v6
     - 0.0
     - 1.4
     - 0.0
     - 0.0
     - 0.0002
     - met
   * - ff_wcs_hot_2v3
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - ff_wcs_hot_3v6
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - ss_hot_2v3
     - 0.0
     - 0.0
     - 0.0
     - no solution
     - 0.0001
     - missed (1 ms, 3.6 V did not solve)
   * - ff_cold_2v3
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0001
     - met
   * - sf_27c_2v3
     - 0.0
     - 0.0
     - 0.0
     - no solution
     - 0.0001
     - missed (1 ms, 3.6 V did not solve)
   * - fs_27c_2v3
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0001
     - met

brownout
~~~~~~~~

peak_pct and recover_us are the worst of the eight dip cases (dips to 0.8 and 1.5 V, returns in 100 ns and 1 us, codes -16 and +15).

.. list-table:: At the corner's own supply and temperature, peak_pct in % and recover_us in us
   :header-rows: 1

   * - corner
     - peak_pct (at most 5)
     - recover_us (at most 50)
     - result
   * - ss_cold_3v6
     - 4.91
     - 5.6
     - met
   * - ff_hot_2v3
     - 2.98
     - 3.7
     - met
   * - ss_bcs_cold_2v3
     - 3.18
     - 4.1
     - met
   * - ss_bcs_cold_3v6
     - 5.31
     - 3.4
     - missed (peak_pct)
   * - ss_bcs_hot_2v3
     - 1.08
     - 3.4
     - met
   * - ss_bcs_hot_3v6
     - 3.75
     - 2.8
     - met
   * - ff_wcs_cold_2v3
     - 1.77
     - 4.3
     - met
   * - ff_wcs_cold_3v6
     - 4.40
     - 6.1
     - met
   * - ff_wcs_hot_2v3
     - 1.42
     - 3.9
     - met
   * - ff_wcs_hot_3v6
     - 4.87
     - 6.1
     - met
   * - ss_hot_2v3
     - 1.09
     - 4.3
     - met
   * - ff_cold_2v3
     - 2.01
     - 3.6
     - met
   * - sf_27c_2v3
     - 1.24
     - 4.4
     - met
   * - fs_27c_2v3
     - 1.48
     - 4.3
     - met

Brown-out peak
~~~~~~~~~~~~~~

The miss at ss_bcs_cold_3v6 comes from the dips to 1.5 V with a 100 ns
return: 5.23 % at code -16 (1.020 V over 0.969 V settled) and 5.31 % at code
+15 (1.163 V over 1.105 V). The same cases are close to the limit at the other
3.6 V crossings, 4.91 % at ss_cold_3v6 and 4.87 % at ff_wcs_hot_3v6, while
every 2.3 V corner stays under 3.2 %. The peak grows with supply and with
fast MOS against slow passives, so the 3.6 V end is where the margin must be
won.

Runs that did not solve
~~~~~~~~~~~~~~~~~~~~~~~

Each of these bias_start runs stopped in the transient, with VDD between 1.36
and 1.82 V on its way to 3.6 V, at the same npn13G2 of the extracted core. ngspice
wrote the error line below in the run's ``run.log``
(``build/crossings/spec/bias_start/<corner>_tramp_1m_vdd_3.6/run.log``), and
signoff voided the run.

.. list-table::
   :header-rows: 1

   * - corner
     - point
     - error line
   * - ss_cold_3v6
     - 1 ms ramp, 3.6 V
     - ``doAnalyses: TRAN:  Timestep too small; time = 0.000393847, timestep = 2.5e-19: trouble with xdut.xcore.x161:npn13g2_nx_vbic-instance q.xdut.xcore.x161.qnpn13g2``
   * - ss_hot_2v3
     - 1 ms ramp, 3.6 V
     - ``doAnalyses: TRAN:  Timestep too small; time = 0.00050593, timestep = 2.5e-19: trouble with xdut.xcore.x161:npn13g2_nx_vbic-instance q.xdut.xcore.x161.qnpn13g2``
   * - sf_27c_2v3
     - 1 ms ramp, 3.6 V
     - ``doAnalyses: TRAN:  Timestep too small; time = 0.000378258, timestep = 2.5e-19: trouble with xdut.xcore.x161:npn13g2_nx_vbic-instance q.xdut.xcore.x161.qnpn13g2``

The startup bench solved at the same three points. It sets ``option
trtol=1`` to carry the npn13G2 thermal node through the ramp, which
``benches/bias_start.sp`` did not at b4b2027. Copies of the three run folders
with that line added to ``run.sp`` were run again by hand (``ngspice -b
run.sp``), and all three solved with settle_us 0 and final_dev_pct under
0.0002 %. Commit 3fe1cad adds the line to the bench, so ``make crossings``
must be run again before these three points count as met.
