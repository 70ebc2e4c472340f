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
                     (on the trim rail VDDT, released by the VDDD-good detector)
```

The amplifier holds the node above Q1 equal to the node above R3 and Q2, so
every mirror branch carries VT ln 8 / R3. The third branch drives the R2 string
over Q3, and the mux tree passes one of its 32 taps to VREF with no DC current.
The shifters and the mux tree run on VDDT, a rail that follows VDD and holds
under 3.0 V, and a VDDD-good detector holds the code at 0 until VDDD is up,
then releases all five bits together. Code 0 selects TAP16, where the output's temperature slope is zero at the
typical corner. The trim register ninvref_trimreg (rtl/) holds the code in the
core domain beside the macro, resets to code 0 and loads a new code on one
clock edge. doc/datasheet.rst is the datasheet for the engineer who
integrates the macro, and doc/design.rst describes the circuit, its error
budget and its benches.

| port | direction | use |
|---|---|---|
| VDD | supply | analog supply, 2.3 to 3.6 V |
| VSS | supply | ground |
| VDDD | supply | core supply of the trim pins, 1.08 to 1.32 V |
| TRIM0 ... TRIM4 | input | trim code, two's complement, TRIM4 the sign |
| VREF | output | reference, up to 10 pF, no DC load |

## Results

Every figure below comes from one whole `signoff run signoff/ninvref.toml`,
the run that `make check` made in the clean-clone run of `.ci/run` on commit
907bb76, except the four model rows. The core (ninvref_core) is simulated
from its extracted layout (capacitance only) and every other cell from its
schematic. The tt column is the typical corner (tt, 3.3 V, 27 C), taken at
the worst of the supply, temperature and ramp points that the row names. The
last column is the worst value over all three corners, and where it fell.
slow is ss, 2.3 V and -40 C with wcs passives, fast is ff, 3.6 V and 125 C
with bcs passives.

That run ended SIGNOFF FAIL, for one reason: the model bench stopped in its
VDDD sweep at tt, where the VDDD-good detector flips ('timestep too small' in
an npn13G2 unit at VDDD = 0.935 V), so the model rows had no value and the
planted tree fault, which those rows catch, could catch nothing. The bench
now ramps VDDD in a transient, as the vdddok bench does, its fit is the
committed parameter file, and the model rows below come from `signoff sim
signoff/ninvref.toml model --corner tt` on commit 47163e2, which holds that
file. The next whole clean-clone run of `.ci/run`, on commit 6ca24ed, ended
SIGNOFF PASS for both configurations. It gave the same four model figures,
and the planted tree fault was caught by model_agreement (7.52 mV against
2 mV).

| row | limit | tt | worst, all corners |
|---|---|---|---|
| trim_step | at most 8 mV | 5.68 mV | 5.68 mV, slow |
| trim_range | at least 2 codes | 15 codes | 14 codes, fast |
| tc_box | at most 50 ppm/C | 13.3 ppm/C (2.3 V) | 13.8 ppm/C, slow, 2.3 V |
| tc_typical (stretch) | at most 25 ppm/C | 12.6 ppm/C | tt only |
| accuracy | at most 18 mV | 2.91 mV (2.3 V) | 3.10 mV, slow, 2.3 V |
| line_regulation | at most 4 mV | 0.29 mV (125 C) | 0.29 mV, slow, 125 C |
| psrr_10k | at least 40 dB | 63.7 dB | 56.7 dB, slow |
| psrr_dc (stretch) | at least 60 dB | 86.1 dB | 68.7 dB, fast |
| phase_margin | at least 55 deg | 95.9 deg | 93.9 deg, fast |
| startup_settle | at most 50 us | 7.95 us (10 us ramp, 3.6 V) | 11.5 us, slow, 10 us ramp, 2.3 V |
| bias_startup | at most 50 us | 1.96 us (10 us ramp, 3.6 V) | 5.89 us, slow, 10 us ramp, 3.6 V |
| supply_current | at most 45 uA | 29.0 uA | tt only |
| model_agreement, real-number model against the transistors | at most 2 mV | 0.329 mV | tt only |
| logic_bench, failed checks around the model | none | 0 | tt only |
| logic_reset, output bits unknown after reset | none | 0 | tt only |
| flow_setup, worst setup slack, slow and fast, 5 % derate | at least 0 ns | 15.04 ns (slow) | tt only |
| flow_hold, worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.233 ns (fast) | tt only |
| flow_violations, routing and DRC after detailed route, without the density rules | none | 0 | tt only |

The mismatch rows draw fixed-seed samples. Each is given as its worst sample.

| row | limit | samples | worst |
|---|---|---|---|
| trim_accuracy (tt) | -4 to 4 mV | 30 | 2.64 mV |
| untrimmed_spread (tt, stretch) | -50 to 50 mV, mean plus or minus 3 sigma | 30 | -44.0 to 42.4 mV |
| trim_range_mismatch (tt) | at least 2 codes | 30 | 10 codes |
| tc_box_mismatch (every corner, both supply ends) | at most 50 ppm/C | 60 | 31.7 ppm/C (slow, 2.3 V) |
| accuracy_mismatch (every corner, both supply ends) | at most 18 mV | 60 | 6.63 mV (slow, 2.3 V) |
| startup_mismatch (slow, both ramps and supply ends) | at most 50 us | 40 | 13.1 us (10 us ramp, 3.6 V) |
| vdddok_rise_mismatch (tt, 2.3, 3.0 and 3.6 V) | 0.85 to 1.0 V | 30 | 0.988 V |
| vdddok_fall_mismatch (tt, 2.3, 3.0 and 3.6 V) | 0.85 to 1.0 V | 30 | 0.950 V |

The project adds rows of its own, each for a case of the design review. They
hold in the same run at every corner unless the row says otherwise.

| row | limit | tt | worst, all corners |
|---|---|---|---|
| loop_method, known loop's margin error | at most 0.5 deg | 0.0007 deg | 0.0007 deg |
| startup_final, VREF at the end against its DC solution | at most 1 % | 0.0004 % | 0.0004 %, slow |
| bias_final, amplifier bias at the end against its DC solution | at most 5 % | 0.0001 % | 0.0001 %, tt |
| stress_kept, every block's HV MOS through ramp, dips and a VDDD drop at 3.6 V | at most 3.3 V | 3.00 V | 3.18 V, fast |
| vddt_max, the trim rail's highest value at 3.6 V | at most 3.0 V | 2.51 V | 2.93 V, slow |
| trim_current, the rail's and the detector's VDD current, 2.3 and 3.6 V | at most 2 uA | 1.28 uA (3.6 V) | 1.81 uA, fast, 3.6 V |
| vdddok_rise, VDDD where the code is released, 2.3 to 3.6 V | 0.85 to 1.0 V | 0.966 V | 0.988 V, slow |
| vdddok_fall, VDDD where the code returns to 0 | 0.85 to 1.0 V | 0.928 V | 0.884 V, fast, 2.3 V |
| seq_hold, VREF at code 0 before the release, sequences 2 to 5 | at most 1 % | 0.21 % | 0.21 %, tt |
| seq_band, VREF outside the code-0 to final band after it | at most 1 % | 0.40 % | 0.40 %, tt |
| seq_settle, release to within 1 % of the final value | at most 10 us | 2.83 us | 3.21 us, fast |
| seq10_hold, seq10_band, seq10_settle, 10 ms ramps (slow, 3.6 V) | 1 %, 1 %, 10 us | slow only | 0.25 %, 0.37 %, 4.51 us |
| brownout_peak, VREF above settled after a supply dip | at most 5 % | 1.52 % | 2.00 %, fast |
| brownout_recover, back within 1 % after the dip | at most 50 us | 5.20 us | 5.91 us, slow |
| brownout_settled, VREF before each dip against its DC solution | at most 0.1 % | 0.00001 % | 0.0001 %, slow |
| meter_reading, V0 through a 1.2 GOhm meter against the unloaded walk | at most 0.1 mV | 0.080 mV | 0.086 mV, slow |
| regpower_settle, VREF at code 0 with the trim register in reset | at most 50 us | 7.91 us | 11.6 us, slow |
| regload_settle, VREF after the register loads code -1 (0.1 %) | at most 10 us | 2.36 us | 2.48 us, slow |
| rppd_thermal, rppd noise against 4kTR at 100 kHz | 0.95 to 1.05 | 1.000 | tt only |
| noise_1k, output noise density at 1 kHz | at most 500 nV/rtHz | 374 nV/rtHz | tt only |
| noise_band, output noise from 0.1 to 10 Hz | at most 50 uV rms | 27.6 uV rms | tt only |
| zout_dc, VREF's DC output impedance | at most 150 kOhm | 92.6 kOhm | 105.8 kOhm, fast |
| model_shipped, committed model file against the transistors, 338 points and 396 held-out points | at most 2 mV | 0.329 mV | tt only |
| model_startup, model and transistors disagree on VREF within 1 %, two ramps | at most 10 us | 0.35 us | tt only |
| model_brownout, the same through dips to 1.5 and 0.8 V | at most 10 us | 5.55 us | tt only |

The planted faults comp_on_supply (caught by psrr_10k) and trimreg_reset_code
(caught by logic_bench) were caught in that run. tree_inputs_swapped could
not be judged there, because model_agreement had no value (see above).

The register's flow runs the platform's density fill (`USE_FILL = 1`). With
it TopMetal1 and TopMetal2 meet their density rules, and the flow prints the
13 density markers that remain as density_violations, apart from
flow_violations: global and 800 um window density of Activ, GatPoly and
Metal1 to Metal5 (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k
to M5Fil.h/k). The stock fill places no Activ, GatPoly or Metal1 shapes, and
on Metal2 to Metal5 a 95 um block cannot reach 35 %. The chip's fill around
the soft block meets these rules, and `signoff/pending` keeps them under
flow_density.

The core's own configuration, `signoff/ninvref_core.toml`, signs off the
drawn core alone and ended SIGNOFF PASS in the same CI run: the kit's DRC
deck finds no error, LVS matches, ptat_current is within its 3.4 to 7.8 uA
on the extracted netlist, and the planted layout fault is caught. The cell is
95.6 by 142.9 um. Our own rule script finds no LU.b or wide-line spacing
fault in it.

The crossings of the specification's ranges (doc/crossings.rst), 100
mismatch samples of the trim (doc/mismatch100.rst) and the model sweeps
(doc/sweeps.rst) are run outside CI, with their misses recorded there.
`signoff/pending` lists what is not built or not met yet, with its reason.

## Use

```
make          # netlists the cells, draws the core, then runs every bench at tt and prints its figures
make check    # tests, our own layout rules, the start-up case, then signoff run on every configuration in signoff/
```

`make CORNER=slow` runs the benches at another corner, and
`make sim BENCH=loop CORNER=fast` runs one bench. `make layout` draws the core
into build/layout, `make check-rules` measures LU.b and the wide-line spacing
on it, and `make layout-png` redraws its picture. `make crossings`,
`make mismatch100` and `make sweeps` (the model over every code, temperature
and supply, doc/sweeps.rst) run the long sweeps that stay out of CI, as do
`make blocks` (the block benches under benches/blocks) and `make core-rc` (the
core's string metal from a resistive extraction, doc/design.rst).
`make flow` runs the trim register through the stock OpenROAD flow into
build/flow, `make model-params` rewrites the model's committed parameter file
from the model bench at tt, and `make plots SPEC=...` redraws the datasheet's
curves from a whole run's records.

## Tools

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`),
xschem, ngspice with the kit's OSDI models, Magic, a Python with KLayout's
module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`), Python 3 with pytest
and numpy, Icarus Verilog 13 and Verilator for the model and the trim
register, Yosys, OpenROAD with the stock flow under `$FLOW_HOME` (default
`/opt/orfs/flow`) and KLayout for the register's flow, and `signoff`, the
team's sign-off command. `make plots` also needs matplotlib. `signoff run signoff/ninvref.toml` judges every
row of the specification at every corner it names, the planted
faults and the locked limits, and `signoff run signoff/ninvref_core.toml`
judges the drawn core's DRC, LVS, extraction, its own row and the planted
layout fault. Its last line gives the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

`.ci/run` installs what the build uses and runs `make check`, which runs the
two configurations side by side and prints each one's time. The whole
clean-clone run on commit 6ca24ed, on an otherwise idle machine with 8 cores, took
3504 s for `make check`: 3329 s for `signoff/ninvref.toml` and 15 s for
`signoff/ninvref_core.toml`, against an aim of 30 minutes for `.ci/run`. In
the run on commit 907bb76 the startup bench with its 40 mismatch samples
(4300 core-seconds), the sequence rows (2060), the trim and tc benches (1870
and 1760) and the register's power-up bench (1200) took most of it, and
`signoff/pending` keeps the aim open under ci_time.

## Files

| folder | contents |
|---|---|
| cells | xschem schematics and symbols of the six drawn-as-schematic leaf cells |
| layout | the Magic script that draws ninvref_core |
| spice | the trim rail, the VDDD-good detector, the level shifter, the trim block and the top level, as SPICE |
| model | the real-number model of ninvref and its fitted parameters, generated by the model bench (doc/model.rst) |
| rtl | the trim register ninvref_trimreg |
| flow | the register's run through the stock OpenROAD flow and the reader of its reports |
| benches | one ngspice deck a bench, and the script that turns their records into figures |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configuration of the crossing corners, run outside CI |
| tools | generators of the core and mirror schematics, the mux tree, the symbols and the register's netlist, the layout rule script, and the pictures and tables of the datasheet |
| tests | measurement and rule tests, their cases and the planted faults |
| doc | datasheet and its plots, design, design review, design failures, crossings, 100 mismatch samples, the model and its sweeps, the core's picture |
