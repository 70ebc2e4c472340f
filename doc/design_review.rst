Design review
=============

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases through it by
hand and reported the faults they could show. The plan was then changed as the
fix column says, and no limit was eased. A second reading of the plan added
R12 to R14, again by hand. R15 to R23 come from rerunning the first landing
at its corners and in mismatch, and C1 to C3 from one reviewer who had no part
in the design and read only the requirements and the changed plan of R20 (the
grounded compensation) and of the larger input pair. R24 to R39 come from
the review after sign-off, which reran the landed design at its corners, read
the trim path against the kit's ratings, extracted the drawn core with
resistance, and read the shipped model, the register's flow and the datasheet
against the runs. P1 to P10 come from two readings by reviewers who had no part in
the design and read only the requirements and the changed plan of the trim
domain. The first reading's report was lost with a machine restart before it
was entered, and P7 to P10 are the findings of it that working notes
kept. The second reviewer read the plan with the built sizes and reported
P1 to P6. R40 comes from running the datasheet's trim procedure as written
on fixed-seed mismatch samples. The last column names the row, bench or run that
covers each case. A row name is a row of ``signoff/ninvref.toml`` or of the
locked limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A Miller NMOS second stage holds VG to VSS above the dominant pole, so
       VDD ripple lands on the mirror's VSG. Rejection at 10 kHz is then about
       25 dB against the 40 dB row.
     - serious
     - The second stage drives the mirror's diode-connected master, so VG
       follows VDD by itself. Cc runs from VG to the first-stage output.
     - psrr_10k at every corner, psrr_dc (stretch)
   * - R2
     - In the zero-current state a start-up that pulls NB down starts nothing,
       and one that releases on VA passing 0.5 V lets go near VDD = 1 V, before
       the bias or the amplifier can run.
     - serious
     - The start-up pulls PB and VG down through current-limited devices and
       releases on mirrored core and bias currents. It has no latch.
     - bias_startup and startup_settle, both ramps, both supply ends, every
       corner; brown-out run to 1.2 V and back (own figure)
   * - R3
     - The npn13G2 model's TNF puts the zero-TC output near 1.04 V, so a string
       centred by hand trims near code -8 and a high sample breaks the range.
       A model with constant nF misses 6.6 mV at 125 C.
     - serious
     - R2base is set from the first typical run so that the zero-TC point sits
       on TAP16. The model uses nF(T).
     - trim_range, trim_range_mismatch; model_agreement (model bench at tt,
       with nF(T) fitted from the block runs)
   * - R4
     - With an amplifier that swings VG by 1.3 V across the supply range, 70 dB
       of gain leaves 3.1 mV at VREF, the whole line row.
     - serious
     - The diode master of R1 keeps VG tracking VDD, so the amplifier no longer
       swings VG. It keeps at least 60 dB for loop gain.
     - line_regulation at -40 and 125 C at every corner
   * - R5
     - At VDD = 3.6 V every HV gate that sees the full supply is 9 % over the
       kit's 3.3 V rating, and signoff does not check device voltages.
     - serious
     - The mirror, the pair and the start-up stay within 3.3 V with a
       current-limited kick. The stress bench reports the largest \|VGS\| and
       \|VDS\| of each block.
     - stress_kept (own row, VDD = 3.6 V at every corner); the stress bench
       prints every block, and the datasheet's supply-stress table lists every
       shifter and mux device above 3.3 V (tools/stress_table.py on the stress
       runs)
   * - R6
     - The shifter's worst point (ss, -40 C, VDD 3.6 V, VDDD 1.08 V) is reached
       by no locked corner, and op or DC sweeps settle a latch that cannot
       flip. A stuck MSB moves VREF by 96 mV.
     - serious
     - Each shifter flips with three times margin at that point. The startup
       and bias_start benches run at both supply ends and hold code -1, so
       every shifter flips in a transient with VDDD ramping.
     - startup_settle at the slow corner and 3.6 V; the shifter's own
       transient at its worst point
   * - R7
     - VDDD comes from LDOs that use VREF, so a late trim code moves VREF after
       the settle window.
     - serious
     - The settle row ramps VDDD with VDD and the code present. The late-VDDD
       sequence and the settling after a code load are figures of our own.
     - startup_settle; code-load settling (trim block bench); regpower_settle
       and regload_settle (own rows, trimreg_power bench with the trim register
       in the loop: code 0 after power-up, then the load of code -1)
   * - R8
     - The offset-sized load mirror puts a doublet near 1 MHz and VB sees
       16.1 kOhm (pole at 4.9 MHz), so a 1 MHz crossover leaves about 50
       degrees.
     - serious
     - The phase budget holds every pole and the crossover stays at 0.6 to
       0.8 MHz at every corner.
     - phase_margin at every corner; the loop bench prints crossover and loop
       gain
   * - R9
     - The offset gain is R2/R3 + 1/(nF ln 8), about 7.6, and the VTOP branch's
       match was missing. A single Q1 gives about 61 mV untrimmed at 3 sigma.
     - minor
     - Q1 is two units against sixteen Q2 units. The budget is restated.
     - untrimmed_spread (stretch); trim_accuracy over 30 samples
   * - R10
     - The slope budget left out the half-step PTAT residual of the trim, so
       the planned split overran 50 ppm/C.
     - minor
     - Curvature (about 9), residual (up to 10) and offset at 3 sigma (about
       21) make about 40 ppm/C.
     - tc_box at every corner and both supply ends
   * - R11
     - DA and DB named both the mirror drains and the pair drains, so joining
       ports by name fed the branch currents into the amplifier's load.
     - minor
     - The mirror's ports are VA, VB and VTOP. The pair's drains are OUTA and
       OUTB.
     - every whole-circuit bench at typical
   * - R12
     - With VG following VDD, Cc injects 2 pi f Cc times the ripple into the
       first-stage output, which the pair absorbs as an offset. For the
       planned crossover that limits 10 kHz rejection to 32 to 34 dB.
     - serious
     - A cmim equal to Cc from VDD to the diode-connected side of the
       first-stage NMOS load. Its mirrored current cancels the injected one.
       The grounded compensation of R20 later replaced Cc, so nothing is
       injected any more and this cap is gone.
     - psrr_10k at every corner; the planted fault that lands the
       compensation's bottom plates on VDD (18 dB at tt, psrr bench)
   * - R13
     - A series voltage probe at VG reads T(1+r)+r, since near crossover the
       amplifier's output and the master's input impedances are alike. A loop
       with 45 degrees reads 70 to 80 and passes the 55 degree row.
     - serious
     - The loop bench injects voltage and current at the break and combines
       them by Middlebrook's formula. The method is checked on a known loop
       with equal source and load impedances.
     - phase_margin; loop_method (own row, the known loop in every loop run);
       the known-loop case in tests/cases
   * - R14
     - Settling measured against the run's own final value passes a reference
       stuck at a wrong level, for example near 0.8 V with the start-up holding
       VG at its release threshold.
     - serious
     - The startup and bias_start benches first solve the conducting state at
       the same code, supply and temperature. Settling is measured against it,
       and a run whose record ends outside the band gives no figure and fails.
     - startup_settle, bias_startup; startup_final and bias_final (own rows)
   * - R15
     - The trim bench walked the codes at its corner's own temperature and
       supply, so at fast it trimmed to code 1 at 125 C where the real trim at
       27 C and 3.3 V picks code 0.
     - moderate
     - The bench solves the corner's point, then walks the codes at 27 C and
       3.3 V.
     - trim_step, trim_range at every corner
   * - R16
     - tc.error_mv was the signed worst, so at fast a record 5.16 mV from
       target read -4.84 mV, and a record far below target would pass by its
       sign.
     - moderate
     - error_mv is the distance from target and signed_error_mv keeps the
       sign.
     - accuracy, accuracy_mismatch; the box tests in tests/test_figures.py
   * - R17
     - A line or tc sweep stuck at zero current read 0 mV or 0 ppm/C and
       passed.
     - moderate
     - Every point of both sweeps must lie between 0.9 and 1.2 V, and two
       adjacent points may differ by at most 3 mV.
     - line_regulation, tc_box; the dead-reference and jump tests
   * - R18
     - stress_kept left out the input pair and the bias, and \|VGD\| and \|VGB\|.
     - minor
     - The stress bench now reports all four voltages of every HV MOS, and
       stress_kept holds the mirror, amplifier, start-up, bias and core. The
       startup and brownout benches report the largest npn13G2 VCE. Every
       npn13G2 is diode-connected, so its VCB is zero by its wiring.
     - stress_kept; startup.max_vce_v and brownout.max_vce_v (under 0.8 V
       against 1.6 V)
   * - R19
     - startup stopped with 'Timestep too small' at slow, 3.6 V, 1 ms, seed 3,
       when a shifter flipped.
     - minor
     - startup limits its step as bias_start does, to the smaller of a
       thousandth of the ramp and 200 ns.
     - make startup-case in make check (that seed and point, 8 samples)
   * - R20
     - At fast, VDD back from 0.8 V to 3.6 V in 100 ns drove VREF 40 % high,
       because Cc coupled the edge of VG into OUTB and the second stage held
       VG down.
     - serious
     - The compensation is a grounded RC on OUTB (two 63 um cmim, 12 pF, and
       31 kOhm), CF is gone, and the second stage has a 31 kOhm source
       resistor.
     - brownout_peak and brownout_recover (own rows, every corner); phase_margin
       and psrr_10k rerun
   * - R21
     - A tc sweep at slow, 2.3 V, sample 3 read 1.2646 V at -40 C and gave
       1314 ppm/C.
     - serious
     - A transient from that point's node voltages left it within nanoseconds
       and settled at 1.0415 V, so it was a non-solution accepted by the
       sweep, not a second state. rshunt removes it. The sweeps now start
       from a 25 C operating point, their first points must equal it, and a
       jump fails the run.
     - tc_box, tc_box_mismatch, accuracy; the false-first-point tests
   * - R22
     - DC solutions failed at cold in mismatch samples (npn13G2 self-heating
       NaN, 'Timestep too small' in Q1 and Q3) though transients started.
     - moderate
     - rshunt=1e12 in the [spice] options keeps self-heating on and lets
       every sample solve.
     - every sample row; make mismatch100 (doc/mismatch100.rst)
   * - R23
     - The measurements written inside the bias_start, idd and psrr decks had
       no known-answer tests.
     - moderate
     - Case decks with hand answers carry the benches' own measurement lines,
       and a test holds the two equal.
     - tests/test_deck_measurements.py
   * - C1
     - The planned 12 pF as one 90 um cmim is 8100 um2, above the kit's
       largest MIM of 5625 um2 (rule MIM.g), so the amplifier could not be
       drawn.
     - moderate
     - Two 63 um cmim in parallel, each its own instance.
     - the amplifier's netlist (CC_1, CC_2)
   * - C2
     - The pair's 30 um fingers and the load's 20 um length lie outside the
       HV model card's range (W 0.3 to 10 um, L up to 10 um), so the offset
       figures rested on an extrapolated model.
     - minor
     - The pair is 8 devices a side of 3 fingers of 10 um, drawn so, and the
       load is 4 strings a side of two w=10u l=10u devices (W/L 2, 800 um2).
     - tc_box_mismatch on the extracted core; LVS of the core
   * - C3
     - The plan still aimed for 55 dB of loop gain and a 0.6 to 0.8 MHz
       crossover, and the brown-out row bounded only the peak, not a dip
       after the return.
     - minor
     - The loop aims are restated as 47 dB or more and a crossover of 0.12
       to 0.15 MHz with over 90 degrees, and the brown-out bench also reports
       the time until VREF is back within 1 %.
     - phase_margin; brownout_recover (own row)
   * - R24
     - The shifters and the mux tree switched between VSS and VDD, so at
       VDD = 3.6 V 35 of their devices carried 3.6 V on VGS or VDS, against
       the kit's 3.3 V rating and the HV model card's 3.0 V safe-operating
       area.
     - serious
     - The trim path runs on VDDT from ninvref_rail: a feed on PB, a clamp
       of three NMOS diodes and a 0.6 pF cmim. VDDT reaches at most 2.93 V
       (slow, 3.6 V) through the start-up ramp, the VDD dips and the VDDD
       dip, the worst device of every block is 3.18 V (fast), and the rail
       and detector draw at most 1.81 uA, in the CI run on commit 907bb76.
       zout_dc is held at every corner (at most 105.8 kOhm, fast).
     - stress_kept (every block, every corner); vddt_max and trim_current
       (own rows); zout_dc at every corner
   * - R25
     - The crossing ss_cold_3v6 stopped at 80.09 us, because the inner
       nodes of the shifter's four series 0.3 by 25 um PMOS floated (-5.1
       and -5.7 V), and 25 um lay outside the model's length range.
     - serious
     - The stack is gone. The shifter is held by the VDDD-good detector's
       OK, and weak NMOS hold the pin, the input inverter's output and the
       PMOS stacks' middle nodes at VSS while OK is low.
     - make crossings (doc/crossings.rst), where every case now solves; the
       crossing's pending row is removed
   * - R26
     - On a 10 ms ramp at slow and 3.6 V the shifters resolved one by one
       near VDDD = 0.735 V and VREF walked up to +3.8 % through four other
       codes, settling after 420 us. With mismatch an MSB could flip first
       and visit TAP0.
     - serious
     - ninvref_vdddok holds every select at code 0 until VDDD passes TAP0,
       then releases all five bits on one OK, with hysteresis. It is biased
       from VDD on PB and NB, which ninvref_rail mirrors from PB.
     - vdddok_rise, vdddok_fall and their mismatch rows; seq_hold, seq_band,
       seq_settle and seq10_hold, seq10_band, seq10_settle (own rows)
   * - R27
     - MS was 40 um wide in one finger, MN4 11 um, the start-up's MP2 200 um
       long and the shifter's stack 25 um long, outside the HV card's L of
       0.45 to 10 um and W of at most 10 um a finger.
     - moderate
     - MS in four fingers, MN4 in two, MP2 as 20 series units of 0.35 by
       10 um in one well, and the stack removed. Splitting MP2 let a fast
       return lift KICK, which C3 and MP5 now answer (doc/failures.rst).
     - tests/test_device_ranges.py (every HV MOS of every cell); brownout_peak
       and stress_kept for the start-up's change
   * - R28
     - A resistive extraction of the core put 296.5 Ohm of metal inside R3
       (2.75 %), 1145.5 Ohm in R2base and 937 Ohm in the steps. The via
       procedure drew one cut at 248 via2, 43 via1 and 13 via3 sites, and the
       strings ran on 0.5 um tracks. On that netlist untrimmed VREF moved from
       -0.47 to -2.90 mV and the trim code from 0 to 1 at tt, and metal's
       3500 ppm/K would add about 8 ppm/C.
     - serious
     - Vias are sized from the cuts wanted, and no single-cut site is left.
       R3 runs on a 2 um Metal4 track with 16 via2 and 20 via3 cuts at each
       head, R2base and the steps on Metal3 with 8 via2 cuts, and the widths
       give each string about the same metal per unit.
     - make core-rc (tools/core_rc.py, tests/test_core_rc.py): each string at
       most 0.5 %, metal per unit within 10 %, and its tc run at tt
   * - R29
     - The 41 npn13G2 p+ rings stayed 0.4 um apart with no contact, though a
       comment said they merge, and an inner collector's N+ lay 17.87 um from
       the nearest contacted tie against LU.b's 20 um.
     - serious
     - A contact row down every ring bar, joined across the gaps by Metal1
       into one VSS mesh. The farthest N+ now lies 1.73 um from a tie.
     - LU.b in make check-rules and the kit's DRC deck; LVS of the core
   * - R30
     - The Metal4 VB strap (x 71.25 to 72.05 um, y 40.8 to 134.4 um) crossed
       R2base unit 2 and the steps RS_20 and RS_24, and coupled 4.35 fF into
       the string against 0.24 fF for VA.
     - serious
     - No metal over a resistor body. VB reaches the pair by a riser beyond
       the array, and the 32 taps leave on Metal5 along the channels to the
       array's right edge.
     - make check-rules: resistor bodies under metal, 0 (3 on the old
       layout)
   * - R31
     - The pair's rows AABB, BBAA, AABB, BBAA cancel every linear gradient,
       but not one in x times y.
     - minor
     - Rows AABB, BBAA, BBAA, AABB.
     - LVS of the core, on the rows drawn by layout/ninvref_core.tcl
   * - R32
     - The committed model carried the plan's values (VG0 1.056 V, XTI 2.30,
       RSTEP_OVER_R3 0.110, VSTART 2.3 V) and the logic bench ran them. At
       the model bench's 338 points they missed the transistors by up to
       -19.4 mV (125 C, 3.3 V, code -16), and the fitted set lived only in a
       run folder.
     - serious
     - The model bench writes its fit as ``model/ninvref_model_fit.svh``,
       which the model includes and ``make model-params`` commits. The
       committed file is held against the transistors at the 338 points and
       at 396 points between them, and the logic bench runs it.
     - model_shipped (own row, tt); logic_bench
   * - R33
     - One threshold (1.55 V) started and stopped the model, so a dip to
       1.5 V took its VREF to 0 V within 100 ns while the circuit held.
     - serious
     - A stop threshold fitted from VDD swept down on the whole circuit
       (1.27 V at tt), and VDDD-good thresholds with hysteresis fitted from
       VDDD swept up and down. The committed model is compared with the
       whole circuit through two start-up ramps and a record with dips to
       1.5 and 0.8 V.
     - model_startup and model_brownout (own rows, tt)
   * - R34
     - The reset test sampled TRIM at three moments, so an unknown bit
       between them passed.
     - minor
     - The test watches TRIM from 1 ns after reset is asserted to its end,
       at every change.
     - logic_reset; tests/test_logic_bench.py (an unknown bit for 2 ns at
       five moments)
   * - R35
     - The flow's gated figure left out the kit's density rules, and 15
       density markers went unmentioned beside the row.
     - moderate
     - The flow runs the platform's fill (``USE_FILL = 1``). TopMetal1 and
       TopMetal2 now meet density, and the 13 markers left on Activ, GatPoly
       and Metal1 to Metal5 are printed apart and named in the README, the
       datasheet and ``signoff/pending``, with the chip's fill as their
       remedy.
     - flow.density_violations; flow_density in ``signoff/pending``
   * - R36
     - doc/sweeps.rst named a tree that is not in the history,
       doc/model.rst's fitted column and the datasheet's register section
       named no run, the datasheet gave the synthesis area (336 um2) as the
       routed one (537 um2), and doc/mismatch100.rst ran on an earlier
       circuit with six runs that did not solve.
     - moderate
     - ``make sweeps``, ``make crossings`` and the trim part of ``make
       mismatch100`` were run again on the final netlists, and each document
       names its commit. The sweeps solved at tt only, and the tc part of the
       100 samples was not run again, both listed in ``signoff/pending``.
     - doc/sweeps.rst, doc/mismatch100.rst, doc/crossings.rst
   * - R37
     - ``signoff sim benches/blocks/trim.toml trim_novddd --corner tt`` stopped
       because ``signoff/target.spice`` was gone, and the trim decks still fed
       ninvref_trim without PB and VG. The code-step settling and the
       shifter's flip margin rested on these benches, and no target ran them.
     - moderate
     - The trim benches take PB from the bias cell with its start-up and VG
       from a 2/5 um PMOS diode on 0.2 uA (``benches/blocks/trim_feed.sp``).
       trim_flip first finds VDDD where the detector releases and flips every
       shifter 10 mV above it. Each block bench stops on a missed tap, an
       unsettled step, a failed flip or a failed restart, and ``make blocks``
       runs all eleven at tt, slow and fast, with trim_flip again at slow and
       3.6 V, by hand and never in CI. bias_brownout now dips to 0.8 V,
       because at 1.2 V the bias kept running and there was nothing to
       restart.
     - ``make blocks``; tests/test_block_measurements.py (the measurements
       of trim_settle and trim_flip on known records)
   * - R38
     - The brownout bench took its settled value from its own transient, so
       a start into a wrong state would have set its own reference.
     - minor
     - An operating point at each code, against which the settled value must
       lie within 0.1 %.
     - brownout_settled (own row)
   * - R39
     - The trim procedure read V0 with 'a high-impedance meter', but VREF
       sits behind 81 kOhm (about 104 kOhm at slow). A 10 MOhm meter reads
       about 8 mV low and the part is trimmed one or two codes high.
     - serious
     - The datasheet asks for at least 1.2 GOhm and says how a tester gets
       it. A bench runs the trim walk with that load.
     - meter_reading (own row)
   * - R40
     - The procedure took the code from V0 alone. Each part's step follows
       its core current, so it could land one code off.
     - serious
     - Step 3 reads back, keeping the nearest code.
     - trim_accuracy (nearest code); no bench runs step 3
   * - P1
     - With TAP0 still at 0 V before the core starts, OK rises as soon as
       VDDD leads it by about 8 mV. At slow, code +15, with VDD and VDDD
       ramping together in 1 ms, OK is high from 592 to 603 us with VDDD at
       0.64 V, below the shifters' switching point.
     - moderate
     - Kept, because the same offset keeps the code through a VDD dip that
       stops the core. The pulse ends when TAP0 rises, while VDD is near
       1.4 V, long before VDD passes 2.3 V, where VREF is judged.
     - seq_hold, seq_band and seq_settle (own rows), judged from 50 us after
       VDD passes 2.3 V
   * - P2
     - The detector's OKB inverter was short (1/0.45 and 0.5/0.45 um), so
       its crowbar while OK passed mid-rail took some 20 uA from a rail fed
       with 1 uA, VDDT dropped from about 2.5 to 1.6 V at the release, and
       OK dropped again for 0.3 us.
     - moderate
     - Both detector inverters are 4 um long.
     - seq_band and seq_settle (own rows)
   * - P3
     - The rail's MPN and the detector's tail carry 3.1 to 3.25 V between
       drain and source at 3.6 V, above the model card's 3.0 V
       safe-operating area though within the 3.3 V rating.
     - minor
     - Kept: they sit on VDD, where the 3.3 V rating is the requirement.
       The trim path itself stays on VDDT, at most 3.0 V.
     - stress_kept; vddt_max (own row)
   * - P4
     - No row held VDDT's highest value, and none held the rail's and the
       detector's current (only the total, at tt).
     - moderate
     - vddt_max at every corner, and a bench that measures the trim block's
       VDD pin, which carries only the rail's and the detector's current.
     - vddt_max and trim_current (own rows)
   * - P5
     - The middle nodes of the shifter's two PMOS stacks float while OK is
       low, the kind of node that stopped the cold crossing.
     - minor
     - A 0.3/4 um NMOS on OKB holds each at VSS.
     - make crossings; the stress and sequence benches
   * - P6
     - doc/design.rst still described shifters on VDD and a 100 um PMOS
       pull-up, and left the trim block out of stress_kept.
     - minor
     - The trim path section describes the rail, the detector and the
       shifter as built.
     - doc/design.rst
   * - P7
     - TAP0, the detector's reference, is not valid until the core has
       started, so the detector's output before then is set by the pair
       alone.
     - moderate
     - MPA is a quarter wider than MPB, so with both inputs at 0 V OK is
       low, and VREF is judged from 50 us after VDD passes 2.3 V.
     - vdddok bench (OK low with VDDD at 0 V); seq_hold (own row)
   * - P8
     - The first rail fed VDDT with too little current for the shifters'
       switching charge.
     - moderate
     - The feed is 2/4 um on PB, about 1 uA.
     - vddt_max, trim_current and the sequence rows
   * - P9
     - TAP0 carries the core's untrimmed spread, so the detector's
       thresholds over mismatch could leave the 0.85 to 1.0 V window.
     - moderate
     - The thresholds sit near the middle of the window at every corner,
       and 10 mismatch samples at tt hold them inside it.
     - vdddok_rise_mismatch and vdddok_fall_mismatch (own rows)
   * - P10
     - The HV card's safe-operating-area block gives 1.6 V between drain and
       body, which several devices on VDD exceed.
     - minor
     - Kept: the kit's 3.3 V rating is the requirement, as the plan states.
     - stress_kept
