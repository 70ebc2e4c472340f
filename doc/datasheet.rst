ninvref datasheet
=================

ninvref is a trimmed bandgap voltage reference for IHP SG13G2. It gives
1.0429 V on VREF from an analog supply of 2.3 to 3.6 V, for the monitor ADCs
and the core LDOs of a processor die. A five-bit two's complement code on
TRIM, at core supply levels, moves VREF in steps of about 5.7 mV, so that one
trim at 27 C and 3.3 V brings every part within 4 mV of the target. The macro
draws about 29 uA and needs no clock. It is built from sg13_hv MOS, npn13G2,
rppd and cmim devices only.

A soft trim register, ninvref_trimreg, sits beside the macro in the core
domain. It holds the code from the fuses, resets to code 0 and loads a new
code on one clock edge.

.. code-block:: text

             VDD (2.3 to 3.6 V)
              |
      +-------+--------+--------------------+
      |                |                    |
    bias --PB--> amplifier --VG--> PMOS mirror (three equal branches)
      ^  start-up --> (PB, VG)              |
      |                ^                    v
      |                |        core: 2 Q1 | R3 + 16 Q2 | R2 string + Q3
      |                +--------------------+
      |                                     | TAP0 ... TAP31
   VDDD, TRIM[4:0] --> 5 level shifters --> 32:1 mux tree --> VREF
      |             (on the trim rail VDDT, released by the VDDD-good detector)
      |
   ninvref_trimreg (CLK, RST_N, LOAD, CODE[4:0]) --> TRIM[4:0]

The amplifier holds the node above Q1 equal to the node above R3 and Q2, so
each mirror branch carries VT ln 8 / R3. The third branch drives the R2
string over Q3, and the mux tree passes one of the 32 taps to VREF. The tree
carries no DC current, so its switch resistance never enters VREF, but it
sets the output impedance (see Load limits).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - description
   * - VDD
     - supply
     - analog
     - 2.3 to 3.6 V
   * - VSS
     - supply
     -
     - ground, shared by both domains
   * - VDDD
     - supply
     - core
     - 1.08 to 1.32 V, supplies the input stage of the level shifters and
       is sensed by the VDDD-good detector
   * - TRIM0 ... TRIM4
     - input
     - VDDD
     - trim code, two's complement, TRIM4 the sign; code 0 selects TAP16
   * - VREF
     - output
     - analog
     - reference, at most 10 pF, no DC load

The trim register (``rtl/ninvref_trimreg.sv``) has these ports.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - CLK
     - input
     - core clock, rising edge, up to 50 MHz (the flow's constraint)
   * - RST_N
     - input
     - asynchronous reset, active low, clears TRIM to code 0
   * - LOAD
     - input
     - while high, TRIM takes CODE on a rising edge of CLK
   * - CODE[4:0]
     - input
     - the code to load
   * - TRIM[4:0]
     - output
     - to TRIM0 ... TRIM4 of the macro

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - max
     - unit
   * - VDD
     - 2.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.32
     - V
   * - junction temperature
     - -40
     - 125
     - C
   * - capacitance on VREF
     -
     - 10
     - pF
   * - DC current drawn from VREF
     -
     - 4.7
     - nA (0.5 mV at the three corners, more at slow, 2.3 V and 125 C, see Load limits)
   * - TRIM drive
     - VDDD-level CMOS
     -
     -

VDD and VDDD may come up in either order, and VDDD may fall and return while
VDD stays. Until VDDD passes the VDDD-good detector's rising threshold (0.85
to 1.0 V) every select holds code 0, so VREF comes up at TAP16, untrimmed but
centred. Once VDDD passes it, all five bits are released together and VREF
moves once to the trimmed tap, visiting no other. When VDDD falls below the
falling threshold, VREF returns to TAP16 the same way. The rows seq_hold,
seq_band and seq_settle hold this for VDD and VDDD ramping together in 1 ms,
VDDD ramping 100 us after VDD, VDDD present before VDD, and VDDD falling with
VDD held, at every corner, and seq10_hold, seq10_band and seq10_settle for a
10 ms ramp of both at slow and 3.6 V (see Start-up and brown-out).

Electrical characteristics
--------------------------

Every figure below comes from one whole ``signoff run signoff/ninvref.toml``,
the one that ``make check`` made in the clean-clone run of ``.ci/run`` on
commit 907bb76, except the model row, which comes from the model bench run
named in the README (that CI run's model bench stopped in a VDDD sweep since
replaced). Min and max are taken over the
corners (tt: tt, 3.3 V, 27 C; slow: ss, 2.3 V, -40 C, wcs passives; fast: ff,
3.6 V, 125 C, bcs passives), the supply, temperature and ramp points that each
row names, and the fixed-seed mismatch samples where the row has them. Typ is
the worst value at tt without mismatch, and n/a where the row only runs
mismatch samples. The core (ninvref_core) is simulated from its extracted
layout (capacitance only) and every other cell from its schematic. The limit
column is the specification's, or our own for the rows that
``signoff/ninvref.toml`` adds (doc/design.rst).

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
     - limit
     - netlist
   * - trimmed Vref minus target, 27 C, 3.3 V (trim_accuracy)
     - -2.25
     - n/a
     - 2.642
     - mV
     - at least -4, at most 4
     - core extracted, other cells schematic
   * - Vref at the middle code minus target, 3 sigma about the mean (untrimmed_spread)
     - -43.99
     - n/a
     - 42.4
     - mV
     - at least -50, at most 50
     - core extracted, other cells schematic
   * - largest step between adjacent trim codes, 27 C and 3.3 V (trim_step)
     - 5.685
     - 5.685
     - 5.685
     - mV
     - at most 8
     - core extracted, other cells schematic
   * - codes left between the trimmed code and either end of the range, 27 C and 3.3 V (trim_range)
     - 14
     - 15
     - 15
     - codes
     - at least 2
     - core extracted, other cells schematic
   * - codes left between the trimmed code and either end, every mismatch sample (trim_range_mismatch)
     - 10
     - n/a
     - 15
     - codes
     - at least 2
     - core extracted, other cells schematic
   * - box coefficient from -40 to 125 C after a 27 C trim (tc_box)
     - 8.779
     - 13.31
     - 13.8
     - ppm/C
     - at most 50
     - core extracted, other cells schematic
   * - box coefficient after a 27 C trim, every mismatch sample (tc_box_mismatch)
     - 9.025
     - n/a
     - 31.71
     - ppm/C
     - at most 50
     - core extracted, other cells schematic
   * - box coefficient at typical (tc_typical)
     - 12.57
     - 12.57
     - 12.57
     - ppm/C
     - at most 25
     - core extracted, other cells schematic
   * - largest distance from target from -40 to 125 C after a 27 C, 3.3 V trim (accuracy)
     - 1.617
     - 2.909
     - 3.102
     - mV
     - at most 18
     - core extracted, other cells schematic
   * - largest distance from target from -40 to 125 C after a 27 C, 3.3 V trim, every mismatch sample (accuracy_mismatch)
     - 1.053
     - n/a
     - 6.625
     - mV
     - at most 18
     - core extracted, other cells schematic
   * - Vref change from 2.3 to 3.6 V (line_regulation)
     - 0.1038
     - 0.2872
     - 0.2898
     - mV
     - at most 4
     - core extracted, other cells schematic
   * - supply rejection at 10 kHz (psrr_10k)
     - 56.7
     - 63.65
     - 63.65
     - dB
     - at least 40
     - core extracted, other cells schematic
   * - supply rejection at DC (psrr_dc)
     - 68.74
     - 86.08
     - 86.08
     - dB
     - at least 60
     - core extracted, other cells schematic
   * - core loop phase margin, 10 pF on VREF (phase_margin)
     - 93.87
     - 95.89
     - 97.56
     - deg
     - at least 55
     - core extracted, other cells schematic
   * - VDD current, settled (supply_current)
     - 28.96
     - 28.96
     - 28.96
     - uA
     - at most 45
     - core extracted, other cells schematic
   * - from VDD crossing 2.3 V until Vref stays within 1 %, trim code flipping every shifter (startup_settle)
     - 0
     - 7.948
     - 11.54
     - us
     - at most 50
     - core extracted, other cells schematic
   * - start-up settling, every mismatch sample, at the corner where the kick's release margin is least (startup_mismatch)
     - 0
     - n/a
     - 13.13
     - us
     - at most 50
     - core extracted, other cells schematic
   * - from VDD crossing 2.3 V until the amplifier bias stays within 5 % of its final value (bias_startup)
     - 0
     - 1.955
     - 5.885
     - us
     - at most 50
     - core extracted, other cells schematic
   * - from VDD crossing 2.3 V until VREF stays within 1 % of its DC value at code 0, with VDDD, the clock and the trim register in reset ramping alongside (regpower_settle)
     - 5.394
     - 7.914
     - 11.58
     - us
     - at most 50
     - core extracted, other cells schematic
   * - from the clock edge that loads code -1 until VREF stays within 0.1 % of TAP15, about a sixth of a code step (the trim block bench settles steps of up to 31 codes to 0.1 % in 5 to 7 us) (regload_settle)
     - 2.357
     - 2.357
     - 2.476
     - us
     - at most 10
     - core extracted, other cells schematic
   * - VREF's peak above its settled value after VDD dips to 0.8 or 1.5 V and returns in 100 ns or 1 us, codes -16 and +15 (R20) (brownout_peak)
     - 1.522
     - 1.522
     - 2.003
     - %
     - at most 5
     - core extracted, other cells schematic
   * - from the end of VDD's return until VREF stays within 1 % of its settled value, the same dips and codes (R20, C3) (brownout_recover)
     - 5.202
     - 5.202
     - 5.906
     - us
     - at most 50
     - core extracted, other cells schematic
   * - largest HV |VGS|, |VDS|, |VGD| or |VGB| in every block: the mirror, the amplifier, the start-up, the bias, the core's input pair and the trim block (rail, detector, shifters, mux tree), through the start-up ramp, VDD dips with 100 ns returns and a VDDD dip at VDD = 3.6 V (the kit's 3.3 V rating) (R5, R18, R24) (stress_kept)
     - 2.995
     - 2.995
     - 3.183
     - V
     - at most 3.3
     - core extracted, other cells schematic
   * - VDDT's highest value through the stress bench's start-up ramp, VDD dips and VDDD dip (vddt_max)
     - 2.187
     - 2.514
     - 2.933
     - V
     - at most 3
     - core extracted, other cells schematic
   * - VDD current of the trim rail and the VDDD-good detector, settled, with VDDD present and absent (trim_current)
     - 0.3091
     - 1.282
     - 1.81
     - uA
     - at most 2
     - core extracted, other cells schematic
   * - VDDD at which the detector releases the code, VDDD rising at 2 mV/us (vdddok_rise)
     - 0.9303
     - 0.9657
     - 0.988
     - V
     - at least 0.85, at most 1
     - core extracted, other cells schematic
   * - VDDD at which the detector returns the code to 0, VDDD falling at 2 mV/us (vdddok_fall)
     - 0.8844
     - 0.9277
     - 0.9552
     - V
     - at least 0.85, at most 1
     - core extracted, other cells schematic
   * - the detector's rising threshold, every mismatch sample (vdddok_rise_mismatch)
     - 0.945
     - n/a
     - 0.9878
     - V
     - at least 0.85, at most 1
     - core extracted, other cells schematic
   * - the detector's falling threshold, every mismatch sample (vdddok_fall_mismatch)
     - 0.9084
     - n/a
     - 0.9497
     - V
     - at least 0.85, at most 1
     - core extracted, other cells schematic
   * - VREF against the value it holds before the release, from 50 us after VDD passes 2.3 V, codes -16 and +15 (seq_hold)
     - 0
     - 0.2143
     - 0.2143
     - %
     - at most 1
     - core extracted, other cells schematic
   * - VREF outside the band between the code-0 and final-code values after the release, codes -16 and +15 (seq_band)
     - 0
     - 0.3968
     - 0.3968
     - %
     - at most 1
     - core extracted, other cells schematic
   * - from the release until VREF stays within 1 % of its final value, codes -16 and +15 (seq_settle)
     - 0
     - 2.832
     - 3.211
     - us
     - at most 10
     - core extracted, other cells schematic
   * - output noise density at 1 kHz, code 0 (noise_1k)
     - 373.7
     - 373.7
     - 373.7
     - nV/rtHz
     - at most 500
     - core extracted, other cells schematic
   * - output noise from 0.1 to 10 Hz, code 0 (noise_band)
     - 27.63
     - 27.63
     - 27.63
     - uV rms
     - at most 50
     - core extracted, other cells schematic
   * - VREF's DC output impedance, code 0, at every corner's supply (2.3 V at slow, where VDDT gives the mux the least drive) (zout_dc)
     - 92.56
     - 92.56
     - 105.8
     - kOhm
     - at most 150
     - core extracted, other cells schematic
   * - model against transistors from -40 to 125 C (model_agreement)
     - 0.3289
     - 0.3289
     - 0.3289
     - mV
     - at most 2
     - model against the extracted core and schematics

The untrimmed spread is a stretch row. Its mean plus or minus three sigma
spans -44.0 to 42.4 mV over the 30 samples of this run, inside 50 mV
(doc/mismatch100.rst has the trim over 100 samples). The trim range keeps 10
codes in hand on the worst sample.

The trim register's rows come from the same run, ``signoff run
signoff/ninvref.toml`` on commit 907bb76, with the platform's density fill
in the flow and the reset test watching TRIM from reset to its end. The flow
times its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. The
logic bench ran the model's committed parameters.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
     - limit
     - netlist
   * - failed checks of the self-checking bench around the model (logic_bench)
     - 0
     - 0
     - 0
     - checks
     - at most 0
     - register RTL and gates, model
   * - output bits unknown after reset in Icarus (logic_reset)
     - 0
     - 0
     - 0
     - bits
     - at most 0
     - register RTL and gates
   * - worst setup slack at the slow and fast corners, 5 % derate (flow_setup)
     - 15.04
     - 15.04
     - 15.04
     - ns
     - at least 0
     - routed register, extracted
   * - worst hold slack at the slow and fast corners, 5 % derate (flow_hold)
     - 0.2328
     - 0.2328
     - 0.2328
     - ns
     - at least 0
     - routed register, extracted
   * - routing and DRC violations after detailed route (flow_violations)
     - 0
     - 0
     - 0
     - count
     - at most 0
     - routed register

The target
----------

The target is 1.0429 V. It is VREF at the tap whose temperature slope is zero
at 27 C in the typical corner (tc bench at tt), and it is locked in every
corner of the sign-off. The reference of a silicon bandgap is usually quoted
near 1.2 V, because its zero-slope output lies near the bandgap voltage
extrapolated to 0 K (about 1.17 V for silicon) plus a few thermal voltages.
The npn13G2 is a SiGe HBT, and in the kit's model its base-emitter voltage
extrapolates to a lower value. The model bench fits VG0 = 0.984 V and
XTI = 3.90 to Q3 at tt, which puts the zero-slope output of a plain PTAT
bandgap at VG0 + (XTI - 1) VT, about 1.059 V. The model's emission
coefficient also grows with temperature (TNF, fitted as 162 ppm/K), so the
PTAT term curves upward and the zero-slope point needs a little less of it.
That brings the output to 1.043 V. Trimmed to 1.2 V instead, the same core
would carry about 0.16 V more PTAT voltage, a slope of about 0.5 mV/K
(440 ppm/C), against the specification's 50 ppm/C.

Trim procedure
--------------

Each part is trimmed once, at 27 C and VDD = 3.3 V.

1. Power up with the trim register in reset, so the macro sits at code 0,
   and wait for VREF to settle (regpower_settle, at most 11.6 us).
2. Measure VREF at code 0 with an input resistance of at least 1.2 GOhm.
   Call it V0.
3. Take code = round((1.0429 V - V0) / 5.69 mV), limited to -16 ... +15,
   as a first guess. Load it and read VREF. Then move the code by one
   toward the target as long as the reading comes closer, and keep the code
   whose reading is nearest to 1.0429 V. Without mismatch the step is
   5.69 mV at 27 C at every corner. Each part's step follows its own core
   current, though, so a code taken from V0 alone can be one code off and
   miss 4 mV.
4. Burn the code into the fuses. At each power-up the system asserts
   RST_N, then loads the code with LOAD high over one rising edge of CLK.
   VREF moves within 2.48 us for the one-code load of regload_settle. A
   load of many codes takes longer (the trim block bench settles steps of
   up to 31 codes to 0.1 % in 5 to 7 us).

The taps are monotonic, so the search of step 3 ends at the code nearest the
target, the one that the trim bench keeps after walking all 32 codes. The
residual after trim is at most half of the part's own step, plus the meter's
error, and the trim_accuracy row holds it within 4 mV over every mismatch
sample of the run.

The meter's input resistance matters because VREF comes through the mux tree
and part of the R2 string, 92.6 kOhm at code 0 at tt and up to 105.8 kOhm
at the other corners. The meter and that impedance form a divider, so a common 10 MOhm input
reads V0 about 8 mV low and the part is trimmed one or two codes high, outside
4 mV. A tester meets 1.2 GOhm with a bench meter set to its high-impedance
input (10 GOhm or more, on its 1 V or 10 V range), or with a unity-gain buffer
whose input draws under 0.1 nA. The trim_meter bench runs the trim walk at
27 C and 3.3 V with exactly 1.2 GOhm on VREF and without it. V0 then reads
0.080 mV low at tt, 0.086 mV at slow and 0.075 mV at fast (meter_reading, at
most 0.1 mV). Over every code the worst reading is 0.11 mV low, at slow, and
no code moves. These come from the CI run on commit 907bb76 named above.

For example, a part reads V0 = 1.0263 V, which is 16.6 mV low. 16.6 / 5.69 is
2.92, so the first guess is +3 (TRIM[4:0] = 00011). VREF then reads about
1.0263 + 3 x 0.00569 = 1.0434 V, 0.5 mV above target. Code +2 would read
about 5.2 mV below target, farther away, so the part keeps +3. A part
reading 1.0512 V takes -1 (TRIM[4:0] = 11111) as its first guess, because
8.3 mV is 1.46 steps and rounds to 1. It reads back near 1.0455 V, 2.6 mV
above target, and code -2 would read about 3.1 mV below it, so the part
keeps -1.

The codes reach from 16 steps below V0 to 15 steps above it, so a part is
trimmable while V0 lies between 0.958 and 1.134 V. The trim_range rows keep at least 2 codes in hand at every corner
and over every mismatch sample.

Start-up and brown-out
----------------------

The reference starts by itself on supply ramps of 10 us and 1 ms, the two
that the benches run. A start-up circuit pulls the amplifier's output and the
bias line down until both the bias current and the core current flow, then
releases. It has no latch, so it acts again after every brown-out. VREF
stays within 1 % of its final value from 11.5 us after VDD crosses 2.3 V at
the latest, over the corners, both ramps and both supply ends
(startup_settle), and within 13.1 us over the mismatch samples at slow.

The code follows VDDD. Until VDDD passes the VDDD-good detector's rising
threshold every select holds code 0, so VREF settles at TAP16 first. The
rising threshold lies between 0.93 and 0.99 V and the falling one between
0.88 and 0.96 V over the corners, the supplies and the mismatch samples
(vdddok_rise, vdddok_fall and their mismatch rows). Once VDDD passes it, all
five bits are released together and VREF moves once to the trimmed tap. Over
the power-up orders of the sequence rows at codes -16 and +15, VREF holds
within 0.21 % of the code-0 value before the release, stays within 0.40 % of
the band between the two values after it, and settles within 1 % of the
final value 3.21 us after the release at the latest (seq_hold, seq_band,
seq_settle), and within 0.25 %, 0.37 % and 4.51 us on 10 ms ramps at slow
and 3.6 V (seq10 rows). A falling VDDD with VDD held takes VREF back to TAP16
by the same rule.

With the trim register in the loop, VREF first settles at code 0, within
11.6 us of VDD crossing 2.3 V, and moves to the loaded code within 2.48 us of
the loading clock edge for the one-code load of regload_settle (trimreg_power
bench). A load of many codes takes longer (the trim block bench settles steps
of up to 31 codes to 0.1 % in 5 to 7 us). A brown-out of VDDD that may
have upset the register must be followed by a reset and a new load.

When VDD dips to 0.8 or 1.5 V and returns in 100 ns or 1 us, VREF rises at
most 2.00 % above its settled value and is back within 1 % 5.91 us after VDD
has returned (brownout_peak, brownout_recover). A dip to 1.5 V keeps the
reference running. A dip to 0.8 V stops it, and it restarts as from
power-up, at the trimmed code, because VDDD and the detector's output stay
up.

.. image:: plots/startup.png

Output noise
------------

The output noise at code 0 and tt comes from a .noise analysis of the whole
circuit (noise bench, in the CI run on commit 907bb76). The rppd resistors run through an OSDI model, so the
rppd_noise bench checks first that .noise sees their noise: three series
resistors read 1.0004 of 4kTR at 100 kHz. The amplifier's input pair sets
the flicker noise, and the gain from the PTAT voltage to VREF (about 6.6)
multiplies it.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - unit
   * - density at 1 kHz
     - 373
     - nV/rtHz
   * - density at 10 Hz
     - 3466
     - nV/rtHz
   * - 0.1 to 10 Hz
     - 27.6
     - uV rms
   * - 10 Hz to 100 kHz
     - 79.3
     - uV rms

Taken as Gaussian, 0.1 to 10 Hz noise of 27.6 uV rms is about 180 uV
peak to peak. ngspice has no noise in transient runs, so the settling figures
above carry none.

.. image:: plots/noise.png

Load limits
-----------

VREF must drive a high-impedance input, such as the gate of a buffer or of an
LDO's error amplifier. Its DC output impedance at code 0 is 92.6 kOhm at tt
and at most 105.8 kOhm (fast) at the three corners of the table (zout_dc,
noise bench), the mux tree's switches and part of the R2 string, so a DC
load of 4.7 nA moves VREF by 0.5 mV there, and each 10 nA by about 1 mV. It
is higher where slow transistors, VDD = 2.3 V and 125 C meet, and there
4.7 nA moves VREF by more than 0.5 mV. The same holds for the meter
of the trim procedure. A switched-capacitor ADC
input must sit behind a buffer: a 1 pF sampling capacitor recharged at 1 MHz
draws about 1 uA on average, which would move VREF by some 90 mV.

Every bench loads VREF with 10 pF. A larger capacitance does not disturb the
core loop, which closes before the mux tree, but it slows settling with a
time constant of about 93 kOhm times the load.

Supply stress
-------------

Every sg13_hv MOS of every block stays within the kit's 3.3 V rating on
|VGS|, |VDS|, |VGD| and |VGB| at VDD = 3.6 V, through a 10 us ramp, dips of
VDD to 0.8 and 1.5 V with 100 ns returns, and a drop of VDDD
(stress_kept, at most 3.18 V, at fast). The level shifters and the mux tree
run on the trim rail VDDT, which follows VDD and is held at most 2.93 V
(vddt_max, at slow), so the trim path also keeps within the HV model card's
3.0 V safe-operating area. The rail and the VDDD-good detector draw at most
1.81 uA from VDD (trim_current, fast, 3.6 V). These figures come from the
run named above. Every npn13G2 stays diode-connected.

Layout
------

The core (ninvref_core) is drawn: the npn13G2 array, R2, R3 and the input
pair in one common-centroid block of 95.6 by 142.9 um, DRC clean, LVS matched
and simulated from its extracted netlist in every figure above
(``signoff/ninvref_core.toml``). Its pins are labelled in the top cell on
Metal2 to Metal4 inside the block, where the wiring of the next level will
reach them: VSS, VA, VB, VTOP, TAIL, OUTA, OUTB and TAP0 ... TAP31. The
mirror, amplifier, bias, start-up, trim rail, detector, shifters and mux tree are not drawn yet,
so the macro's outline and its pin positions are not fixed. The trim register
goes through the stock OpenROAD flow in a 95 um square die (60 um core, 537
um2 of cells in the routed design with its buffers and clock tree, where
synthesis alone gives 336 um2), with no routing or DRC violation and positive setup and hold
slack at the slow and fast corners with a 5 % derate.

The flow runs the platform's density fill (``USE_FILL = 1``, its fill.json),
which meets the TopMetal1 and TopMetal2 density rules. Thirteen density
markers of the kit's deck remain: global Activ density and its 800 um window
(AFil.g/g1, AFil.g2/g3), global GatPoly density (GFil.g), and global and
window density of Metal1 to Metal5 (M1.j/k to M5.j/k, M1Fil.h/k to
M5Fil.h/k). The stock fill places no Activ, GatPoly or Metal1 shapes, and on
Metal2 to Metal5 a 95 um block cannot reach 35 %. These rules are met by the
chip's fill around the soft block. flow_violations leaves them out, and the
flow prints them apart as density_violations (13, in the run on commit
907bb76 named above).

.. image:: ninvref_core_layout.png

Curves
------

Each plot is drawn by ``tools/datasheet_plots.py`` from the records of the
CI run on commit 907bb76 (``make plots SPEC=...``), and names that run in its
corner.

.. image:: plots/vref_temperature.png

.. image:: plots/vref_supply.png

.. image:: plots/vref_code.png

.. image:: plots/psrr.png

.. image:: plots/loop.png

Model
-----

``model/ninvref_model.sv`` is a real-number model for chip simulation
(doc/model.rst). It ships with the parameters that the model bench fits at
tt, in ``model/ninvref_model_fit.svh``, which the model includes (compile
with ``model/`` on the include path). The bench fits them to block and
whole-circuit simulations. At tt the model stays within 0.33 mV of the
transistors from -40 to 125 C at codes -16, 0 and +15 and 2.3, 3.3 and
3.6 V, and at every code at 27 C and 3.3 V (model_agreement, at most 2 mV),
and the committed file does the same there and at 396 points between them
(model_shipped). It starts when VDD passes 1.94 V, keeps running down to
1.28 V, and takes the code once VDDD passes 0.97 V, until VDDD falls below
0.93 V, as the VDDD-good detector does. These figures come from the model
bench run named in doc/model.rst. doc/sweeps.rst gives its
tables over every code, temperature and supply.
