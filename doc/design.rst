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
     - ``cells/ninvref_amp.sch`` (same generator)
     - VDD VSS TAIL OUTA OUTB VG PB
   * - ninvref_bias
     - ``cells/ninvref_bias.sch``
     - VDD VSS PB
   * - ninvref_startup
     - ``cells/ninvref_startup.sch``
     - VDD VSS VG PB
   * - ninvref_shift
     - ``cells/ninvref_shift.sch`` (typed out by ``tools/make_trim_cells.py``)
     - VDD VDDD VSS IN OUT OUTB
   * - ninvref_mux2
     - ``cells/ninvref_mux2.sch`` (same generator)
     - VDD VSS A B S SB Y
   * - ninvref_trim
     - ``spice/ninvref_trim.spice`` (written by ``tools/make_trim_tree.py``)
     - VDD VDDD VSS TRIM0 ... TRIM4 TAP0 ... TAP31 VREF
   * - ninvref
     - ``spice/ninvref.spice``
     - VDD VSS VDDD TRIM0 ... TRIM4 VREF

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
lands on code 0 (see ``signoff/target.spice`` for the run).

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
     - 27.7 uA

The input pair MA and MB (four w=30u l=5u fingers a side, 600 um2) runs in weak
inversion, which keeps its gate capacitance at the VB node low. The mirror unit
is w=10u l=5u. The master is four units and each branch five, so the second
stage's 4.1 uA sets 5.1 uA a branch.

Loop
----

The second stage, an NMOS of w=40u l=2u in weak inversion, sinks the current of
the mirror's diode-connected master. VG therefore follows VDD by itself, and the
amplifier never swings VG with the supply. Cc (a 36 um square cmim, 1.95 pF) and
a 62 kOhm rppd nulling resistor run from VG to the first-stage output OUTB. The
resistor is far above 1/gm2, so it places a left-half-plane zero near 1.7 MHz
that pays for the mirror's 2.9 pF of gate capacitance on VG.

When VDD moves, VG moves with it and Cc injects its current into OUTB. CF, a
cmim equal to Cc from VDD to the diode side OUTA of the load mirror, injects
the same current there, and the mirror takes it back out of OUTB. Without CF the
rejection at 10 kHz is 32 dB, with it 59 dB (psrr bench, tt).

The loop bench breaks the loop at VG between the amplifier and the mirror and
injects a voltage and a current there in two ac runs, combined by Middlebrook's
formula T = (Tv Ti - 1) / (Tv + Ti + 2). A single series voltage probe would
read about 118 degrees for a loop of 75, because near crossover the amplifier's
output impedance through Cc and the master's 1/gm are alike. The method is
checked on a two-pole loop with equal driver and load resistance
(``tests/cases/loop_known.sp``), where it reads the hand value of 51.9 degrees
and a single probe reads 90. The loop bench carries the same known loop beside
the circuit and measures it in the same ac runs, so the check runs at every
corner.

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
bias current. A 0.15 pF cmim lifts the kick on fast supply ramps before the
trickle device has formed its channel. The settled kick leaks 0.3 nA at the fast
corner (bias_start bench).

Trim path
---------

TRIM is two's complement. Code 0 selects TAP16, code -1 TAP15, -16 TAP0 and
+15 TAP31. Each bit passes a level shifter from VDDD to VDD, and the tree of 31
transmission-gate muxes takes the MSB's complement as its select. The shifter's
cross-coupled PMOS are weak (0.3 um by 3 um), and in a transient at its worst
point (ss, -40 C, VDD 3.6 V, VDDD 1.08 V) it still flips with seven of them in
parallel, against the three required. A 100 um PMOS pull-up gated by VDDD holds
the latch low while VDDD is absent, so the reference comes up at TAP16. It costs
about 0.1 uA from VDD for each bit that is high.

VREF is taken through the mux tree, which carries no DC current, so switch
resistance never enters VREF. A code step settles to 0.1 % in 5 to 7 us with
10 pF on VREF (trim block bench).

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
     - pair 4.5 mV um at 600 um2, load 7 mV um at 400 um2
     - 0.37 mV x G = 2.4 mV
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
it were PTAT leaves a slope of offset / T0, which for 2.4 mV is 6.7 ppm/C per
sigma, 20 ppm/C at 3 sigma. With the kit's curvature (8 ppm/C at tt, tc bench)
and the PTAT residual of half a step (2.85 mV, up to 9 ppm/C), the worst slope
stays near 37 ppm/C, inside the 50 ppm/C row. After trim the error at 27 C is at
most half a step, 2.85 mV, inside the 4 mV row.

Benches
-------

One plain ngspice deck a bench, in ``benches/``. Every deck includes the top
netlist (the loop bench builds the same top with its probe at VG), drives the
TRIM pins through 1 kOhm, loads VREF with 10 pF and takes VDDD from the corner's
vddd. ``benches/figures.py`` turns what a deck writes into figures, and
``tests/test_figures.py`` holds its known-answer cases.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
   * - trim
     - transient walk through the 32 codes (10 us a code, 1 ns edges) at the
       corner's temperature and supply, then the nearest code to target
     - error_mv, untrimmed_mv, step_mv, margin_codes, code
   * - tc
     - op at the corner, then one op at 27 C and 3.3 V that reads the 32 taps
       (VREF at each code), then dc temp -40 to 125 C at the trimmed code and
       {vdd}
     - untrimmed_corner_mv, box_ppm, error_mv, code
   * - line
     - dc VDD 2.3 to 3.6 V, code 0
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
     - settle_us (1 % of the op's VREF), final_dev_pct
   * - bias_start
     - as startup, tail current within 5 % of the op's
     - settle_us, final_dev_pct, startup_na
   * - idd
     - transient to 300 us, VDD current averaged over the last 50 us
     - idd_ua
   * - stress
     - ramp to {vdd}, code -1, every HV MOS's voltages
     - max_vgs_v, max_vds_v, the same for each block, and max_kept_v, the
       largest of either in the mirror, the amplifier and the start-up

The trim rows read "27 C and 3.3 V". signoff runs each bench at its corner's
own temperature and requires the deck's first analysis to be at it, so the trim
bench walks the codes at the corner's temperature and supply. At tt that is
27 C and 3.3 V. At the fast corner it measures the step at 125 C, where the
PTAT step is largest, which is why the step unit was shortened. The tc bench
first solves the corner's own point and prints it, and then trims at 27 C and
3.3 V as a one-point trim must.

A startup or bias_start run whose transient ends away from the conducting DC
state gives no settling figure and fails, so a reference stuck at a wrong level
cannot pass by settling quickly to it. The distance at the end of the run is
also a row of our own.

Rows of our own
---------------

``signoff/ninvref.toml`` adds these rows to the locked ones. Each keeps a case
of the design review at every corner.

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
     - stress.max_kept_v at VDD = 3.6 V
     - at most 3.3 V
     - R5

The shifters and the mux tree see the full 3.6 V across gate and drain. They
are outside stress_kept by the plan, and the datasheet will list them.
