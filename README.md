# pufstacklna

pufstacklna is a hard-macro low-noise amplifier for the 3.1 to 10.6 GHz
ultra-wideband receiver of a wearable patch monitor, on IHP SG13G2. Two
npn13G2 stages share one collector current (current reuse): the lower stage
Q1 is emitter degenerated and closes a third-order Chebyshev band-pass input
ladder, and the upper stage Q2 is coupled to it through a series resonance
with a cap_cmim bypass holding the node between them at AC ground. A
shunt-peaked load and a common-base buffer Q3 deliver the current into the
50 ohm mixer input; Q3's emitter reaches its bias resistor through a coil,
and two floor devices keep Q3's collector feed on when its bias is low or
absent. An EN pin puts the amplifier to sleep at nanoamps and wakes it in
under 100 ns, for duty-cycled reception. A bias mirror with a 4-bit
sg13_hv current DAC sets all three stages from a 100 uA bench reference,
and a Python production procedure picks the trim code. The core is drawn
from the kit's KLayout PCells and every bench simulates it extracted.

## 1. Block diagram

```
 50 ohm  pad   L1  C1   M     Lg   B1              X          Cc3          RFOUT
 port --+--coil--||--+---coil---Q1 C--Lc1--+--Le2--E Q2 C--+---||---E Q3 C--||--+ 50 ohm
        |            |          E          |         B     |        |    Lc3
       60 fF    L2 || C2        Le        Cbyp     Ls2     Rpk+Lpk  Le3  to VC3F
                (L2 to VB1)            (to VSS    Ccpl    to RAIL  |    (rppd from RAIL,
                                        and RAIL)  from Q1 C       E3FEED  floor devices)
        IREF, TRIM[3:0] --> bias mirror and DAC --> VB1, VB2 (divider of RAIL), VB3
        EN --> sleep block: VDD --switch--> RAIL; IREF line and mirror off; wake-up pulse
```

The drawn core `lna_core` holds Q1, Q2, Q3, the floor devices, their
cap_cmim and rppd parts, the bias mirror, the DAC and the sleep block. RAIL
is VDD behind a switch that EN opens: the stack (through Lpk), Q3's feed,
the floor reference and the VB2 divider hang on it, so that asleep every
collector sits near its emitter. The ten coils, the ladder's two
capacitors and the pad stay outside it as bench models.

The top cell `lna` has the pins below; the core adds the coil and ladder
terminals and RAIL (datasheet section 7).

| Pin | Type | Function |
|---|---|---|
| RFIN | RF input | antenna side of the input ladder, behind the 60 fF pad |
| RFOUT | RF output | signal current into the mixer's 50 ohm input |
| VDD, VSS | supply, ground | 1.71 to 1.89 V |
| EN | input | high awake, low asleep; CMOS levels at VDD, driven at all times |
| IREF | input | 100 uA reference, removed by the system with EN low |
| TRIM0 to TRIM3 | input | trim code, TRIM3 most significant, held in both states of EN |

The blocks and their files are listed below.

| Block | File |
|---|---|
| Input ladder | circuit/match.sp |
| Current-reused stack | circuit/stack.sp |
| Common-base buffer and feed floor | circuit/buffer.sp |
| Bias mirror and trim DAC | circuit/bias.sp |
| Sleep mode: rail switch, bias off, wake-up pulse | circuit/sleep.sp |
| Drawn core | circuit/lna_core.sp, layout/lna_core.py |
| Top cell `lna` | circuit/lna.sp |
| Coil (Q of 10) and pad models | models/coil.sp, models/pad.sp |
| RF strap inductance (generated) | models/straps.sp, from models/straps.py |
| Trim procedure, measurements and model fit | pufstacklna/ |
| Behavioural model (Verilog-A) | models/lna.va |
| Own layout rules (LU.b, wide-line spacing) | pufstacklna/layout_rules.py |
| LEF abstract of the core (built, not committed) | pufstacklna/lef.py |
| Device tables | tables/, doc/hbt_tables.png |

## 2. Results

The figures below come from the CI run of `signoff run` on each
configuration in signoff/, in a fresh clone with an empty HOME
(2026-12-25), on the final core: the capacitance-only
extraction for every bench of signoff/pufstacklna.toml, with each RF strap's
inductance and each npn13G2 band's resistance from models/straps.sp, and
the extraction with wire resistance
(`rc`) for the core's own row. Each RF bench runs at the code that the trim
procedure picks for the corner (code 8; 9 at slow_cold and slow_hot);
power is taken at the nominal code 8. EN is high except in the sleep and
wake benches. The worst column is the worst of tt, slow_cold, slow_hot and
fast_cold; rows marked 1.89 V run at that supply at every corner. The wake rows come from
the CI run of a023911 (2026-12-26, SIGNOFF PASS for both configurations),
where the wake-up transients run as three benches, and the blocker rows
from the CI run of 3adac7f (2026-12-26, SIGNOFF OPEN: the three blocker
stress rows are open in signoff/pending, since the core has no clamps yet;
datasheet section 10); both runs gave every other row as below.

| Figure | Bench | Limit | tt | Worst corner |
|---|---|---|---|---|
| S21, least from 3.1 to 10.6 GHz | sparam | 8 dB or more | 12.51 dB | 11.36 dB, slow_hot |
| S11, greatest over the band | sparam | -7 dB or less | -7.92 dB | -7.41 dB, fast_cold |
| Noise figure, greatest over the band (.noise, 290 K source) | noise | 5 dB or less (stretch 4 dB) | 2.78 dB | 3.82 dB, slow_hot (stretch met) |
| Rollett k, least, 0.1 to 20 GHz, 16 codes | stability | more than 1 | 1.76 | 1.27, fast_cold |
| \|delta\|, greatest, 0.1 to 20 GHz, 16 codes | stability | less than 1 | 0.967 | 0.968, fast_cold |
| Gain change at -18 dBm, 6 GHz | compression | 1 dB or less | 0.07 dB | 0.10 dB, slow_cold |
| Largest npn13G2 VCE at 1.89 V: trimmed code, codes 0 and 15 with -18 dBm, IREF absent | vce | 1.5 V or less | 1.39 V | 1.43 V, fast_cold |
| Largest npn13G2 VCE over power-up at 1.89 V (project row) | function | 1.5 V or less | 1.39 V | 1.43 V, slow_hot |
| Largest forward VBC, -18 dBm (project row) | vce | 0.3 V or less | 0.07 V | 0.27 V, slow_cold |
| 6 GHz gain from power-up (function_tt, function) | function | 8 dB or more | 13.47 dB | 12.25 dB, slow_hot |
| Core current after power-up against the code sweep's (project row) | function | within 1% | +0.10% | +0.26%, slow_hot |
| Supply power at code 8, IREF included | function | 22 mW or less | 19.72 mW | (tt only) |
| Core current error after trim, 10 mismatch samples | trim | 5% or less | 2.08% | 2.19%, slow_cold |
| Largest DAC step, 10 mismatch samples | trim | 7% or less | 4.42% | 4.42%, tt |
| Untrimmed core current at code 8 over target (project rows) | trim | 0.80 to 1.35 | 0.95 to 1.04 | 0.92 to 1.05 |
| Model S21 at 6 GHz against the transistors, codes 4 and 12 (not fitted) | model | 1 dB or less | 0.120 dB | 0.190 dB, fast_cold |
| IIP3 at 4 GHz, two tones on the model | model | -10 dBm or more (stretch -5 dBm) | 2.70 dBm | -1.02 dBm, fast_cold (stretch met) |
| Sleep current, VDD and IREF pins, EN low, IREF removed (project rows) | sleep | 2 uA or less; 1 uA at tt | 2.5 nA | 7.3 nA, slow_hot |
| IREF pin's headroom below VDD, EN low, IREF flowing (project row) | sleep | 0 V or more | 1.67 V | 1.50 V, slow_hot |
| Largest npn13G2 VCE at 1.89 V asleep and through both EN edges (project row) | sleep | 1.5 V or less | 1.38 V | 1.41 V, slow_hot |
| Wake-up to the 6 GHz gain within 1 dB, codes 0 and trimmed, from a long sleep (project row) | wake | 100 ns or less | 44.0 ns | 58.3 ns, slow_hot |
| Wake-up as above, 10 us after EN fell (project row) | wake_slept | 100 ns or less | 43.8 ns | 58.3 ns, slow_hot |
| Core current 200 ns after EN against the code sweep's, long sleep (project row) | wake | within 1% | +0.04% | -0.36%, slow_cold |
| Core current as above, 10 us after EN fell (project row) | wake_slept | within 1% | +0.06% | -0.28%, slow_cold |
| First wake after power-up with EN low (project row) | wake_cold | 400 ns or less | 43.7 ns | 52.7 ns, slow_hot |
| Largest npn13G2 VCE under a 0 dBm blocker, 2.4 GHz, 1.89 V (project row) | blocker_stress | 1.5 V or less | 2.84 V | 3.23 V, fast_cold: not met, pending |
| Largest reverse VEB under a 0 dBm blocker (project row) | blocker_stress | 1.0 V or less | 1.63 V | 2.16 V, fast_cold: not met, pending |
| Lowest node to the substrate under a 0 dBm blocker, 3.1 GHz, code 0 (project row) | blocker_substrate | -0.3 V or more | -0.51 V | -0.56 V, fast_cold: not met, pending |
| 6 GHz gain within 1 dB after a 0 dBm blocker, 5.5 GHz, code 0 (project row) | blocker | 100 ns or less | 28.7 ns | 33.3 ns, slow_hot |
| Core gain at 6 GHz, code 8, `rc` extraction (lna_core) | core | 8 dB or more | 13.28 dB | 11.92 dB, slow_hot |

The datasheet, doc/datasheet.rst, gives every figure with its limit and
its run, the curves at each corner, the trim procedure, the layout and the
model.

The record of both extractions, doc/extraction.rst, ran every bench once
at the same four corners on the capacitance-only extraction (`c`) and on
the one with wire resistance (`rc`), outside CI (`make rc-record`,
2026-12-25), on the redrawn core before its sleep mode; it has not been run
again on the core with its sleep mode, where only the core's gain row runs
on `rc` (CI, above). The table below gives the rows that wire resistance moves
most, each as its worst figure on each extraction and its largest change.

| Figure | Limit | c | rc | Largest change, c to rc |
|---|---|---|---|---|
| S21, least from 3.1 to 10.6 GHz | 8 dB or more | 9.31 dB, slow_hot | 8.67 dB, slow_hot | -0.98 dB, slow_cold |
| S11, greatest over the band | -7 dB or less | -8.34 dB, fast_cold | -9.55 dB, fast_cold | -1.40 dB, slow_cold |
| Noise figure, greatest over the band | 5 dB or less | 4.12 dB, slow_hot | 4.44 dB, slow_hot | +0.31 dB, slow_hot |
| 6 GHz gain from power-up | 8 dB or more | 10.78 dB, slow_hot | 10.22 dB, slow_hot | -0.77 dB, slow_cold |
| Rollett k, least | more than 1 | 1.82, fast_cold | 2.63, fast_cold | +0.82, fast_cold |
| IIP3 at 4 GHz on the model | -10 dBm or more | -5.82 dBm, slow_hot | -4.93 dBm, slow_hot | +0.90 dB, slow_hot |
| Core current error after trim | 5% or less | 2.06% | 2.23% | 1.36 points, fast_cold |
| Untrimmed core current at code 8 over target | 0.80 to 1.35 | 0.938 to 1.160 | 0.927 to 1.146 | -0.013 |

In that record every row is met on both extractions. The stretch
noise-figure row missed on both at slow_hot; the IIP3 stretch row missed on
`c` and was met on `rc`. On the final core, with the bands' resistance of
the strap model in every bench, the sparam and noise benches alone were run
on `rc` at the four corners (extraction/rc.toml, outside CI, 2026-12-25,
on the core before its last layout fix, which narrowed two pieces of Metal5
by 0.04 um):
S21 least 11.78 dB at tt, 11.71 dB at slow_cold, 10.56 dB at slow_hot and
12.75 dB at fast_cold; S11 -8.20 dB at worst (fast_cold); noise figure
2.92, 2.77, 3.99 and 2.11 dB, so the stretch row of 4 dB holds on `rc` as
well, by 0.01 dB at slow_hot. S21, the noise figure and the trimmed current moved
by more than the 0.3 dB and 1% aimed for; doc/design_review.rst, finding
27, names the wires that cost them. The crossings of doc/crossings.rst were
run on the first drawn core, and only the new crossing at ff, 1.89 V and
85 C on the core with its sleep mode. The curves below come from `make
plots` (sparam and noise benches at the four corners, final core with its band resistors
and EN high, capacitance only, trimmed code, 2026-12-25).

![S21, S11, S22 and noise figure at the corners](doc/curves_corners.png)

## 3. Layout

The core is 490.0 by 278.3 um (0.136 mm2), drawn by layout/lna_core.py
from the kit's PCells and drawn for its currents as well as for LVS. VDD
and VSS run on TopMetal2 as two combs that never cross, with pins where
the currents enter (VDD at xrfeed and over the PMOS mirror, VSS at re3's
star, at the VB1 diodes' star beside E1's pad and over the DAC). Every
strap and via array that carries a branch current is drawn with that
current, and the script refuses one above the kit's density limits;
`make layout` prints them. The RF strip runs along the top edge in signal
order, each npn row's bands fed at their centres from TopMetal2 port pads
where the coils land, with the RF capacitors in a row under the devices
they serve. VB3's reference returns with re3 on one star point, the VB1
diodes with Q1's emitter return. The rail switch, three PMOS instances of
4400 um in all, stands under the VDD spine at the right edge, with the sleep
block's logic under it and EN's pin on Metal4 at the bottom edge; RAIL runs
on TopMetal2 over the switch and the supply row to its pad beside Q1's, and
the switch with its wiring carries the 10.7 mA of the core (strap table of
`make layout`).

`signoff run signoff/lna_core.toml` passes drc, lvs, lef (on the LEF
abstract that `make layout` writes from the GDS, build/gds/lna_core.lef,
never committed) and pex with wire resistance (`rc`), the core's gain at 6 GHz at code 8 (at least 8 dB) at
tt, slow_cold, slow_hot and fast_cold, and catches the planted layout fault
(tests/faults/mirror_finger_swap.patch) by LVS. Every other bench runs on
the capacitance-only extraction and carries each RF strap's inductance
from models/straps.sp, which models/straps.py writes from the drawn sizes,
and the resistance of each band that npn13G2 terminals touch, which no
extraction gives (signoff/pending, `npn_band_resistance`).
`make rc-record` runs every bench on both extractions and writes
doc/extraction.rst. The picture, with the TopMetal2 grid, comes from
`make layout-plot`.

![lna_core](doc/layout.png)

## 4. Commands

| Command | What it does |
|---|---|
| `make` | draws the core, runs every bench at the typical corner on it and prints the table of their rows; it fails on a missed row that signoff/pending does not hold open (tools/open_rows.awk) |
| `make test` | rebuilds the device tables, runs pytest, draws the core and measures its own layout rules, then `signoff run` on each configuration in signoff/, whole; this is what CI runs |
| `make layout` | build/gds/lna_core.gds from layout/lna_core.py, and its LEF abstract build/gds/lna_core.lef |
| `make rules` | LU.b and the wide-line spacing rules on the drawn core, by the project's own script |
| `make tables` | the npn13G2 and sg13_hv tables from ngspice |
| `make plots`, `make layout-plot` | doc/curves_corners.png and doc/layout.png |
| `make model` | build/models/lna.osdi from models/lna.va, by OpenVAF |
| `make model-fit`, `make two-tone`, `make trim-sweep` | the model bench at the four corners, then the model alone: S-parameters against the transistors, the two-tone sweep and the trim-code sweep, with records in build/sweeps and the plots doc/model_fit.png, doc/two_tone.png and doc/trim_sweep.png, outside CI |
| `make two-tone-transistors` | the transistors' own two-tone sweep at 4 GHz at tt and slow_cold (records/records.toml), outside CI |
| `make blocker-rating` | the staircase of blocker levels at four frequencies and the four CI corners (records/records.toml), build/blocker/rating.txt, outside CI |
| `make crossings` | every bench once at the six crossings of crossings/crossings.toml, outside CI |
| `make rc-record` | every bench at the four CI corners, with the trim rows' mismatch samples, on the `rc` extraction (extraction/rc.toml) and on the capacitance-only one, and doc/extraction.rst from both, outside CI; four to five hours on eight cores, and a stopped record keeps each bench it finished |

On a fresh machine `make` and `make test` set themselves up: the Makefile
makes a Python environment under build/venv with numpy, scipy,
scikit-rf, pytest, matplotlib and klayout from PyPI and the project's own
package. The machine must provide ngspice, OpenVAF, KLayout, Magic,
Netgen, signoff and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` checks
those tools, installs make from Debian where it is missing and calls
`make test`.

One whole `.ci/run` in a fresh clone with an empty HOME (2026-12-26), of
commit 3adac7f with the blocker benches, took 4858 s for `make test` on
8 cores; 550 pytest tests passed, lna_core was `SIGNOFF PASS`, and
pufstacklna `SIGNOFF OPEN`, with the three blocker stress rows the only
rows not met, each on signoff/pending, and its three planted faults
caught. Commits after it change records, signoff/pending's reasons and the
parser that the wake-up and recovery measurements share. The run before
it, of a023911, gave `SIGNOFF PASS` for both configurations in 3829 s.
`make` in a fresh clone with an empty HOME and no PDK_ROOT of commit
fdc0c55 took 24 minutes and met every row at tt but the three blocker
stress rows, which signoff/pending holds open.

## 5. Sign-off

The project needs `signoff`, which judges what the project has built: only
its last line `SIGNOFF PASS` is signed off. The locked corners and rows are
in signoff/pufstacklna.limits.toml, an exact copy of the lock, and the
project's benches and rows in signoff/pufstacklna.toml; the drawn core has
its own configuration, signoff/lna_core.toml. Every row or part that is not
met or not built yet stands in signoff/pending, which CI prints; while it
holds a row, the verdict of signoff/pufstacklna.toml is `SIGNOFF OPEN` at
best. It holds the three blocker stress rows (datasheet section 10), which the
core without clamps misses, and items of the project's own, which gate
nothing: `npn_band_resistance`, the resistance that Magic's extraction
gives no band touching an npn13G2, for which the strap model stands in;
`internal_straps`, the two straps inside the core that move S21 by more
than 0.05 dB and are not in the benches yet; and the blocker's clamps,
planted fault, rating record and absolute maximum ratings, not built yet. The stretch rows for the
noise figure (4 dB) and IIP3 (-5 dBm) are met at every corner, by 0.18 dB
and 4.0 dB at their worst.

Four planted faults, each a patch in tests/faults/ that signoff applies to
a copy, show that the rows catch the slips they guard. A gate coil Lg typed
7.0n for 0.70n fails `s11_max`; a degeneration coil Le2 typed 0.064n for
0.64n fails the model's `iip3`; Lpk returned to VDD instead of RAIL fails
`vce_sleep`, as Q2 then takes the whole supply asleep; a pair of PMOS
mirror fingers drawn on the wrong output fails LVS of the drawn core.
