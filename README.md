# pufstacklna

pufstacklna is a hard-macro low-noise amplifier for the 3.1 to 10.6 GHz
ultra-wideband receiver of a wearable patch monitor, on IHP SG13G2. Two
npn13G2 stages share one collector current (current reuse): the lower stage
Q1 is emitter degenerated and closes a third-order Chebyshev band-pass input
ladder, and the upper stage Q2 is coupled to it through a series resonance
with a cap_cmim bypass holding the node between them at AC ground. A
shunt-peaked load and a common-base buffer Q3 deliver the current into the
50 ohm mixer input. A bias mirror with a 4-bit sg13_hv current DAC sets all
three stages from a 100 uA bench reference, and a Python production
procedure picks the trim code.

## 1. Block diagram

```
 50 ohm  pad   L1  C1   M     Lg   B1              X          Cc3          RFOUT
 port --+--coil--||--+---coil---Q1 C--Lc1--+--Le2--E Q2 C--+---||---E Q3 C--||--+ 50 ohm
        |            |          E          |         B     |        B    Lc3
       60 fF    L2 || C2        Le        Cbyp     Ls2     Rpk+Lpk  VB3  to VC3F
                (L2 to VB1)                         Ccpl    to VDD        (rppd from VDD)
                                                    from Q1 C
        IREF, TRIM[3:0] --> bias mirror and DAC --> VB1, VB2, VB3
```

The drawn core `lna_core` holds Q1, Q2, Q3, their cap_cmim and rppd parts,
the bias mirror and the DAC. The coils, the ladder's two capacitors and the
pad stay outside it as bench models.

| Block | File |
|---|---|
| Input ladder | circuit/match.sp |
| Current-reused stack | circuit/stack.sp |
| Common-base buffer | circuit/buffer.sp |
| Bias mirror and trim DAC | circuit/bias.sp |
| Drawn core | circuit/lna_core.sp |
| Top cell `lna` | circuit/lna.sp |
| Coil (Q of 10) and pad models | models/coil.sp, models/pad.sp |
| Trim procedure and measurements | pufstacklna/ |
| Device tables | tables/, doc/hbt_tables.png |

## 2. Results at the typical corner

The figures below come from one CI run of `signoff run
signoff/pufstacklna.toml` (`.ci/run` in a clean clone, 2026-12-23), on the
schematic of `lna_core` with estimated wire loads: no layout is drawn yet.
Each RF bench runs at the code that the trim procedure picks for the corner
(code 9 at tt); power is taken at the nominal code 8. The worst column is
the worst of tt, slow_cold, slow_hot and fast_cold.

| Figure | Bench | Limit | tt | Worst corner |
|---|---|---|---|---|
| S21, least from 3.1 to 10.6 GHz | sparam | 8 dB or more | 10.69 dB | 9.10 dB, slow_hot |
| S21 at 3.1, 6 and 10.6 GHz | sparam | | 11.15, 11.11, 10.75 dB | |
| S11, greatest over the band | sparam | -7 dB or less | -9.55 dB | -8.15 dB, fast_cold |
| Noise figure, greatest over the band (.noise, 290 K source) | noise | 5 dB or less (stretch 4 dB) | 3.54 dB | 4.78 dB, slow_hot (stretch missed) |
| Rollett k, least, 0.1 to 20 GHz, 16 codes | stability | more than 1 | 12.3 | 10.96, slow_cold |
| \|delta\|, greatest, 0.1 to 20 GHz, 16 codes | stability | less than 1 | 0.967 | 0.968, fast_cold |
| Gain change at -18 dBm, 6 GHz | compression | 1 dB or less | 0.06 dB | 0.10 dB, fast_cold |
| Largest npn13G2 VCE at 1.89 V, -18 dBm | vce | 1.5 V or less | 1.20 V | 1.30 V, fast_cold |
| Largest forward VBC, -18 dBm (project row) | vce | 0.3 V or less | 0.05 V | 0.24 V, slow_cold |
| 6 GHz gain from power-up (function_tt, function) | function | 8 dB or more | 10.98 dB | 9.55 dB, slow_hot |
| Supply power at code 8, IREF included | function | 22 mW or less | 18.95 mW | (tt only) |
| Core current error after trim, 10 mismatch samples | trim | 5% or less | 1.61% | 1.88%, fast_cold |
| Largest DAC step, 10 mismatch samples | trim | 7% or less | 3.91% | 3.94%, fast_cold |
| Untrimmed core current at code 8 over target (project rows) | trim | 0.80 to 1.35 | 0.92 to 0.97 | 0.89 to 0.98 |
| Model S21 error, IIP3 (model) | model | 1 dB, -10 dBm | not built | |

The curves at tt below come from `make plots` (sparam and noise benches at
tt, schematic, trimmed code 9).

![S21, S11 and noise figure at tt](doc/curves_tt.png)

The whole CI run took 162 s of wall time on 8 cores for `make test`, of
which `signoff run` took 155 s; the installs before it are not counted.

## 3. Commands

| Command | What it does |
|---|---|
| `make` | runs every bench at the typical corner and prints their tables |
| `make test` | rebuilds the device tables, runs pytest, then `signoff run signoff/pufstacklna.toml` whole; this is what CI runs |
| `make tables` | the npn13G2 and sg13_hv tables from ngspice |
| `make plots` | doc/curves_tt.png from the sparam and noise benches at tt |

`.ci/run` installs what the project uses (make from Debian, numpy, pytest
and matplotlib from PyPI into a virtual environment of its own) and calls
`make test`.

## 4. Sign-off

The project needs `signoff`, which judges what the project has built: only
its last line `SIGNOFF PASS` is signed off. The locked corners and rows are
in signoff/pufstacklna.limits.toml, an exact copy of the lock, and the
project's benches and rows in signoff/pufstacklna.toml. Every row or part
that is not met or not built yet stands in signoff/pending, which CI prints;
while it holds a row, the verdict is `SIGNOFF OPEN` at best.
