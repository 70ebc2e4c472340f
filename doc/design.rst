ninvref design
==============

ninvref is a PMOS-mirror bandgap. The amplifier holds the node above Q1 (two
npn13G2 units) equal to the node above R3 and Q2 (sixteen units), so every
mirror branch carries I = VT ln 8 / R3. A third branch drives the R2 string over
a diode-connected Q3, and the trim mux takes VREF from one of its 32 taps, so
VREF = VBE3 + I (R2base + k Rstep). Every npn13G2 stays diode-connected, well
below its 1.6 V breakdown. All devices are sg13_hv MOS, npn13G2, rppd and cmim.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - source
     - ports
   * - ninvref_core
     - ``cells/ninvref_core.sch`` (typed out by ``tools/make_core_cells.py``)
     - VSS VA VB VTOP TAIL OUTA OUTB TAP0 ... TAP31
   * - ninvref_mirror
     - ``cells/ninvref_mirror.sch`` (same generator)
     - VDD VG VA VB VTOP
   * - ninvref_amp
     - ``cells/ninvref_amp.sch``
     - VDD VSS TAIL OUTA OUTB VG PB
   * - ninvref_bias
     - ``cells/ninvref_bias.sch``
     - VDD VSS PB
   * - ninvref_startup
     - ``cells/ninvref_startup.sch``
     - VDD VSS VG PB
   * - ninvref_rail
     - ``spice/ninvref_rail.spice``
     - VDD VSS PB VDDT NB
   * - ninvref_vdddok
     - ``spice/ninvref_vdddok.spice``
     - VDD VDDT VDDD VSS PB NB REF OK
   * - ninvref_shift
     - ``spice/ninvref_shift.spice``
     - VDDT VDDD VSS OK IN OUT OUTB
   * - ninvref_mux2
     - ``cells/ninvref_mux2.sch``
     - VDDT VSS A B S SB Y
   * - ninvref_trim
     - ``spice/ninvref_trim.spice`` (written by ``tools/make_trim_tree.py``)
     - VDD VDDD VSS PB TRIM0 ... TRIM4 TAP0 ... TAP31 VREF
   * - ninvref
     - ``spice/ninvref.spice``
     - VDD VSS VDDD TRIM0 ... TRIM4 VREF

The core and the mirror are regular arrays, so a script types them out with a
label on every pin. The rail, the detector and the shifter are hand-written
SPICE subcircuits with the reason for each size beside the device. The other
four leaf cells are drawn in xschem with wires,
supplies at the top and ground at the bottom, and the reason for each size in a
note beside its device. Their rppd instances carry the kit's resistance formula
as an ``expr()`` value, because the xschem on this machine shows the kit's
``expr_eng()`` default as raw text. That value only feeds the R= label and is
not part of the SPICE netlist.

Each matched unit is its own instance, because copies made with m or Nx share
one mismatch draw. The kit's sg13_hv subcircuits compute junction areas and
perimeters from w and ng when none are given, so the schematics give w, l and
ng only. ``spice/ninvref.spice`` and ``spice/ninvref_trim.spice`` carry the
estimated wire loads of the nets between cells (4 to 20 fF).

Core and operating point
------------------------

At 27 C and typical process each branch carries 5.07 uA. The resistor unit is
rppd 2 um by 9 um (1198 Ohm). R3 is nine units (10.8 kOhm). R2base is 39 units
and a 6.5 um piece, and the 32 step units are 2 um by 8.35 um (1.11 kOhm).
The step is 5.7 mV at 27 C and grows with absolute temperature to 7.7 mV at the
fast corner's 125 C, inside the 8 mV of the specification. The tap whose ends
at -40 and 125 C are equal lies 0.11 steps below TAP16, so the typical trim
lands on code 0. The target, 1.0429 V, is VREF at that tap at 27 C and
3.3 V (tc bench at tt), and it is locked in every corner's params.

.. list-table:: Typical operating point, 27 C, 3.3 V
   :header-rows: 1

   * - quantity
     - value
   * - branch current I (VA, VB, VTOP)
     - 5.07 uA
   * - mirror master (second-stage current)
     - 4.1 uA
   * - amplifier tail (two PB units)
     - 4 uA
   * - bias cell
     - 4 uA (IB = 2 uA a PB unit)
   * - start-up, settled
     - about 0.3 uA
   * - VREF at code 0
     - 1.0435 V
   * - VDD current (idd bench)
     - 27.7 uA (the tc and idd benches of the run in the README)

The input pair MA and MB runs in weak inversion. Each side is eight devices of
w=30u l=5u in three 10 um fingers (1200 um2), which keeps every finger inside
the HV model's range. The first-stage load is four strings a side of two
w=10u l=10u NMOS (W/L 2, 800 um2). Both sizes come from the offset slope that
a one-point trim leaves (see the error budget). The mirror unit is w=10u
l=5u. The master is four units and each branch five, so the second stage's
4.1 uA sets 5.1 uA a branch.

Loop
----

The second stage, an NMOS of w=40u l=2u in weak inversion over a 31 kOhm
rppd source resistor, sinks the current of the mirror's diode-connected
master. VG therefore follows VDD by itself, and the amplifier never swings VG
with the supply. The compensation is a grounded RC on the first-stage output
OUTB: two 63 um cmim in parallel (12 pF) in series with 31 kOhm of rppd. Its
zero sits near 0.4 MHz, above the crossover of 0.12 to 0.15 MHz, and the loop
has 94 to 98 degrees of margin and 47 to 53 dB of DC gain over the corners
(loop bench). Each cmim stays under the kit's largest MIM of 75 um square.

We used Miller compensation from VG to OUTB at first. It coupled every VDD
edge on VG into OUTB, and a fast return from a dip drove VREF up to 57 %
high (see doc/failures.rst). With OUTB referred to VSS nothing couples the
supply into the second stage, so the feed-forward capacitor that Miller
compensation needed for rejection at 10 kHz is gone too. The source resistor
keeps the second stage's current error small when OUTB has drifted while VDD
was low. Supply rejection is 56.7 dB or more at 10 kHz (psrr bench).

The loop bench breaks the loop at VG between the amplifier and the mirror and
injects a voltage and a current there in two ac runs, combined by Middlebrook's
formula T = (Tv Ti - 1) / (Tv + Ti + 2). A single series voltage probe reads
far too much margin here, because near crossover the amplifier's output
impedance and the master's 1/gm are alike. The method is checked on a two-pole
loop with equal driver and load resistance (``tests/cases/loop_known.sp``),
where it reads the hand value of 51.9 degrees and a single probe reads 90. The
loop bench carries the same known loop beside the circuit and measures it in
the same ac runs, so the check runs at every corner.

Supply steps
------------

The brownout bench starts discharged, lets the reference settle at {vdd},
dips VDD to 0.8 or 1.5 V for 40 us and brings it back in 100 ns or 1 us, at
codes -16 and +15. During a 1.5 V dip the reference keeps working, and during
a 0.8 V dip the start-up pulls VG and PB down. On the return VG rides up with
VDD on the mirror's gate capacitance, so the branch currents overshoot only
while OUTB settles. The worst peak is 2.0 % above the settled VREF at the
fast corner, and VREF is back within 1 % after at most 5.9 us (README).

Bias and start-up
-----------------

ninvref_bias is a beta multiplier with its 80 kOhm rppd on the NMOS side. Its
NMOS units are long (l=8u), so IB moves only 1.5 to 1.9 % from 2.3 to 3.6 V.

ninvref_startup feeds a trickle of 25 to 140 nA, from a long PMOS below a diode,
into the diode of a kick mirror. The kick mirror pulls VG and PB down with 0.4
to 2.4 uA, below the master current, so VG never falls far below its working
point. The kick releases when a PB unit in series with a VG-driven PMOS carries
more than a third of the trickle, so both the bias current and the core current
must flow. There is no latch, and the kick returns after a brown-out. A second
kick device, 10 % larger than the one on PB, removes the PB kick from the sensed
current, since that kick flows in the bias diode and would otherwise pass for
bias current. While it does, STACK falls, and a PMOS diode in its own well
(MP5) holds it a threshold above the cancelling branch so that MP3 stays
under 3.3 V at VDD = 3.6 V. The trickle device is 20 series units of 0.35 by
10 um in one well, inside the model card's length range. C1, 0.15 pF from
KICK to VDD, lifts the kick on fast supply ramps before the trickle has
charged KICK, and C3, 0.22 pF from KICK to VSS, takes more than half of C1's
step, so that a 100 ns return from a dip to 1.5 V leaves KICK under MN2's
threshold while the core still runs, at ff and 125 C too (doc/failures.rst). The settled kick leaks 0.3 nA at the fast
corner (bias_start bench).

Trim path
---------

TRIM is two's complement. Code 0 selects TAP16, code -1 TAP15, -16 TAP0 and
+15 TAP31. Each bit passes a level shifter from VDDD to the trim rail VDDT,
and the tree of 31 transmission-gate muxes, on VDDT too, takes the MSB's
complement as its select, so code 0 and a held shifter both pick TAP16.

VREF is taken through the mux tree, which carries no DC current, so switch
resistance never enters VREF. A step of up to 31 codes settles to 0.1 % in
5.84 us at tt, 7.71 us at slow and 6.11 us at fast with 10 pF on VREF
(``signoff sim benches/blocks/trim.toml trim_settle --corner tt,slow,fast``
on commit 50b84f3).

Trim rail
~~~~~~~~~

The kit rates its HV MOS at 3.3 V between any two terminals, and the HV model
card's safe-operating-area block gives 3.0 V. A shifter or mux between VSS and
VDD would see 3.6 V, so ninvref_rail makes VDDT, which follows VDD and is held
under 3.0 V. A PMOS of half a bias unit's W/L on PB feeds it about 1 uA, and
three NMOS diodes of 3/1 um clamp it. Cold, the clamp stays nearly off at
2.3 V, so VDDT follows VDD there and the mux NMOS keep enough drive for
TAP31. A 20 by 20 um cmim holds the shifters' switching charge. The rail also
mirrors PB into an NMOS diode (MPN 0.5/10, MNB 2/4) and hands the detector
its bias NB, because a PMOS on PB with its source on VDDT would carry only
picoamperes at 3.6 V.

VDDD-good detector
~~~~~~~~~~~~~~~~~~

ninvref_vdddok compares VDDD with TAP0 on a PMOS pair whose tail, a sixteenth
of a bias unit on PB, runs from VDD so that the current-limited rail does not
feed it. That is why the cell has VDD, PB and REF (TAP0) beside the plan's
ports VDDT, VDDD, VSS, NB and OK. MPA, on VDDD, is a quarter wider than MPB, so with both inputs near
0 V OK stays low. While OK is high a third PMOS joins MPB's side, which sets
the hysteresis. A mirror load, an NMOS gain stage loaded from NB and two
inverters with 4 um long devices give OK and OKB on VDDT. The long inverters
keep the crowbar current small while OK passes mid-rail, where it would
otherwise pull the rail down (doc/failures.rst).

OK rises with VDDD about 8 mV above TAP0 and falls about 12 mV below it.
TAP0 is the code -16 tap, near 0.91 to 0.96 V over the corners, so both
thresholds lie between the shifters' own switching point (about 0.82 V) and
1.0 V, 80 mV under the lowest VDDD. If VDD dips far enough to stop the core,
TAP0 falls while VDDD stays, so OK stays high and the trimmed code is kept
through the dip. Before the core has started at power-up, the same holds
while VDDD leads, so OK can pulse for some microseconds at VDD near 1.4 V. It
drops as soon as TAP0 rises, long before VDD reaches 2.3 V, where the
sequence rows begin to judge VREF.

Shifter
~~~~~~~

While OK is low the shifter holds its latch at 0, and weak NMOS hold the TRIM
pin, the input inverter's output and the middle nodes of its two PMOS stacks
at VSS, so no node floats while VDDD is absent. Once OK rises, two NOR gates
on VDDD set or reset the latch on VDDT. The latch's cross-coupled PMOS are
weak (0.3 by 3 um), so the pull-down wins at ss, -40 C and VDDD = 0.85 V. At
its worst point (ss, -40 C, VDD 3.6 V, VDDD 10 mV above the detector's
release, here 1.006 V) every shifter flips, rising within 4.2 ns and falling
within 12.1 ns, with none failing (``signoff sim benches/blocks/trim.toml
trim_flip --corner slow --at vdd=3.6`` on commit 50b84f3). All five bits are released by the
same OK, so VREF moves once from TAP16 to the trimmed tap.

Error budget
------------

The budget is for 1 sigma at VREF and 27 C, from the kit's mismatch models. An
error in the PTAT voltage reaches VREF multiplied by G = R2/R3 + 1/(nF ln 8),
which is 6.1 + 0.5 = 6.6 at TAP16.

.. list-table::
   :header-rows: 1

   * - source
     - model
     - sigma at VREF
     - kind
   * - Q1 (2 units) against Q2 (16 units)
     - 10 % area a unit
     - 26 mV x 0.075 x G = 12.8 mV
     - PTAT, trimmed
   * - Q3 (1 unit)
     - 10 % area
     - 2.6 mV
     - PTAT, trimmed
   * - R2/R3 ratio
     - rppd, 2 um units
     - about 1.5 mV
     - PTAT, trimmed
   * - VTOP branch against VA and VB
     - 4.5 mV um, 250 um2, gm/Id 9
     - 0.36 % of I R2, 1.2 mV
     - PTAT, trimmed
   * - amplifier offset
     - pair 4.5 mV um at 1200 um2 (0.13 mV), load 7 mV um at 800 um2 times
       gm(load)/gm(pair) = 0.6 (0.15 mV)
     - 0.20 mV x G = 1.3 mV
     - constant
   * - in all
     -
     - 13.4 mV
     -

The untrimmed 3-sigma spread is then about 40 mV. The trim bench over 30
fixed-seed samples at tt gives the figure recorded in the README, below the
budget. The range is -16 to +15 steps, about -91 to +85 mV at 27 C, so a 3-sigma
sample leaves about seven codes at either end, and the process corners shift
the untrimmed value by under 5 mV.

After a one-point trim the PTAT parts are gone. A constant offset trimmed as if
it were PTAT leaves a slope of offset / T0, which for 1.3 mV is 4 ppm/C per
sigma, 12 ppm/C at 3 sigma. With the kit's curvature (8 to 13 ppm/C over the
corners, tc bench) and the PTAT residual of half a step (2.85 mV, up to
9 ppm/C), the worst slope stays near 34 ppm/C, inside the 50 ppm/C row. After
trim the error at 27 C is at most half of the part's own step, inside the 4 mV
row.

With the first pair (600 um2 a side) and load (400 um2) the worst of 10
samples reached 41.7 ppm/C at the fast corner and 2.3 V. The samples showed
that the load contributed as much as the pair, so both were doubled. The
README gives the worst, mean and sigma of every sample row from the run that
it names, and doc/mismatch100.rst the same over 100 samples.

Benches
-------

One plain ngspice deck a bench, in ``benches/``. Every deck includes the top
netlist (the loop bench builds the same top with its probe at VG), drives the
TRIM pins through 1 kOhm, loads VREF with 10 pF and takes VDDD from the corner's
vddd. Every bench simulates the extracted core and the schematics of the other
cells. ``benches/figures.py`` turns what a deck writes into figures, and
``tests/test_figures.py`` holds its known-answer cases. The measurements that
stay inside the bias_start, idd and psrr decks have case decks with hand
answers in ``tests/cases/``, held equal to the benches' lines by
``tests/test_deck_measurements.py``.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
   * - trim
     - op at the corner, then a transient walk through the 32 codes (10 us a
       code, 1 ns edges) at 27 C and 3.3 V, then the nearest code to target
     - error_mv, untrimmed_mv, step_mv, margin_codes, code
   * - tc
     - op at the corner, then one op at 27 C and 3.3 V that reads the 32 taps
       (VREF at each code), then at the trimmed code and {vdd} an op at 25 C
       and dc temp from 25 C up to 125 C and down to -40 C
     - untrimmed_corner_mv, box_ppm, error_mv (distance from target),
       signed_error_mv, code
   * - line
     - dc VDD 3.6 down to 2.3 V, code 0
     - delta_mv
   * - psrr
     - ac on VDD
     - psrr_10k_db, psrr_dc_db (1 Hz)
   * - loop
     - two ac runs, voltage and current injection at VG and at a known loop
       beside the circuit
     - pm_deg, ugf_hz, loop_gain_db, method_error_deg
   * - startup
     - op of the conducting state, then VDD and VDDD ramp together from 0 V
       over {tramp}, code -1
     - settle_us (1 % of the op's VREF), final_dev_pct, max_vce_v
   * - bias_start
     - as startup, tail current within 5 % of the op's
     - settle_us, final_dev_pct, startup_na
   * - idd
     - transient to 300 us, VDD current averaged over the last 50 us
     - idd_ua
   * - stress
     - VDD ramps to {vdd} in 10 us, dips to 0.8 and then 1.5 V, each for
       10 us with a 100 ns return, and VDDD drops to 0 V for 20 us, code -1,
       every HV MOS's voltages over the whole record
     - max_vgs_v, max_vds_v, max_vgd_v, max_vgb_v, the same for each block,
       max_kept_v and max_vddt_v
   * - vdddok
     - VDDD steps to 0.8 V, rises to 1.05 V and falls back at 2 mV/us,
       code 0
     - rise_v and fall_v (VDDD where OK crosses half of VDDT),
       hysteresis_mv
   * - trim_current
     - the top level with a sense source in the trim block's VDD, a
       transient with VDDD present and then absent
     - with_vddd_ua, without_vddd_ua, trim_ua (the larger)
   * - sequence
     - the power-up sequences of the table below, codes -16 and +15
     - hold_pct, band_pct, settle_us, release_us
   * - brownout
     - an op at each code, then eight transients from 0 V: settle at {vdd},
       dip to 0.8 or 1.5 V for 40 us, return in 100 ns or 1 us, codes -16
       and +15
     - peak_pct (worst peak above the settled VREF), recover_us, max_vce_v,
       settled_dev_pct (settled VREF against the op)
   * - trim_meter
     - the trim bench's walk twice, unloaded and with 1.2 GOhm from VREF to
       ground
     - reading_error_mv (V0), worst_reading_error_mv (every code),
       code_shift
   * - model (command, ``benches/model/run.py``)
     - block runs of the loop, two start-up ramps and sweeps of VDD and VDDD
       on the whole circuit fit the real-number model, which then runs in
       Icarus at every code at 27 C and 3.3 V, from -40 to 125 C at codes -16,
       0 and +15 at 2.3, 3.3 and 3.6 V, and at held-out points, where the
       whole circuit runs too, and through the ramps and a record of two VDD
       dips (doc/model.rst)
     - error_mv, heldout_error_mv, shipped_error_mv, ramp_disagree_us,
       dip_disagree_us and every fitted parameter
   * - noise
     - op, then .noise from 0.1 Hz to 1 MHz at code 0 (each band integrated by
       its own analysis), then ac with a current drawn from VREF
     - density_1k_nv, density_10_nv, band_01_10_uv, band_10_100k_uv,
       zout_dc_kohm
   * - rppd_noise
     - three series rppd with 10 uA, .noise at 1, 10 and 100 kHz against 4kTR
     - thermal_ratio (100 kHz), ratio_1k
   * - trimreg_power
     - the synthesised trim register on the kit's cells drives TRIM; VDD,
       VDDD and the clock ramp from 0 V, reset releases, code -1 is loaded
     - settle_code0_us, settle_load_us, load_step_mv
   * - core_ptat (core alone, ``signoff/ninvref_core.toml``)
     - dc sweep of equal currents forced into VA, VB and VTOP
     - ptat_ua, the current at which VA equals VB

The noise rows are held at tt only, to bounds of our own that the datasheet
quotes: 500 nV/rtHz at 1 kHz, 50 uV rms from 0.1 to 10 Hz (a fifth of a
12-bit step of a 1.04 V range) and 150 kOhm of DC output impedance. The
rppd_thermal row holds the kit's resistors to 4kTR within 5 % at 100 kHz,
because they run through an OSDI model and a noise figure is only as good as
their noise. At 1 kHz their flicker noise adds about 4 %.

The trim rows read "27 C and 3.3 V". signoff requires a deck's first analysis
to be at its corner, so the trim and tc benches first solve the corner's own
point and then trim at 27 C and 3.3 V, as a tester does.

A reference stuck at zero current must never pass. Every point of a line or
tc sweep must lie between 0.9 and 1.2 V, two adjacent points may differ by at
most 3 mV, and the first point of each tc sweep must equal the 25 C operating
point. A startup or bias_start run whose transient ends away from the
conducting DC state gives no settling figure and fails. A brownout case whose
VREF ends more than 1 % from its settled value fails too, and the settled
value itself is held against an operating point at the same code by
brownout_settled, so a start into another state can't set the reference for
the peak and the recovery.

Rows of our own
---------------

``signoff/ninvref.toml`` adds these rows to the locked ones. Each keeps a case
of the design review, at every corner unless the table says tt.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - case
   * - loop_method
     - loop.method_error_deg, the known loop's margin against 51.90 degrees
     - at most 0.5 deg
     - R13
   * - startup_final
     - startup.final_dev_pct, VREF at the end against the DC solution
     - at most 1 %
     - R14
   * - bias_final
     - bias_start.final_dev_pct, tail current at the end against the DC
       solution
     - at most 5 %
     - R14
   * - stress_kept
     - stress.max_kept_v at VDD = 3.6 V, over every block, the trim block
       included
     - at most 3.3 V
     - R5, R18, R24
   * - brownout_peak
     - brownout.peak_pct
     - at most 5 %
     - R20
   * - brownout_recover
     - brownout.recover_us
     - at most 50 us
     - R20, C3
   * - brownout_settled
     - brownout.settled_dev_pct, VREF before each dip against the op at its
       code
     - at most 0.1 %
     - R38
   * - meter_reading
     - trim_meter.reading_error_mv, V0 through 1.2 GOhm against the unloaded
       walk
     - at most 0.1 mV
     - R39
   * - vddt_max
     - stress.max_vddt_v at VDD = 3.6 V, VDDT's highest value
     - at most 3.0 V
     - R24, P4
   * - trim_current
     - trim_current.trim_ua at 2.3 and 3.6 V, the trim block's VDD current
       with VDDD present and absent
     - at most 2 uA
     - R24, P4
   * - vdddok_rise, vdddok_fall
     - vdddok.rise_v and vdddok.fall_v at VDD = 2.3, 3.0 and 3.6 V
     - 0.85 to 1.0 V
     - R26, P9
   * - vdddok_rise_mismatch, vdddok_fall_mismatch (tt)
     - the same over 10 mismatch samples
     - 0.85 to 1.0 V
     - R26, P9
   * - seq_hold, seq_band, seq_settle
     - sequence.hold_pct, band_pct and settle_us, sequences 2 to 5, codes
       -16 and +15
     - at most 1 %, 1 % and 10 us
     - R26, P1, P2
   * - seq10_hold, seq10_band, seq10_settle (slow, 3.6 V)
     - the same for sequence 1, the 10 ms ramp
     - at most 1 %, 1 % and 10 us
     - R26
   * - zout_dc
     - noise.zout_dc_kohm at every corner's supply (2.3 V at slow)
     - at most 150 kOhm
     - R24
   * - model_shipped (tt)
     - model.shipped_error_mv, the committed parameter file against the
       transistors
     - at most 2 mV
     - R32, W8
   * - model_startup (tt)
     - model.ramp_disagree_us
     - at most 10 us
     - R33
   * - model_brownout (tt)
     - model.dip_disagree_us
     - at most 10 us
     - R33

The bounds are our own. 0.1 % is about a fifth of a code step, so a settled
value at a neighbouring tap fails brownout_settled. 0.1 mV is the meter's
share of the 4 mV trim budget that we allow. The two model bounds are a
fifth of the 50 us that startup_settle and brownout_recover allow, and the earlier
model, which stopped at its start threshold, is caught by model_brownout
(tests/test_model_fit.py).

These runs cost the following on one core, timed on this machine with the
command named. The model bench's time includes the new decks and Icarus runs
named beside it, and the planted fault tree_inputs_swapped runs the whole
bench once more, so the new decks cost the same again there.

.. list-table::
   :header-rows: 1

   * - row
     - run
     - core-seconds a corner
   * - model_shipped, model_startup, model_brownout
     - ``signoff sim signoff/ninvref.toml model --corner tt`` on commit
       8534c10, beside another run: supply.sp 27 s, heldout.sp 71 s, dip.sp
       35 s and the Icarus runs 4 s, of 284 s for the whole bench
     - 137
   * - meter_reading
     - ``signoff sim signoff/ninvref.toml trim_meter --corner tt`` (slow 108,
       fast 96)
     - 90
   * - brownout_settled
     - two ops added to ``signoff sim signoff/ninvref.toml brownout``, which
       takes 206 s at tt, 200 s at slow and 181 s at fast
     - under 5
   * - logic_reset (the watch)
     - ``python3 benches/logic/run.py``, no change in its 37 s
     - 0
   * - flow_violations (the fill)
     - ``make flow``, fill and merge 4 s of 61 s
     - 4
   * - vdddok_rise, vdddok_fall
     - ``signoff sim signoff/ninvref.toml vdddok trim_current sequence
       --corner tt,slow,fast --samples 0 -j 2`` on commit 303e9b6, beside
       other runs: 14 to 19 s a run, three supplies
     - 55
   * - vdddok_rise_mismatch, vdddok_fall_mismatch
     - the same runs, 10 samples at three supplies, at tt only
     - 550
   * - trim_current
     - the same run: 26 to 31 s a run, two supplies
     - 60
   * - seq_hold, seq_band, seq_settle
     - the same run: 50 to 91 s a run, four sequences and two codes
     - 540
   * - seq10_hold, seq10_band, seq10_settle
     - the same run: 456 and 458 s at slow for the two codes, at slow only
     - 915
   * - vddt_max, stress_kept's longer record
     - ``signoff sim signoff/ninvref.toml stress brownout startup bias_start
       noise --corner tt,slow,fast --samples 0 -j 4`` on an earlier form of
       the start-up with the same trim domain, beside other runs: the stress
       bench's 250 us record, 33 to 51 s a run
     - 51
   * - zout_dc at slow and fast
     - the noise bench in the same run, 15 s at fast and 26 s at slow
     - 26

Layout
------

The core is drawn by ``layout/ninvref_core.tcl``, a Magic script that uses
the shared drawing procedures of ``layout/draw.tcl`` and that
``make layout`` runs into ``build/layout/ninvref_core.gds``. The picture is
``doc/ninvref_core_layout.png`` (``make layout-png``).

.. image:: ninvref_core_layout.png

The cell is 95.6 by 142.9 um. The 81 rppd units (R3, R2base and the 32
steps) lie on top in three rows of 27, spread through each other so that
R2/R3 tracks across the array, with a dummy at each row end. The input pair
sits below them in four rows of four three-finger devices, AABB, BBAA, BBAA
and AABB, with a dummy finger at each row end, in one n-well tied to TAIL.
Both sides have their centroid at the middle, so every linear gradient
cancels, and the mirrored middle rows cancel a gradient in x times y as well.
We chose AABB over ABBA because neighbouring devices share a drain diffusion,
and ABBA would leave a dummy between OUTA and TAIL. The npn13G2 units are the
kit's own cells in an 8 by 5 grid at the bottom. Q2's sixteen units fill the
inner 6 by 3, with Q1's two units at its centre, and a ring of 22 dummies
(every terminal on VSS) surrounds them. Q3 sits beside the array.

The kit's npn13G2 cell brings its own p+ ring without a contact, and the
rings of neighbouring units stay 0.4 um apart, so they do not merge. Every
ring gets a row of substrate contacts down the middle of each of its four
bars, and Metal1 across the gaps joins them into one VSS mesh. The farthest
N+ of the core then lies 1.73 um from a contacted tie, against LU.b's 20 um
(the rule script's regions, on the layout of commit 0bc0c72). Substrate tie rings also surround the resistor and bipolar
arrays.

VREF depends on R2/R3, so the wiring along the strings is drawn to put the
same metal on every unit. Then metal's temperature coefficient (about
3500 ppm/K) cancels in the ratio as the rppd's does. Each unit's head joins
its string's track through a Metal2 stub as wide as the head. R2base and the
steps hop one to four units along a row on Metal3 tracks of 0.4 and 0.5 um
with 8 via2 cuts at each head. R3 hops nine units, about 26 um, so it runs on
a 2 um Metal4 track with 16 via2 and 20 via3 cuts at each head, which gives
its hops about the same resistance. The extra via3 cuts make up for R3's wire
down to Q2, which the resistive extraction leaves out (see below). Each string has its own track in the
channel above and below a row, and R2base and the steps swap places from
row to row, so that their wires round the row ends on one layer without
crossing. No metal crosses a resistor body. The 32 taps leave on Metal5 along
the channels to the array's right edge, where the top level reaches them. VB
and VTOP are labelled at the heads where the mirror's current enters R3 and
the steps. An 8 um Metal4 strap takes NQ2 from the end of R3 down to Q2's
Metal3 tracks, and a 1.8 um Metal3 wire takes NQ3 down the left side to Q3.

``signoff/ninvref_core.toml`` signs the core off alone: the kit's DRC deck, LVS
against the schematic, extraction (capacitance only) and one row,
ptat_current, the current VT ln 8 / R3 at which VA equals VB. Its bounds are
3.4 uA, 6 % under the slow corner, and 7.8 uA, where one step unit of
1.02 kOhm at fast reaches the specification's 8 mV. The planted layout fault
cuts the NQ2 tracks one column short, which LVS catches.
``tools/check_rules.py`` measures two of the kit's rules ourselves on the
built GDS (``make check-rules``): LU.b, every part of an N+ area outside an
n-well within 20 um of a contacted substrate tie, and the wide-line spacing of
Metal1 to Metal5 and TopMetal2. It also counts the resistor bodies (PolyRes)
that any metal covers, which must be 0.

Resistance of the string wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sign-off extracts capacitance only, so the metal in the strings is measured
apart, outside CI, by ``make core-rc``. It copies the core's configuration
into ``build/core_rc`` with ``parasitics = "rc"`` on the cell, runs
``signoff extract`` on the copy and reads the netlist with
``tools/core_rc.py``. For each string the tool walks the units from VB, or
from TAP0, and takes the resistance of the wiring between each pair of
neighbouring units. It subtracts the rppd heads' own contacts (6 poly
contacts and 5 via1 cuts a head in Magic's figures, 4.3 Ohm), because the
kit's model already holds the head resistance. The ends count where they
carry the string's current into a node that sets VREF: VB into R3, and half
of the hop at TAP0 for R2base and for the steps. VTOP's wire does not count,
as no tap lies above it. Magic gives the nets of an npn13G2 no wire
resistance, so the ends at NQ2 and NQ3 are not in the extraction, and the
tool says so. Each string's metal must stay at most 0.5 % of its resistor
(the kit's rppd at tt, 1201.5 Ohm for a 9 um unit), and the metal per unit
of R3, R2base and the steps must agree within 10 %, so that the ratio's metal
share differs by at most 0.05 %. The same target then runs the tc bench at tt,
without samples, on ``signoff/ninvref.toml`` with the core extracted the same
way.

``make core-rc`` on commit cc19c90 (layout of d46ced6) gave these figures. A
hop is the wiring between two neighbouring units, heads taken off.

.. list-table::
   :header-rows: 1

   * - string
     - units
     - hop, least / mean / largest
     - counted ends
     - metal
     - per unit
     - share of the string
   * - R3
     - 9
     - 3.57 / 3.86 / 4.82 Ohm
     - VB 1.28 Ohm
     - 32.2 Ohm
     - 3.57 Ohm
     - 0.297 %
   * - R2base
     - 40
     - 2.87 / 3.69 / 5.89 Ohm
     - half of TAP0's hop, 1.90 Ohm
     - 145.9 Ohm
     - 3.65 Ohm
     - 0.306 %
   * - steps
     - 32
     - 3.32 / 3.84 / 5.41 Ohm
     - half of TAP0's hop, 1.90 Ohm
     - 121.0 Ohm
     - 3.78 Ohm
     - 0.339 %

The metal per unit agrees within 5.9 %. The longest hops are those that
change rows. Reckoned by hand from Magic's sheet and cut figures, and not
extracted, R3's wire to Q2 (the last head's vias, the 8 um strap and Q2's
tracks and vias) is about 3 Ohm, which would take R3 to about 3.9 Ohm a unit,
still within 7 % of the others. On the same netlist the tc bench at tt gave
an untrimmed VREF of -0.55 mV from the target at 3.3 V (-0.47 mV on the
capacitance-only extraction and -2.90 mV on the resistive extraction of the
old wiring, as the design review read them), trim code 0, and a box
coefficient of 12.48 ppm/C (13.38 ppm/C at 2.3 V). Magic's wire resistors
carry no temperature coefficient, so this run shows the metal's offset, not
its slope. The slope cancels to the extent that the per-unit metal matches.
The run took 2.5 minutes.



Trim register
-------------

ninvref_trimreg (``rtl/ninvref_trimreg.sv``) is a soft block in the core
domain, placed beside the macro, that drives its TRIM pins. It holds five
flip-flops with an asynchronous reset, each behind a 2:1 mux that LOAD
selects, so all five pins change on the same clock edge. Reset clears it to
code 0, so VREF first comes up at TAP16 and moves to the trimmed tap when the
code from the fuses is loaded. Yosys maps it onto five sg13g2_dfrbpq_1 and
five sg13g2_mux2_1 (336 um2). The routed design holds 537 um2 of cells,
with the flow's 17 buffers and its clock tree (the flow's final report).

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - CLK
     - input
     - core clock, rising edge
   * - RST_N
     - input
     - asynchronous reset, active low, clears TRIM to code 0
   * - LOAD
     - input
     - while high, TRIM takes CODE on a rising edge of CLK
   * - CODE[4:0]
     - input
     - the code to load, two's complement
   * - TRIM[4:0]
     - output
     - to TRIM0 ... TRIM4 of the macro

The logic bench (``benches/logic/run.py``) simulates the RTL and the
gate-level netlist in Icarus, the latter with the kit's cell models less their
specify blocks, which Icarus can't read. The self-checking testbench drives
the register and the real-number model at 27 C and 3.3 V. It loads every code
upwards from -16 and downwards from +15, then every code twice in a shuffled
order with a fixed seed. At each load TRIM must keep its old value until the
loading edge and take the whole code on it, and the settled VREF must move
with the code by 3 to 8 mV a code. A new CODE without LOAD must change
nothing, and reset must clear TRIM at once. The testbench instantiates the
model without overrides, so it runs the committed parameter file. The reset
test drives X on every input and asserts reset. From 1 ns later to its end
it counts every TRIM bit that is unknown, when the watch starts and at every
change of TRIM, while the clock starts in reset, on the release and with the
clock running after it with LOAD low. A register that shows X on one bit for
2 ns at any of those moments fails it (tests/test_logic_bench.py).

The flow bench runs the stock OpenROAD flow (``flow/run.sh`` with
``flow/config.mk``) at 50 MHz, with port delays of a fifth of the period, a
5 % derate and the slow and fast corners, and ``flow/read_reports.py`` reads
each corner's setup and hold slack from the final extracted timing. Its
violations are those of the detailed router after its last iteration, of the
closing antenna check and of the kit's minimal DRC deck on the final GDS. The
flow places the platform's density fill (``USE_FILL = 1``). The deck's
density rules are left out of that count, because the stock fill places no
Activ, GatPoly or Metal1 shapes and a soft block this small can't reach a
global density of 35 % on Metal2 to Metal5, and the chip's fill meets them.
They are printed as density_violations: 13 markers on Activ, GatPoly and
Metal1 to Metal5, and none on TopMetal1 and TopMetal2, which the fill meets
(``signoff sim signoff/ninvref.toml flow --corner tt`` on commit 8534c10).
``signoff/pending`` lists them under
flow_density.

The trimreg_power bench puts the synthesised netlist, as the kit's
transistor-level cells on VDDD, in front of the whole circuit. VDD and VDDD
ramp from 0 V in 10 us with the register in reset, and a 1 MHz clock whose
generator follows VDDD reaches CLK through a kit buffer. Reset is released at
20 us and code -1 is loaded on the edge at 80.5 us. settle_code0_us is
measured as in the startup bench, from VDD crossing 2.3 V to within 1 % of the
DC solution at code 0. settle_load_us runs from the loading edge until VREF
stays within 0.1 % of TAP15. Note that a 1 % band (10 mV) would hold from the
first instant, because the step is only 5.7 mV.

.. list-table:: Trim register results (the flow times its own slow and fast corners)
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - logic.failures (RTL and gates)
     - 0
     - 0
     -
     -
   * - logic.unknown_outputs (RTL and gates)
     - 0
     - 0
     -
     -
   * - flow.setup_slack_ns
     - at least 0
     -
     - 15.04
     - 15.49
   * - flow.hold_slack_ns
     - at least 0
     -
     - 0.84
     - 0.23
   * - flow.violations
     - 0
     - 0
     -
     -
   * - trimreg_power.settle_code0_us
     - at most 50
     - 5.73
     - 8.06
     - 3.25
   * - trimreg_power.settle_load_us
     - at most 10
     - 1.33
     - 1.39
     - 1.51

The planted fault resets the register to 16, the number of the middle tap,
which in two's complement is code -16. The logic bench fails six checks on it,
three in each view.

Power-up sequence rows
----------------------

The VDDD-good detector holds every select at code 0 (TAP16) until VDDD passes
its rising threshold, so VREF first settles at the code-0 value and then moves
once to the trimmed code. The sequence bench (``benches/sequence.sp``) runs
this through five orders of the two supplies, at codes -16 and +15, with each
TRIM pin driven at VDDD through 1 kOhm so that a set bit follows VDDD.

.. list-table::
   :header-rows: 1

   * - seq
     - VDD
     - VDDD
     - rows
   * - 1
     - 0 V to {vdd} in 10 ms
     - with VDD
     - seq10_hold, seq10_band, seq10_settle (slow, 3.6 V)
   * - 2
     - 0 V to {vdd} in 1 ms
     - with VDD
     - seq_hold, seq_band, seq_settle
   * - 3
     - 0 V to {vdd} in 10 us
     - 0 V to {vddd} in 1 ms, from 110 us
     - the same
   * - 4
     - 0 V to {vdd} in 1 ms
     - {vddd} from the start
     - the same
   * - 5
     - 0 V to {vdd} in 10 us
     - with VDD, then down to 0 V in 1 ms from 300 us
     - the same

The deck solves two operating points at the row's supply and temperature, one
at code 0 and one at the row's code, and stops unless both give VREF between
0.9 and 1.2 V. It then runs the transient from discharged nodes and writes
VDD, VDDD, VREF, OK and VDDT. ``figures.py sequence`` takes the release where
OK crosses half of VDDT and prints four figures:

- hold_pct, the largest distance of VREF from the value it holds before the
  release, from 50 us after VDD passes 2.3 V, in % of that value,
- band_pct, the largest distance of VREF outside the band between the two
  operating points after the release, in % of the value it moves to (0 inside),
- settle_us, the time from the release until VREF stays within 1 % of the
  value it moves to,
- release_us, the time of the release.

In sequence 5 the roles swap. VREF holds the row's code until OK falls and
then returns to code 0. Where the release comes earlier than 50 us after VDD
passes 2.3 V (sequence 4, and the ramps at slow, where VDD ends at 2.3 V),
the band and the settling are judged from that moment, and settle_us is 0 if
VREF is already within 1 % then. The rows hold hold_pct and band_pct to 1 %
and settle_us to 10 us.

OK does not simply rise once. On commit 7eb1b07 it pulsed for about 11 us
while the core started (sequence 2 at slow, code +15, from 592 to 603 us with
VDD at 1.36 V and VDDD at 0.64 V), because VDDD stands above TAP0 before the
core runs (design review P1). At the release the detector's short OKB
inverter and the shifters drew VDDT from about 2.5 V down to 1.6 V at tt, and
with code -16 OK dropped for 0.3 us and rose again. The OKB inverter has
been long since (P2), and these records were not measured again. The
measurement takes the first rise of OK after VREF first reaches 0.9 V, or the
last rise before then if OK is already high, or the moment VDDT reaches 1 V
if OK has been high since (VDDD before VDD, sequence 4), and it counts no
crossing while VDDT is below 1 V. A later fall of OK shows in settle_us and
band_pct. In sequence 5 the drop is the first fall of OK after the judged
part begins.

The step is limited as in the startup bench, to a thousandth of the ramp and
at most 200 ns, where the ramp is the slow edge that the sequence judges
(10 ms or 1 ms). Sized from the 10 us edges of sequences 3 and 5 instead
(10 ns), sequence 5 at slow and code +15 took 21 minutes against 108 s and
gave hold_pct 0.084 against 0.082 %, settle_us 2.91 against 3.03 us and the
same release at 416.0 us (``signoff sim signoff/ninvref.toml sequence --corner
slow --samples 0 --at seq=5 --at code=15`` on commit 7eb1b07, with the limit
changed in a copy of the deck).
