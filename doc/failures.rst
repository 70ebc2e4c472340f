Design failures
===============

Each failure met while building ninvref, with its cause and the fix. Figures
name the bench and corner that showed them.

Loop margin and gain short in the first cut
-------------------------------------------

The first amplifier (pair w=10u l=15u, second stage w=10u l=5u, loads
w=10u l=20u, Cc 1 pF, nulling resistor 10 kOhm) gave 53.8 degrees and 51.8 dB
on the block loop bench at tt. The mirror gates put 2.9 pF on VG, not the
1 pF of the plan, the pair's gate capacitance loaded the VB pole, and the load
mirror added its doublet. The fix is a second stage in weak inversion
(w=40u l=2u, gm about 76 uS) that splits the VG pole upwards, a pair at W/L 6
in weak inversion, loads at L = 20 um, Cc of 1.95 pF and a 62 kOhm nulling
resistor whose left-half-plane zero near 1.7 MHz adds about 10 degrees. The
loop bench then gave 75.0 degrees at 708 kHz and 62.8 dB at tt.

Zero-TC point off the middle tap
--------------------------------

With R2base at 42 units the tap with equal ends at -40 and 125 C was 12.6,
so the typical trim would have sat near code -3. R2base is now 38 units and a
5.4 um piece, which puts that tap at 15.9 (tc bench, tt, 3.3 V).

Supply rejection at 10 kHz below the specification
--------------------------------------------------

Without the feed-forward capacitor CF, psrr_10k_db was 32.0 dB at tt on the
whole circuit. Cc from VG to the first-stage output carries the ripple that VG
follows into that node. CF, equal to Cc from VDD to the diode side of the load
mirror, cancels it, and the figure is 59.4 dB at tt at a cost of about
4 degrees of margin.

Transient stalls with every node discharged
-------------------------------------------

The idd bench stopped at 2 us with 'timestep too small' in Q3 when it started
from the DC solution of VDD = 0 V. The npn13G2 model's self-heating node
stalls at zero current. The transient benches now start with uic, which is
the discharged state itself, since every source is 0 V at time zero.

Bias current drifting with supply
---------------------------------

With NMOS units of w=20u l=2u at a ratio of 4, IB moved 7 to 10 % from 2.3 to
3.6 V, so a 1 ms ramp to 3.6 V took 77 to 138 us to settle within 5 %
(bias block bench). Drain-induced barrier lowering in the short NMOS was the
cause. The units are now l=8u at a ratio of 8, and IB moves 1.5 to 1.9 %.

Start-up released on its own kick
---------------------------------

The PB kick flows through the bias diode, so the PB unit that senses the bias
current saw the kick as bias current and let go at about 40 nA. The bias then
took 15 to 30 us to charge its own gate node. A second kick device, 10 % larger
than the one on PB, now takes the kick back out of the sensed current, and the
bias NMOS were narrowed to 5 um. Settling after a 10 us ramp fell from 17 to
29 us to 2 to 5 us (bias block bench).

Start-up partly on at the slow corner and 3.6 V
-----------------------------------------------

The trickle grows 4.5 times from 2.3 to 3.6 V while the sensed stack carries
only about 120 nA at ss and -40 C. With the release device equal to the sense
diode, 166 nA still flowed into VG and PB, the 1 ms ramp settled in 347 us, and
the loop bench read 47.6 degrees and 37.5 dB of rejection there. The release
device is now three times the sense diode and the VG sense PMOS is 2u by 5u.

Late kick on fast ramps
-----------------------

On a 10 us ramp the long trickle PMOS drew its channel charge from KICK, which
went to -0.3 V, and the kick came late while the bias devices saw 3.35 V. A
0.15 pF cmim from VDD to KICK lifts it before the channel forms.

Shifter holding a set bit without VDDD
--------------------------------------

With VDDD at 0 V both inputs of the latch are low and nothing returns it, so a
bit set before VDDD fell stayed set. A VDDD-gated weak PMOS pull-up on the latch
now takes it low, at about 0.1 uA for each bit that is high.

Shifter margin short at its worst point
---------------------------------------

With the cross-coupled PMOS at 0.3u by 2u the shifter flipped only up to five
times their strength at ss, -40 C, VDD 3.6 V and VDDD 1.08 V. At 0.3u by 3u it
flips up to seven times.

Trim step above 8 mV at 125 C
-----------------------------

The trim bench runs at its corner's temperature. The step is PTAT, and with
1.2 kOhm units it was 8.3 mV at the fast corner's 125 C against 8 mV. The step
units are now 1.11 kOhm (5.7 mV at 27 C, 7.7 mV at 125 C, trim bench), and
R2base grew by a unit to keep the zero-TC point on TAP16.

Operating points failing at 125 C
---------------------------------

At the fast corner the trim bench's op for codes -16 and -15 failed after gmin
and source stepping. The trim bench now walks the codes in one transient from
the code-0 operating point, which also gives the codes real edges through the
1 kOhm pin resistance.

First point of a temperature sweep after a transient
----------------------------------------------------

A tc variant that trimmed in a transient and then ran dc temp gave VREF 13 mV
high at -40 C only, with 'singular matrix' warnings, while the same sweep from
a fresh start was smooth. The tc bench keeps its trim as one operating point a
code at 27 C, which converged at every corner, before the sweep.

Bench stalls during the supply ramp
-----------------------------------

The whole-circuit transients stopped with 'timestep too small' in the core's
npn13G2 at low supply (idd at 2 us, stress at 2 us, bias_start at 1.85 us at tt
and 3.6 V). The transient decks now run with trtol=1, and bias_start also
limits its step to the smaller of a thousandth of the ramp and 200 ns.

Trim operating points failing at the slow corner
------------------------------------------------

At ss the tc bench's op for code -16 at 27 C and 3.3 V failed after gmin and
source stepping ('singular matrix' in the R2 string, then 'timestep too small'
in the transient op), and later codes failed the same way. The mux tree passes
its tap to VREF with no DC load, so the tc bench now reads all 32 codes from
the taps of one operating point at code 0, after checking that VREF equals
TAP16 there. The trim bench still takes every code through the mux tree in its
transient walk.

Line sweep starting on the transient fallback
---------------------------------------------

At tt and -40 C the line bench's first point, 2.3 V from scratch, converged
only by ngspice's transient fallback after gmin and source stepping failed
(signoff notes it). The sweep now runs from 3.6 V down, where gmin stepping
converges at every corner (line bench, tt, slow and fast).

VREF overshoot when VDD returns from a dip
------------------------------------------

At fast (ff, 125 C), with VDD settled at 3.6 V, a dip to 1.5 V for 40 us and a
return in 100 ns drove VREF 34.9 % above its settled value, and a dip to
0.8 V 17.7 % (brownout bench, code -16). The Miller capacitor ran from VG to
OUTB, so the edge on VG lifted OUTB, the second stage MS sank about 72 uA and
held VG down. VG lagged VDD, and every mirror branch overdrove. Three fixes
were tried, each on the brownout bench at fast:

1. A cmim equal to Cc from VDD to VG, to carry Cc's charge. MS still sank the
   current, and the worst case grew to 57.3 %.
2. The compensation as a grounded RC on OUTB (a 70 um cmim and 31 kOhm), CF
   removed. The edge no longer reaches OUTB. The worst case fell to 8.6 %
   (0.8 V dip, 100 ns), because OUTB drifts 25 mV high while VDD is low and
   MS returns with twice its current.
3. The same RC with 12 pF, as two 63 um cmim, and a 20.6 kOhm source resistor
   under MS. The current error from that drift is now a fraction of MS's
   current, and the worst case at the three corners is 3.96 % (1.5 V dip,
   100 ns, code -16, fast). The crossings (doc/crossings.rst) then found
   5.31 % at ss with bcs passives, -40 C and 3.6 V.
4. The source resistor at 31 kOhm. That crossing reads 4.78 % and fast
   3.85 % (brownout bench).

The loop now crosses over at 0.12 to 0.15 MHz with 94 to 97 degrees, and the
DC loop gain is 47 dB at fast, 51 at tt and 53 at slow (loop bench).

Brownout bench starting on the zero-current state
-------------------------------------------------

The first brownout deck started each transient from an operating point, which
landed on the zero-current state with VREF at 0 V. Each run now starts
discharged and ramps VDD to its level in 10 us, and the settled value is read
after 35 us. The same deck first read the supply from a vector whose name was
also a node of the circuit, so the PWL source ramped to 0 V. Those two nodes
are now named row_supply and row_level.

Start-up stopping as a shifter flips
------------------------------------

startup stopped with 'Timestep too small' in Q3 at 572.6 us (slow, 3.6 V,
1 ms ramp, sample seed 3) when shifter 0 flipped with VDD at 2.06 V. The
bench now limits its step to a thousandth of the ramp and at most 200 ns, as
bias_start does, and that seed and point run in make check.

A false first point in the temperature sweep
--------------------------------------------

At slow and 2.3 V, sample 3 read 1.2646 V at -40 C, 1.0472 V at -35 C and
about 1.039 V above, so box_ppm was 1314. A transient started with .ic from
that point's node voltages left it at once and settled at 1.0415 V within
6 us, and a fresh operating point gives the same 1.0415 V, so the sweep had
accepted a non-solution after the trim code was altered. rshunt=1e12 removes
it in that sample. A sweep outward from 27 C without rshunt moved the false
point to 27 C (1.2265 V). The tc bench now starts both sweeps at 25 C from a
checked operating point and fails on a first point away from it or on a jump
between points.

Two trim codes at the same distance from target
-----------------------------------------------

In one slow-corner sample codes 2 and 3 lay 2.71 mV either side of target to
the six digits that the trim table carries. The deck picked code 2 from its
full-precision values and figures.py picked 3 from the table, and the run
failed. figures.py now keeps the deck's code when the two distances agree to
20 uV.

Magic script writing no GDS
---------------------------

The first layout script set MASKHINTS_EXTBLOCK on the top cell with 87
rectangles, and Magic stopped with 'command length exceeds 2048 characters'.
The property now sits on each of the three rppd unit cells, one rectangle
each.

Metal1 strap beside the emitter
-------------------------------

Our rule script found 41 M1.e faults, one at each npn13G2. The Metal1 strap
over the base and collector bars ran 0.200 um from the 0.7 um emitter Metal1
over 1.555 um, against 0.22 um. The kit's deck passed it. The strap now
starts 0.22 um from the emitter.

PTAT current bound at fast
--------------------------

The core's own row first had a 7.2 uA maximum, taken from the typical step
unit of 1.11 kOhm. At fast the unit is 1.02 kOhm and the current 7.50 uA, with
the step at 7.67 mV, so 7.2 uA was the wrong bound. The maximum is now
8 mV / 1.023 kOhm = 7.8 uA.

Bias start-up stopping in a Q2 unit
-----------------------------------

The whole sign-off run stopped bias_start at slow, 3.6 V and the 1 ms ramp
with 'Timestep too small' in a Q2 unit of the extracted core at 394 us. The
deck lacked the trtol=1 that the other transient benches carry. With it the
same run settles.

Operating points failing at fast on the compact core
----------------------------------------------------

After the core was compacted, the first operating point of psrr, line (125 C)
and tc (3.6 V) at fast failed, with a singular matrix in the inner base and
emitter of two Q2 units, then failed gmin and source stepping and the
transient fallback. The extracted devices were the same as before, so the
node order decided it. noopiter cured psrr and tc but not line, and
itl1=1000, gminsteps=100 and srcsteps=100 cured none. rshunt=1e11 cured all
three, but the next whole run stopped 13 of 40 start-up samples at slow and
the 1 ms ramp with 'Timestep too small'. With the second stage's source
resistor at 31 kOhm (see the supply steps above) the operating points at fast
solve with rshunt=1e12, and so do those start-up samples, so 1e12 stays. We
note that the whole circuit's operating points at fast and its start-up at
slow remain sensitive to node order, and that the 100-sample run in
doc/mismatch100.rst records every run that did not solve.

Start-up samples stopping in a Q2 unit at slow
----------------------------------------------

With the 31 kOhm source resistor, the start-up case in make check (slow,
3.6 V, 1 ms ramp, seed 3) stopped again with 'Timestep too small' in a Q2
unit at 597 us for one of eight samples. A step limit of 100 ns, rshunt=1e13
and maxord=2 each stopped at the same point. trtol=3 in the start-up deck
carried that sample but stopped another. gmin=1e-13, a tenth of ngspice's
default junction shunt, carried all eight and twenty more start-up samples at
slow and both supply ends, and every tc sample at slow and fast still solves
(startup and tc benches). It now stands in the [spice] options of both
configurations.

Model start-up threshold off the plan's 2.3 V
---------------------------------------------

The model first held VREF at 0 until VDD passed 2.3 V, as the plan says. The
fit of the 10 us ramp at tt then needed a negative delay, because VREF is
already at a quarter of its value when VDD passes 2.3 V, and once running
the reference stays within 1 % down to 1.3 V. The model bench now fits the
threshold and the delay from two ramps of 1 us and 10 us (1.55 V and 2.19 us
at tt).

Supply term without temperature
-------------------------------

A supply term that ignored temperature left the model 0.40 mV off the
circuit at 125 C and 2.3 V, and gave a flat 0.17 mV line figure where the
circuit reads 0.10 mV at -40 C and 0.32 mV at 125 C. The block is now swept at
all three supplies, and a temperature slope of the supply term (LINE_TC)
brought the largest error to 0.32 mV.

Model bench stopping on a code step
-----------------------------------

The 3 mV jump rule of the temperature sweeps, applied to the 32 code points,
stopped the model bench at the first 5.7 mV step. A crossed mux would then
have stopped the bench instead of moving error_mv. The code points are held
only to the conducting band, and the jump rule stays on the sweeps.

Unknown trim bits read as a code
--------------------------------

Icarus read an X or Z TRIM bit of the model as a plausible code (a Z bit
gave 0.943 V), so a check of VREF could pass on an unknown code. The model
now gives NaN until every pin is known.

Power grid with no room on a small register
-------------------------------------------

With a 45 um core the stock flow stopped at the power grid (PDN-0185),
because the platform's TopMetal1 straps (75.6 um pitch, 13.6 um offset)
found no room. The register's core is now 60 by 60 um in a 95 um die.

Gate-level register all unknown in Icarus 12
--------------------------------------------

The kit's flip-flop models clock their UDP from the delayed signals of
$setuphold. Icarus 12 leaves those undriven, so the reset test read 15 unknown
bits on the gate-level netlist. Icarus 13 drives them as copies of the
inputs, so the logic bench checks the version and fails on an older one.

No per-corner slack command in this OpenROAD
--------------------------------------------

The timer here has scenes, not corners, so the flow's final report stopped
at sta::worst_slack_corner. flow/corner_slack.tcl writes report_checks
-scenes CORNER -format slack_only for each corner and each check.

A code load inside the 1 % band
-------------------------------

A code step of 4.4 to 7.7 mV lies inside the 10.4 mV of a 1 % band, so
settling after a load to 1 % read about zero. settle_load_us is taken to
0.1 % of TAP15's DC value, as the trim block bench does for code steps.

Load window too short for the start-up figure
---------------------------------------------

The first trimreg_power run loaded the code at 60.5 us, which left no room to
report a start-up figure above about 33 us against the 50 us limit. The load
is now at 80.5 us and the run ends at 112 us, so both windows cover their
limits with 20 us to spare.

Start-up sample stopping after the schematics were redrawn
----------------------------------------------------------

The redrawn amplifier, bias, start-up, shifter and mux cells netlisted the
same devices in another order. The start-up case in make check (slow, 3.6 V,
1 ms ramp, seed 3) then stopped again for one of eight samples with 'Timestep
too small' in a Q2 unit at 600 us. The devices in the drawn files now come in
the order of the label-grid ones, so the netlists are the same line for line,
and tests/test_schematic_netlists.py holds that order.

Single via cuts along the resistor strings
------------------------------------------

The layout script's via procedure painted the area it was given, 0.6 um or
less a side, and Magic fits one 0.19 um cut at a 0.41 um pitch into that.
A resistive extraction then found 31.5 Ohm a hop inside R3 and 2.75 % of R3
in metal. The procedure now takes the number of cuts a side and sizes the
area from it (0.48 um pitch once both sides reach 1.42 um), and every head,
track and strap junction has an array.

npn13G2 rings that did not merge
--------------------------------

The kit's npn13G2 cell ends its p+ ring 0.2 um inside its pSD, so cells that
abut at the pSD edge leave 0.4 um between rings, and the rings carry no
contact. Each ring now gets a contact row on every bar, with Metal1 across
the gaps. Magic reports 'parent and child disagree on CIF' for PSD at each
row, as the rows' own pSD overlaps the kit cell's; the written GDS passes the
kit's DRC deck and LVS.

VB strap lost in the redraw
---------------------------

After the strings were rewired, LVS found two gate nets of the pair with one
device each. The Metal4 VB strap over the pair had been drawn as part of the
old wire from R3, which the redraw removed. The strap is now drawn with the
pair's other straps, and VB reaches it from a riser beside the rppd array.

Head contacts read as string metal
----------------------------------

The first reading of the resistive extraction gave about 12.5 Ohm a hop.
Each hop between two extracted rppd terminals also held both heads' poly
contacts and via1 cuts, 4.3 Ohm a head in Magic's figures, which the kit's
model already holds as rzspec. tools/core_rc.py takes them off.
Magic also gives the nets of an npn13G2 no wire resistance, so the ends of
R3 at NQ2 and of R2base at NQ3 are not in the extraction, and the tool
reports them as such rather than as zero.

Model stopping in a shallow dip
-------------------------------

The model had one threshold, fitted from the start-up ramps (1.55 V), for
starting and for stopping. A dip of VDD to 1.5 V took its VREF to 0 V, and it
was still 0.26 V low 4 us after VDD returned, while the circuit holds VREF
within 0.1 % down to 1.5 V. The model now has a stop threshold of its own,
fitted from VDD swept down on the whole circuit (1.27 V at tt), and its rows
compare it with a record of the transistors through dips to 1.5 and 0.8 V.

Code switching read as a jump
-----------------------------

The first VDDD sweeps of the model bench stopped the bench with 'VREF jumps
by -5.68 mV between 0.605 and 0.61 V', because the check that rejects a jump
to another solution in temperature sweeps also ran on them, where the jump
is the code being taken. Those sweeps are now held to the conducting band
only, and the thresholds are read from the jump.

Detector operating points that did not solve
--------------------------------------------

The first VDDD-good detector stopped several DC solutions, at slow in
particular, with the rail, detector and shifters all moving together. Three
things caused it. The hysteresis switch MPS had its body on VDDT, so while
VDDT lagged VDD its junctions passed the tail's current into the rail. The OK
and OKB inverters were short devices, so while OK passed mid-rail their
crowbar current took more than the rail's feed gives and pulled VDDT down,
which moved OK again. And the shifter's default pair was as strong as the
latch, so it fought the latch at the same moment. MPS now sits in the pair's
well on TAIL, both inverters of the detector are 4 um long, and the default
pair is a weak 0.3/4 um. The long OKB inverter also keeps VDDT from dropping
by about a third at the release, which the recorded sequences had shown.

The start-up's kick fired on a fast return
------------------------------------------

With MP2 split into 20 units of 10 um, brownout_peak rose from 3.85 to 9.4 %
at fast (code -16, dip to 1.5 V, 100 ns return) and the stress bench found
MP3 at 3.46 V. The single 200 um device had put a large share of its gate
capacitance at KICK, so the 0.15 pF C1 lifted KICK by only 0.3 V on the
return. In units, KICK sees only the last unit's share and rose to 0.74 V,
which turned on MN2 and MN3 while the core was still running. VG was pulled
down, the mirror overshot and VREF followed. A 0.15 pF cmim from STACK to VDD
kept MP3 under 3.3 V but made the peak worse (8.1 % at tt). Removing C1
cured the peak but left the core off at the end of a 10 us ramp at slow,
where the mirror's VTOP units then carried 3.49 V. C3, a cmim from KICK to
VSS, now sets C1's division as the single device did, and a diode, MP5,
keeps STACK a threshold above CANCEL while a genuine kick cancels MP3. At
C3 = C1 the crossing ff_wcs_hot_3v6 still read 6.22 % (code +15, dip to
1.5 V, 100 ns return), so C3 went to 12 by 12 um (3.87 % there), and the
rail's clamp to 3 um wide, since the later kick let VDDT reach 2.993 V at
slow. At 14 by 14 um VDDT reached 3.004 V.

Model bench's ramp stopped in an npn13G2
----------------------------------------

After C3 and MP5 were added to the start-up, the model bench's 10 us ramp
stopped with 'timestep too small' in one npn13G2 unit of the core at 5.5 us,
with the step limited to 20 ns. The same deck solves with the step limited
to 10 ns, which the deck now uses for that ramp. The startup bench's own
ramps, at every corner, solved on the same netlists.

Behavioural source in the detector's bench
------------------------------------------

The vdddok bench first formed OK as a fraction of VDDT with a behavioural
source, v(OK) / (v(VDDT) + 1 mV). At slow and VDD = 3.0 V the solver tried
VDDT near -1 mV, the source's value overflowed, and the run stopped with
'timestep too small' at 134 us. The fraction is now computed from the
record after the transient, so nothing of the bench joins the solution.

Release not found with VDDD first
---------------------------------

With VDDD present before VDD (sequence 4), OK follows VDDT up from the start,
because VDDD stands above TAP0 while the core is still off, and it never
crosses half of VDDT. The sequence measurement looked only for such a
crossing and stopped with 'OK never rises through half of VDDT' at every
corner. The release is now the first point at which VDDT counts (1 V) when
OK has been high since, and a test covers that record.

Stop sweep that did not reach 0 V
---------------------------------

With the trim domain in place, the model bench's DC sweep of VDD down from
the corner's supply stopped at 1.01 V with 'timestep too small' in an
npn13G2 unit, at every step size and iteration limit tried (10 and 5 mV,
itl2 50 and 200) and with each of the later circuit changes taken back in
turn. The VDDD sweep that followed then could not find its first operating
point from VDD at 0 V. The stop threshold now comes from VDD falling to 0 V
in a 1 ms transient, which reads VREF leaving its 1 % band near 1.25 V at
tt, and the VDDD sweeps start from a reset circuit.

Model sweeps stopped at slow and fast
-------------------------------------

``make sweeps`` runs the model bench at slow and fast too. With the VDDD-good
detector in place its VDDD sweep stops where the detector flips, 'timestep
too small' in an npn13G2 unit at 0.96 V at slow and 0.89 V at fast, with 1 mV
steps and raised iteration limits alike, and a transient ramp of VDDD stopped
in another unit. The tt bench, which CI runs, solves. doc/sweeps.rst records
the miss and gives the tables at tt. Not fixed yet.

VDDD sweep stopped at the detector's flip
-----------------------------------------

After C3 went to 12 by 12 um and the rail's clamp to 3 um, the model bench's
DC sweep of VDDD down from 1.2 V stopped at 0.935 V at tt, 'timestep too
small' in an npn13G2 unit, right where the detector's OK falls. It stopped
the model rows of the clean-clone CI run on commit 907bb76. The deck now
ramps VDDD from 0.8 V to the corner's level and back at 2 mV/us from
discharged nodes, as the vdddok bench does, keeping each edge's record, and
the bench reads the thresholds from those records.
