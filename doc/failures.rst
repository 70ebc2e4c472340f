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
