# ninvref

ninvref is a trimmed bandgap reference for IHP SG13G2. It gives about 1.04 V
on VREF from a 2.3 to 3.6 V analog supply, for the monitor ADCs and the core
LDOs of a processor die. A five-bit two's complement code on TRIM, at core
supply levels, moves VREF in steps of about 6 mV so that one trim at 27 C and
3.3 V brings every part within 4 mV of its target.

```
          VDD
           |
   +-------+--------+------------------+
   |                |                  |
 bias ---PB---> amplifier --VG--> PMOS mirror (VA, VB, VTOP)
   ^  start-up --> (PB, VG)            |
   |                ^                  v
   |              OUTA/OUTB      core: 2 Q1 | R3 + 16 Q2 | R2 string + Q3
   |                |                  |
   +----------------+-------- TAP0 ... TAP31
                                       |
 VDDD, TRIM[4:0] --> level shifters --> 32:1 mux tree --> VREF (10 pF)
```

The amplifier holds the node above Q1 equal to the node above R3 and Q2, so
every mirror branch carries VT ln 8 / R3. The third branch drives the R2 string
over Q3, and the mux tree passes one of its 32 taps to VREF with no DC current.
Code 0 selects TAP16, where the output's temperature slope is zero at the
typical corner. doc/design.rst describes the circuit, its error budget and its
benches.

| port | direction | use |
|---|---|---|
| VDD | supply | analog supply, 2.3 to 3.6 V |
| VSS | supply | ground |
| VDDD | supply | core supply of the trim pins, 1.08 to 1.32 V |
| TRIM0 ... TRIM4 | input | trim code, two's complement, TRIM4 the sign |
| VREF | output | reference, up to 10 pF, no DC load |

## Results

Every figure below comes from one whole `signoff run signoff/ninvref.toml` on
the schematic netlists, the run that `make check` makes. The tt column is the
typical corner (tt, 3.3 V, 27 C), taken at the worst of the supply,
temperature and ramp points that the row names. The last column is the worst
value over all three corners, and where it fell. slow is ss, 2.3 V and -40 C,
fast is ff, 3.6 V and 125 C.

| row | limit | tt | worst, all corners |
|---|---|---|---|
| trim_accuracy, 30 mismatch samples | -4 to 4 mV | -2.95 to 2.86 mV | tt only |
| untrimmed_spread (stretch), 3 sigma | 50 mV | 33.9 mV | tt only |
| trim_step | at most 8 mV | 5.70 mV | 7.70 mV, fast |
| trim_range | at least 2 codes | 15 codes | 14 codes, fast |
| trim_range_mismatch | at least 2 codes | 12 codes | tt only |
| tc_box | at most 50 ppm/C | 8.06 ppm/C (3.6 V) | 13.1 ppm/C, fast, 2.3 V |
| tc_typical (stretch) | at most 25 ppm/C | 8.12 ppm/C | tt only |
| accuracy | at most 18 mV | -0.83 mV (2.3 V) | -5.16 mV, fast, 2.3 V |
| line_regulation | at most 4 mV | 0.32 mV (125 C) | 0.34 mV, fast, 125 C |
| psrr_10k | at least 40 dB | 59.4 dB | 58.3 dB, slow |
| psrr_dc (stretch) | at least 60 dB | 85.9 dB | 70.9 dB, fast |
| phase_margin | at least 55 deg | 75.1 deg | 71.9 deg, fast |
| startup_settle | at most 50 us | 4.76 us (10 us ramp, 3.6 V) | 4.97 us, slow, 10 us ramp, 3.6 V |
| bias_startup | at most 50 us | 0 us | 0 us, every corner |
| supply_current | at most 45 uA | 27.7 uA | tt only |
| model_agreement, logic and flow rows | | not built yet | |

The project adds four rows of its own. They hold in the same run at every
corner.

| row | limit | tt | worst, all corners |
|---|---|---|---|
| loop_method, known loop's margin error | at most 0.5 deg | 0.0007 deg | 0.0007 deg |
| startup_final, VREF at the end against its DC solution | at most 1 % | 0.0004 % | 0.0005 %, slow |
| bias_final, amplifier bias at the end against its DC solution | at most 5 % | 0.0001 % | 0.0001 %, slow |
| stress_kept, mirror, amplifier and start-up at 3.6 V | at most 3.3 V | 2.98 V | 3.18 V, fast |

`signoff/pending` lists what is not built or not met yet, with its reason.

## Use

```
make          # netlists the cells with xschem, then runs every bench at tt and prints its figures
make check    # tests of the measurement scripts, then the whole sign-off
```

`make CORNER=slow` runs the benches at another corner, and
`make sim BENCH=loop CORNER=fast` runs one bench.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
xschem, ngspice with the kit's OSDI models, Python 3 with pytest, and
`signoff`, the team's sign-off command. `signoff run signoff/ninvref.toml`
judges every row of the specification at every corner it names, the planted
faults and the locked limits. Its last line gives the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

`.ci/run` installs what the build uses and runs `make check`.

## Files

| folder | contents |
|---|---|
| cells | xschem schematics and symbols of the seven leaf cells |
| spice | the trim path and the top level, as SPICE |
| benches | one ngspice deck a bench, and the script that turns their records into figures |
| signoff | the sign-off configuration, the locked limits, the target and the pending list |
| tools | generators of the cells, the mux tree and the symbols |
| tests | measurement tests, their cases and the planted faults |
| doc | design, design review and design failures |
