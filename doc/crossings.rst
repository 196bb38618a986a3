=======================================
pufstacklna corner crossings
=======================================

1. Runs
=======

Outside CI, every bench runs once, without mismatch, at six corners where
the specification's ranges cross: fast transistors hot at the low supply,
slow ones cold at the high supply, passives against transistors, and fast
ones hot at the high supply, the worst for leakage and for VCE asleep. The
corners are defined in crossings/crossings.toml, which includes the
project's configuration, so the benches, rows and extracted core are the
ones CI judges. ``make crossings`` runs them.

The table below lists the six corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Bipolar
     - Passives
     - Supply
     - Temperature
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 1.71 V
     - 85 C
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - 1.89 V
     - -20 C
   * - slow_cold_fast_passives
     - ss
     - wcs
     - bcs
     - 1.71 V
     - -20 C
   * - fast_cold_slow_passives
     - ff
     - bcs
     - wcs
     - 1.89 V
     - -20 C
   * - slow_hot_fast_passives
     - ss
     - wcs
     - bcs
     - 1.71 V
     - 85 C
   * - fast_hot_high
     - ff
     - bcs
     - bcs
     - 1.89 V
     - 85 C

2. Results
==========

The figures below come from one ``make crossings`` run on 2026-12-24, on
the first drawn core (capacitance only), before the sleep mode; section 4
gives the sixth crossing, on the core with its sleep mode. Every
row held at every crossing, so no case was added. The VCE figures are at
1.89 V, as their rows are; the others at each corner's own supply. The trim
bench ran once at each corner without mismatch, so its rows, which hold 10
samples, are printed here and were not judged there.

The following table gives the figures of each crossing.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - fast_hot_low
     - slow_cold_high
     - slow_cold_fast_passives
     - fast_cold_slow_passives
     - slow_hot_fast_passives
   * - Trimmed code
     - 7
     - 8
     - 9
     - 7
     - 9
   * - S21 least, dB (8 or more)
     - 10.59
     - 12.23
     - 12.37
     - 12.78
     - 9.91
   * - S11 greatest, dB (-7 or less)
     - -9.62
     - -9.35
     - -9.06
     - -8.97
     - -10.12
   * - S22 greatest, dB (printed)
     - -0.71
     - -0.76
     - -0.78
     - -0.72
     - -0.76
   * - Noise figure greatest, dB (5 or less)
     - 3.31
     - 2.81
     - 2.60
     - 2.36
     - 3.84
   * - Rollett k least, 16 codes (more than 1)
     - 3.99
     - 4.13
     - 3.80
     - 4.42
     - 4.07
   * - \|delta\| greatest, 16 codes (less than 1)
     - 0.969
     - 0.967
     - 0.968
     - 0.966
     - 0.969
   * - Gain change at -18 dBm, dB (1 or less)
     - 0.06
     - 0.06
     - 0.07
     - 0.02
     - 0.00
   * - VCE greatest at 1.89 V, V (1.5 or less)
     - 1.34
     - 1.38
     - 1.40
     - 1.33
     - 1.41
   * - VCE greatest over power-up at 1.89 V, V (1.5 or less)
     - 1.33
     - 1.38
     - 1.39
     - 1.33
     - 1.41
   * - Forward VBC greatest, V (0.3 or less)
     - 0.00
     - 0.08
     - 0.24
     - 0.06
     - 0.07
   * - 6 GHz gain from power-up, dB (8 or more)
     - 11.71
     - 12.47
     - 12.84
     - 12.97
     - 11.13
   * - Start-up error, % (within 1)
     - -0.10
     - -0.69
     - -0.10
     - -0.38
     - -0.11
   * - Supply power at code 8, mW (22 at tt)
     - 19.30
     - 21.01
     - 18.35
     - 21.70
     - 18.23
   * - Trim error, % (5 or less)
     - 1.26
     - 1.04
     - 1.21
     - 0.35
     - 0.41
   * - Largest DAC step, % (7 or less)
     - 3.91
     - 3.93
     - 3.72
     - 4.07
     - 3.65
   * - Untrimmed current at code 8 over target
     - 1.026
     - 1.010
     - 0.975
     - 1.044
     - 0.969

The closest margins are S21 at slow_hot_fast_passives (1.9 dB), the forward
base-collector voltage at slow_cold_fast_passives (0.06 V) and Q3's VCE at
slow_hot_fast_passives with IREF absent (0.09 V).

3. Model bench
==============

The model bench was added after the run above. It ran once at the same five
crossings on 2026-12-24 (``signoff sim crossings/crossings.toml model``,
without mismatch, extracted core), and both of its rows held. The table
below gives its figures; IIP3 is the model's, at 4.0 and 4.1 GHz.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - fast_hot_low
     - slow_cold_high
     - slow_cold_fast_passives
     - fast_cold_slow_passives
     - slow_hot_fast_passives
   * - Model S21 error at 6 GHz, dB (1 or less)
     - 0.008
     - 0.010
     - 0.008
     - 0.013
     - 0.005
   * - IIP3, dBm (-10 or more)
     - -5.00
     - -0.03
     - 2.78
     - -1.89
     - -3.94
   * - IIP3 of the transistors at -30 dBm per tone, dBm (printed)
     - -4.92
     - 0.01
     - 2.81
     - -1.85
     - -3.86

The stretch row of -5 dBm for IIP3 misses at fast_hot_low by 0.005 dB, as
it does at slow_hot in CI.

4. Fast transistors hot at the high supply
==========================================

The crossing fast_hot_high (ff, best-case passives and bipolars, 1.89 V,
85 C) ran every bench once on 2026-12-25, without mismatch, on the core
with its sleep mode, extracted with capacitance only (``signoff sim
crossings/crossings.toml`` with the benches of ``make crossings`` and
``--corner fast_hot_high --samples 0``). The compression, vce and model
benches ran again after the fix of doc/failures.rst, section 6.7, and
their figures below are from that run. Every row held except the IIP3
stretch row. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - fast_hot_high
   * - Trimmed code
     - 7
   * - S21 least, dB (8 or more)
     - 11.07
   * - S11 greatest, dB (-7 or less)
     - -9.86
   * - Noise figure greatest, dB (5 or less)
     - 3.32
   * - Rollett k least, 16 codes (more than 1)
     - 2.08
   * - \|delta\| greatest, 16 codes (less than 1)
     - 0.970
   * - Gain change at -18 dBm, dB (1 or less)
     - 0.06
   * - VCE greatest at 1.89 V, V (1.5 or less)
     - 1.33
   * - VCE greatest over power-up at 1.89 V, V (1.5 or less)
     - 1.32
   * - Forward VBC greatest, V (0.3 or less)
     - -0.01
   * - 6 GHz gain from power-up, dB (8 or more)
     - 11.98
   * - Start-up error, % (within 1)
     - 0.25
   * - Supply power at code 8, mW (22 at tt)
     - 21.70
   * - Trim error, % (5 or less)
     - 0.56
   * - Largest DAC step, % (7 or less)
     - 3.95
   * - Untrimmed current at code 8 over target
     - 1.044
   * - Model S21 error at 6 GHz, codes 4 and 12, dB (1 or less)
     - 0.27
   * - IIP3 on the model, dBm (-10 or more; stretch -5)
     - -5.52
   * - Sleep current, IREF removed, nA (2000 or less)
     - 60.8
   * - IREF pin's headroom below VDD asleep, V (0 or more)
     - 1.75
   * - VCE greatest asleep and through EN's edges at 1.89 V, V (1.5 or
       less)
     - 1.32
   * - Wake-up, worst of four runs, ns (100 or less)
     - 45.7
   * - Deepest gain dip after EN, dB (printed)
     - -38.1
   * - Core current 200 ns after EN, % (within 1)
     - 0.29
   * - First wake after power-up with EN low, ns (400 or less)
     - 36.3

Leakage is highest here: the sleep current is 61 nA, against 7.3 nA at
slow_hot in CI and the 2 uA limit. The IIP3 stretch row misses by
0.52 dB, as it does in CI at slow_hot (-5.71 dBm).
