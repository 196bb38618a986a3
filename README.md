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

RESULTS_TABLE

## 3. Commands

| Command | What it does |
|---|---|
| `make` | runs every bench at the typical corner and prints their tables |
| `make test` | rebuilds the device tables, runs pytest, then `signoff run signoff/pufstacklna.toml` whole; this is what CI runs |
| `make tables` | the npn13G2 and sg13_hv tables from ngspice |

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
