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
