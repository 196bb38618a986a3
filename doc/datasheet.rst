=======================================
pufstacklna datasheet
=======================================

1. Description
==============

pufstacklna is a hard-macro low-noise amplifier for the 3.1 to 10.6 GHz
ultra-wideband receiver of a wearable patch monitor, on IHP SG13G2. Two
npn13G2 common-emitter stages share one collector current. The lower stage
Q1 is emitter degenerated and closes a third-order Chebyshev band-pass
input ladder; the upper stage Q2 takes Q1's output through a series
resonance, with a cap_cmim bypass holding the node X between them at AC
ground, and drives a shunt-peaked load. A common-base buffer Q3 carries the
signal current into the 50 ohm input of the mixer that follows. A bias
mirror with a 4-bit binary-weighted sg13_hv current DAC sets all three
stages from a 100 uA reference, and a Python production procedure picks
the trim code that brings the core current to 10.9 mA.

The block diagram below shows the signal path and the bias.

::

   50 ohm  pad   L1  C1   M     Lg   B1              X          Cc3          RFOUT
   port --+--coil--||--+---coil---Q1 C--Lc1--+--Le2--E Q2 C--+---||---E Q3 C--||--+ 50 ohm
          |            |          E          |         B     |        |    Lc3
         60 fF    L2 || C2        Le        Cbyp     Ls2     Rpk+Lpk  Le3  to VC3F
                  (L2 to VB1)            (to VSS    Ccpl    to RAIL  |    (rppd from RAIL,
                                          and RAIL)  from Q1 C       E3FEED  floor devices)
          IREF, TRIM[3:0] --> bias mirror and DAC --> VB1, VB2 (divider of RAIL), VB3
          EN --> sleep block: VDD --switch--> RAIL; IREF line and mirror off; wake-up pulse

The drawn core ``lna_core`` holds Q1, Q2, Q3, Q3's two floor devices, their
cap_cmim and rppd parts, the bias mirror, the DAC and the sleep block
(section 9). The eight coils (Q of 10), the two ladder capacitors and the
pad are outside the core.

2. Pins
=======

The top cell ``lna`` has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Type
     - Function
   * - RFIN
     - RF input
     - Antenna side of the input ladder, behind the 60 fF pad; no DC on it
   * - RFOUT
     - RF output
     - Signal current into the mixer's 50 ohm input; DC blocked inside
   * - VDD
     - supply
     - 1.71 to 1.89 V
   * - VSS
     - ground
     - Substrate and signal ground
   * - IREF
     - input
     - 100 uA reference current into the pin
   * - TRIM0 to TRIM3
     - input
     - Trim code, binary, TRIM3 most significant, CMOS levels at VDD; the
       code is held in both states of EN
   * - EN
     - input
     - High: awake. Low: asleep (section 9). CMOS levels at VDD, driven at
       all times; there is no pull inside

3. Operating conditions
=======================

Every figure of this datasheet is taken in the conditions below, which the
benches set up (benches/fixture.sp).

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Condition
     - Value
   * - Supply
     - 1.71 to 1.89 V, through 0.5 ohm and 1 nH of bond wire
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 100 uA from a source with 1 Mohm in parallel, returned to the supply;
       removed with EN low in the sleep and wake-up benches
   * - Trim code
     - The code that the production procedure picks (section 6); supply
       power at code 8
   * - Ground return
     - The IP's VSS reaches the board ground through 0.1 ohm and 0.1 nH; the
       pad and the load return on the chip side
   * - Source
     - 50 ohm port through the 60 fF pad model
   * - Load
     - 50 ohm, standing in for the mixer's input, returned to VSS
   * - Trim pins and EN
     - 0 V or VDD through 1 kohm with 100 ps edges; EN high except in the
       sleep and wake-up benches

The output is a current output. S22 lies near -1 dB over the band, so the
mixer's input must itself be the 50 ohm termination that the gain figures
assume; a higher input impedance raises the voltage gain and the swing at
Q3's collector, which the 1.5 V limit on VCE was checked for only with
50 ohm.

4. Electrical characteristics
=============================

The table below gives each figure at the four CI corners: tt (1.8 V,
27 C), slow_cold and slow_hot (ss with worst-case passives and bipolars,
1.71 V, -20 and 85 C) and fast_cold (ff with best-case passives and
bipolars, 1.89 V, -20 C). Every figure comes from the CI run of
``signoff run`` on each configuration in signoff/ in a fresh clone
(2026-12-25), on the final core, EN high, with every RF strap's
inductance and every npn13G2 band's resistance in the benches (section 7):
the capacitance-only extraction for signoff/pufstacklna.toml and the
extraction with wire resistance (``rc``) for the core's own row of
signoff/lna_core.toml. Each RF figure is taken at the code that the trim
procedure picks at the corner (8; 9 at slow_cold and slow_hot). Both
stretch rows are met at every corner: the noise figure by 0.18 dB at
slow_hot and the IIP3 by 4.0 dB at fast_cold. Trim figures are the worst of 10 mismatch samples per
corner. The source column says whether a figure comes from the extracted
core or from the model; the same rows on both extractions, for the core
before its sleep mode, are in doc/extraction.rst.

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 8 8 8 8 10 10

   * - Parameter
     - Condition
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Source
     - Bench
   * - S21, least (dB)
     - 3.1 to 10.6 GHz
     - 8 dB min
     - 12.51
     - 12.47
     - 11.36
     - 13.42
     - extracted
     - sparam
   * - S21 at 6 GHz (dB)
     - trimmed code
     - none
     - 13.72
     - 13.99
     - 12.54
     - 14.73
     - extracted
     - sparam
   * - S11, greatest (dB)
     - 3.1 to 10.6 GHz
     - -7 dB max
     - -7.92
     - -7.45
     - -8.13
     - -7.41
     - extracted
     - sparam
   * - S22, greatest (dB)
     - 3.1 to 10.6 GHz
     - none
     - -0.64
     - -0.67
     - -0.66
     - -0.63
     - extracted
     - sparam
   * - Noise figure, greatest (dB)
     - 3.1 to 10.6 GHz, .noise, 290 K source
     - 5 dB max (stretch 4 dB)
     - 2.78
     - 2.64
     - 3.82
     - 2.00
     - extracted
     - noise
   * - Rollett k, least
     - 0.1 to 20 GHz, 16 codes
     - above 1
     - 1.76
     - 2.31
     - 2.13
     - 1.27
     - extracted
     - stability
   * - abs(delta), greatest
     - 0.1 to 20 GHz, 16 codes
     - below 1
     - 0.967
     - 0.965
     - 0.966
     - 0.968
     - extracted
     - stability
   * - Gain change (dB)
     - 6 GHz, -18 dBm against -40 dBm
     - 1 dB max
     - 0.071
     - 0.100
     - 0.057
     - 0.094
     - extracted
     - compression
   * - IIP3 (dBm)
     - 4.0 and 4.1 GHz, two tones
     - -10 dBm min (stretch -5 dBm)
     - 2.70
     - -0.40
     - -0.24
     - -1.02
     - model
     - model
   * - Model S21 error (dB)
     - 6 GHz, codes 4 and 12 (not fitted), worst
     - 1 dB max
     - 0.120
     - 0.055
     - 0.079
     - 0.190
     - model, extracted
     - model
   * - Model S21 error at the fitted code (dB)
     - 6 GHz, trimmed code
     - none
     - 0.022
     - 0.004
     - 0.006
     - 0.017
     - model, extracted
     - model
   * - Model gain change (dB)
     - 6 GHz, -18 dBm against -40 dBm
     - none
     - 0.04
     - 0.07
     - 0.06
     - 0.12
     - model
     - model
   * - Supply power (mW)
     - code 8, IREF included
     - 22 mW max at tt
     - 19.72
     - 18.36
     - 18.14
     - 20.86
     - extracted
     - function
   * - Gain from power-up (dB)
     - 6 GHz, trimmed code
     - 8 dB min
     - 13.47
     - 13.73
     - 12.25
     - 14.49
     - extracted
     - function
   * - Core current error after trim (%)
     - 10 mismatch samples
     - 5% max
     - 2.08
     - 2.19
     - 1.73
     - 1.68
     - extracted
     - trim
   * - DAC step, largest (%)
     - 10 mismatch samples
     - 7% max
     - 4.42
     - 4.40
     - 4.30
     - 4.28
     - extracted
     - trim
   * - VCE of any npn13G2, greatest (V)
     - 1.89 V; trimmed code, codes 0 and 15, IREF absent
     - 1.5 V max
     - 1.39
     - 1.41
     - 1.43
     - 1.43
     - extracted
     - vce
   * - Forward VBC, greatest (V)
     - -18 dBm at 6 GHz
     - 0.3 V max (project)
     - 0.07
     - 0.27
     - 0.13
     - 0.06
     - extracted
     - vce
   * - Core gain at 6 GHz (dB)
     - code 8, core in its top cell
     - 8 dB min (core)
     - 13.28
     - 13.40
     - 11.92
     - 14.30
     - extracted rc
     - core

Both stretch rows are met at every corner: the noise figure at worst
3.82 dB at slow_hot against 4 dB, and IIP3 at worst -1.02 dBm at
fast_cold against -5 dBm. The untrimmed
core current at code 8 lies between 0.92 and 1.05 of its 10.9 mA target
over the 40 samples, so every part reaches the target within the DAC's
range. The crossings of doc/crossings.rst were run on the first drawn
core, and only the crossing at ff, 1.89 V and 85 C on the core with its
sleep mode (doc/crossings.rst, section 4).

The same rows with wire resistance in the extracted core are in
doc/extraction.rst, from ``make rc-record`` (2026-12-25, outside CI), which
ran every bench at the four corners on both extractions of the redrawn
core before its sleep mode; it has not been run on the core with its sleep
mode. Every row was met there too. The table below gives the worst figures of the rows that wire
resistance moves most.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Capacitance only
     - With wire resistance
   * - S21, least (dB)
     - 9.31, slow_hot
     - 8.67, slow_hot
   * - S11, greatest (dB)
     - -8.34, fast_cold
     - -9.55, fast_cold
   * - Noise figure, greatest (dB)
     - 4.12, slow_hot
     - 4.44, slow_hot
   * - 6 GHz gain from power-up (dB)
     - 10.78, slow_hot
     - 10.22, slow_hot
   * - IIP3 at 4 GHz on the model (dBm)
     - -5.82, slow_hot
     - -4.93, slow_hot
   * - Core current error after trim (%)
     - 2.06
     - 2.23

S21 falls by 0.64 to 0.98 dB and the noise figure rises by 0.23 to
0.31 dB; the design review (doc/design_review.rst, finding 27) names the
wires that cost them.

On the final core the sparam and noise benches alone were run on ``rc``
(extraction/rc.toml, outside CI, 2026-12-25), with the band resistors of
the strap model in place; the whole record of both extractions has not
been run on it. The table below gives their figures at the trimmed code.

.. list-table::
   :header-rows: 1

   * - Figure, ``rc``
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - S21, least (dB)
     - 11.78
     - 11.71
     - 10.56
     - 12.75
   * - S11, greatest (dB)
     - -8.74
     - -8.27
     - -8.81
     - -8.20
   * - Noise figure, greatest (dB)
     - 2.92
     - 2.77
     - 3.99
     - 2.11

Against ``c`` S21 least falls by 0.67 to 0.80 dB, S11 improves by 0.68 to
0.82 dB and the noise figure rises by 0.11 to 0.17 dB. These runs used the
core as drawn before its last layout fix, which narrowed two pieces of
Metal5 by 0.04 um (doc/failures.rst, section 7.9). Both the 9 dB aimed
for in S21 least and the stretch noise figure of 4 dB hold on ``rc`` at
every corner, the noise figure by 0.01 dB at slow_hot.

5. Curves
=========

The curves below show S21, S11, S22 and the noise figure over the band at
the four CI corners, each at the code that the trim procedure picks. They
come from ``make plots`` on 2026-12-25: the sparam and noise benches on
the final extracted core (capacitance only, band resistors of the strap
model in place), EN high.

.. image:: curves_corners.png

The trim sweep, the two-tone sweeps and the model fit below are runs on
the core of 2026-12-24, before the sleep mode and the retuning for the
stretch rows. Section 4 gives the final core's rows, and its iip3 row
supersedes their intercepts at 4 GHz.

The trim sweep below gives S21 at 6 GHz and the core current at each of the
16 codes on the model, whose card the model bench fitted at each corner;
the circles mark the fitted codes (``make trim-sweep`` on 2026-12-24,
record in build/sweeps).

.. image:: trim_sweep.png

The two-tone sweep below runs two tones 100 MHz apart on the model at
4 GHz and at the band's edges, from -40 to 0 dBm per tone; the intercepts
come from the slope-1 and slope-3 lines fitted from -40 to -25 dBm
(``make two-tone`` on 2026-12-24).

.. image:: two_tone.png

The intercepts of the model's sweep, the worse of the lower and upper
products, are given in the table below in dBm.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16

   * - Corner
     - 3.1 and 3.2 GHz
     - 4.0 and 4.1 GHz
     - 10.5 and 10.6 GHz
   * - tt
     - -2.13
     - -2.40
     - 1.38
   * - slow_cold
     - -0.29
     - -0.46
     - 2.62
   * - slow_hot
     - -5.58
     - -5.10
     - -3.23
   * - fast_cold
     - 2.10
     - 1.20
     - 6.78

The transistors' own two-tone sweep at 4.0 and 4.1 GHz on the extracted
core, outside CI (``make two-tone-transistors`` on 2026-12-24), checks the
model's cubic term; the table below sets it beside the model over the same
powers and beside the model bench's single point at -30 dBm, in dBm.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22

   * - Corner
     - Transistors, swept
     - Model, swept
     - Model bench (row ``iip3``)
   * - tt
     - -2.18
     - -2.42
     - -2.41
   * - slow_cold
     - -0.22
     - -0.45
     - -0.44

On the final core the transistors' third-order products already leave
the slope-3 line below -22.5 dBm per tone; section 8 says where the
model's products hold.

The model against the transistors over 1 to 14 GHz is shown below
(``make model-fit`` on 2026-12-24); from 3.1 to 10.6 GHz the two differ by
0.026 dB at most in S21, 0.030 dB in S11 and 0.038 dB in S22.

.. image:: model_fit.png

6. Trim procedure
=================

The DAC holds 17 fixed units of IREF/52 and a binary set of 1, 2, 4 and 8
units, so each code step adds one unit: codes 0 and 15 hold 17 and 32
units against 25 at code 8. The core current spans less than that ratio,
because branches that do not scale with the code (the VB2 divider, the
floor devices' reference, base currents) add to every reading. The trim
bench prints the largest step, not the span: the largest of 10 mismatch
samples is 4.28 to 4.42% of the target at the four corners (section 4).
Production measures the VDD pin current with the part idle at each of the
16 codes, IREF excluded, and hands the readings to the procedure:

::

   python3 -m pufstacklna.trim readings.txt [--target 0.0109]

The file holds one ``CODE CURRENT`` line per code, in amperes. The
procedure prints the code whose current is nearest the target and exits 0.
It exits 2, and gives no code, on a missing, duplicated, non-finite,
non-positive or unreadable reading, on readings that do not rise with the
code or whose lowest code cannot come from 17 fixed units, and on a part
that no code brings within 5% of the target. The code is then written to
the trim pins, or to the fuses or register that drive them.

The trim bench runs the same procedure on each mismatch sample, at each
corner, on the extracted core: it measures the 16 codes in one transient,
checks every reading, and reports the error at the chosen code and the
largest step.

7. Layout
=========

The core is 490.0 by 278.3 um (0.136 mm2), drawn by layout/lna_core.py
from the kit's PCells. The RF strip runs along the top edge in signal
order: Q1's six instances with the two VB1 reference diodes at the row's
centre, Q2, Q3, the two floor devices, re3, and VB3's reference on one
star point with re3. The RF capacitors lie in a row under the devices they
serve, the supply row (VDD and VC3F decoupling) under them, the bias
capacitors under that, and the bias strip (DAC and PMOS mirror) at the
bottom. xrfeed stands in a column at the right edge beside the VDD spine,
with the rail switch below it and the sleep block's logic under the
switch; the follower that holds X during the wake-up pulse sits beside
X's bypass capacitors.

Each band of an npn row is fed at its centre from a port pad on TopMetal2,
where the coil lands, so that no band carries more than half its row's
current. The emitter bands are Metal4 under Metal5, 1.5 um wide and clear
of the collector and base bars (doc/failures.rst, section 4.5); the
collector bands are 3 um of Metal3. VDD and VSS run on TopMetal2 as two
combs that never cross: VSS down the left edge, over the DAC and over the
RF row to re3's star, VDD down the right edge, over the PMOS mirror and
over the supply row. The pins lie where the currents enter: VDD at xrfeed
and over the mirror, VSS at the VB1 diodes' star beside E1's pad, at re3's
star and over the DAC. Every strap and via array that carries a branch
current is drawn with that current, and the script refuses one that
exceeds the kit's density limits (Metal1 1 mA/um, Metal2 to Metal5
2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um; 0.4 mA a Via1 to Via4
cut, 1.4 mA a TopVia1 and 10 mA a TopVia2 cut). ``make layout`` prints the
straps with their widths, currents and limits.

The table below gives the branches that carry the core's currents and how
they are drawn (layout/lna_core.py).

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Branch
     - Current
     - Drawn as
   * - VDD to xrfeed to VC3F
     - 4.8 mA
     - TopMetal2 straps of 23 and 25.5 um; each rppd head into a stack of
       144 cuts a level, 12 TopVia1 and 3 TopVia2; VC3F on 5 um TopMetal1
       to the floor devices and the VC3F pad
   * - E3FEED through re3 to VSS
     - 4.8 mA
     - 36 Via1 cuts into re3's upper head; its lower head through 54 cuts
       onto a 4 um Metal2 star shared with xemitter3, then 40 cuts a level,
       6 TopVia1 and 2 TopVia2 to the VSS grid
   * - PK through rpk into Q2's collector band
     - 5.5 mA
     - a 24 um pad over rpk's head, 144 cuts a level, 40 TopVia1 and 10
       TopVia2; 174 Via1 cuts into the 3 um collector band, which is doubled
       on Metal4 and Metal5 between Cc3's tabs
   * - Q1's emitters to E1, Q2's to E2
     - 5.5 mA
     - Metal4 and Metal5 bands of 1.5 um each, fed at the centre (2.75 mA
       a half), Via4 arrays over every device; a Metal5 patch under the pad
       rises through 48 TopVia1 to a TopMetal1 plate and 16 TopVia2, and
       E1's strap to xcbe through 56 TopVia1 more
   * - Q3's collectors from C3, Q1's from C1
     - 4.8, 5.5 mA
     - 3 um Metal3 bands fed from a 5 um TopMetal1 tab through 60 cuts, 15
       TopVia1 and 16 TopVia2
   * - Q3's input from Cc3
     - RF
     - Metal5 5 um along the channel and 14 um up to Q3's emitter plate
       at its centre, with no metal above it beside xcout's plate: each fF
       from C3 to E3 costs Rollett k at 20 GHz (about 0.28 a fF at fast_cold)
   * - X's pad to Cbyp's two plates
     - RF
     - a strap of Metal2 to Metal5 in the channel, its upper metals kept
       from under B1, E1, C1 and CP, to 9 um TopMetal1 tabs at the plates'
       near ends through 40 TopVia1 each; 28 TopVia1 and 9 TopVia2 at the
       pad; xcbypa's return to the VSS grid through 160 TopVia1 and 24
       TopVia2
   * - VB1 diodes to VSS
     - 0.22 mA
     - their own Metal1 and stack to the VSS pin beside E1's pad, with Q1's
       emitter return
   * - VDD through the rail switch to RAIL
     - 10.7 mA
     - three pmosHV instances of 36 and 37 fingers of 40 um under the VDD
       spine, each strip doubled on Metal2, sources and drains on 19.7 um
       of Metal3 and eight stacks a side to TopMetal2; RAIL on TopMetal2
       over the switch and over the supply row (18 to 25.5 um), and on to
       its pad on Metal5 and TopMetal1. Extracted with resistance, the
       wires from VDD's grid through the switch to RAIL's capacitors add
       0.3 ohm to the switch's 2.5 ohm

The core passes the kit's DRC and LVS, and the project's own LU.b and
wide-line rules (``make rules``). Its analog configuration,
signoff/lna_core.toml, extracts it with wire resistance as well as
capacitance and holds the core's gain at 6 GHz at code 8 to 8 dB at the
four CI corners (section 4); every other bench simulates the
capacitance-only extraction. The core's ports are those of
circuit/lna_core.sp: VDD, VSS, EN, IREF, TRIM0 to TRIM3, RAIL, and the coil
and ladder terminals VB1, B1, E1, C1, X, CP, B2, E2, PK, C3, VC3F, E3,
E3FEED and RFOUT. No extraction here gives inductance, so every bench carries each
RF strap's partial inductance from its drawn length and width as a bench
model, models/straps.sp, written by models/straps.py; each coil is drawn as
its tuned value less its straps. Every placed strap is under 10% of its
coil (the largest, E1's band, is 3.4% of Le). Magic gives no resistance
to the wires that touch an npn13G2, so the same model carries each such
band's resistance beside its inductance, from its drawn layers and widths
and the kit's sheet resistance, weighted by the square of the current that
its devices draw along it: 0.46 ohm in Q1's base band, 0.05 ohm in each
stack emitter band (TopMetal1 over Metal5 over Metal4), 0.19 ohm in Q1's
collector band, 0.26 ohm in Q2's base band, 0.37 and 0.24 ohm in Q3's
collector and emitter bands. The straps inside the core between two
devices are not in the benches; one schematic run with each in place moved
S21 least by 0.11 dB for Cc3's feed to Q3 and 0.08 dB for Q2's collector
band, and by 0.02 dB or less for the others (signoff/pending,
``internal_straps``). The picture comes from ``make layout-plot``.

``make layout`` also writes the core's LEF abstract,
build/gds/lna_core.lef, from the built GDS (pufstacklna/lef.py): the cell's
size, 490.0 by 278.3 um, each pin on its own net's metal where its label
is, and every other metal under OBS; signoff's lef check passes on it. The
table below gives the pins of that LEF, in um from the cell's lower left
corner; the supplies are the TopMetal2 combs of the grid.

.. list-table::
   :header-rows: 1
   :widths: 30 14 40

   * - Pin
     - Layer
     - Extent
   * - VDD
     - TopMetal2
     - right spine and the straps over the PMOS mirror, (255.9, 1.05) to
       (490.0, 146.3)
   * - VSS
     - TopMetal2
     - left spine and the RF row's comb, (0.0, 2.0) to (446.0, 261.6)
   * - EN
     - Metal4
     - (451.8, 0.0) to (452.2, 13.8), bottom edge
   * - IREF, TRIM3, TRIM2, TRIM1, TRIM0
     - Metal4
     - 0.4 um wide at x 247.7, 248.7, 249.7, 250.7 and 251.7, from the
       bottom edge up to y 21.6 to 26.8
   * - VB1
     - TopMetal2
     - (42.5, 85.5) to (208.5, 93.5)
   * - B1, E1, C1, X, CP
     - TopMetal2
     - pads of 8 um (X 5 um) along the top edge from x 70 to 125
   * - RAIL
     - TopMetal2
     - (163.8, 265.5) to (171.8, 273.5), where Lpk returns
   * - B2, E2, PK
     - TopMetal2
     - pads from x 223.7 to 254.0 on the top edge
   * - E3, C3, RFOUT, VC3F, E3FEED
     - TopMetal2
     - pads from x 343 to 426 on the top edge

.. image:: layout.png

8. Model
========

models/lna.va is a Verilog-A model of the amplifier between its two 50 ohm
ports, compiled by OpenVAF (``make model`` writes build/models/lna.osdi). It
is unilateral: the input admittance Y11, the forward admittance Y21 and the
output admittance Y22 are each a constant, a capacitance and five
second-order sections, fitted by vector fitting to the transistors'
S-parameters from 1.5 to 14 GHz and held within 2% from 3.1 to 10.6 GHz.
The input and output admittances must stay stable when closed by 50 ohm;
where a fit over 1.5 to 14 GHz does not, the fit drops its capacitance
term and widens its range, up to 0.1 to 20 GHz.
A cubic term compresses the voltage that drives Y21, the trim code sets
the supply current and scales Y21 by a power of the core current, and an
input-referred noise voltage follows the noise figure that .noise gives.
The reference plane is the bench's port, so the model includes the pad and
the ground return.

The model bench (benches/model.py) fits every parameter at each corner from
the extracted core: the idle current at the 16 codes and the code that the
trim procedure picks, the S-parameters at that code from 0.1 to 20 GHz,
S21 at 6 GHz at codes 0 and 15, .noise over the band, and a two-tone run
at 4.0 and 4.1 GHz with -30 dBm in each tone, from which the cubic term
takes the transistors' third-order intercept. It writes the card
lna_model.inc into its run folder, runs the model's S21 at 6 GHz, its
.noise and its two-tone at the same tones, and prints ``iip3``. The row
``model_s21`` compares the model with the transistors where the fit did
not look: S21 at 6 GHz at codes 4 and 12, worst of the two (the fit uses
the trimmed code and codes 0 and 15, and the bench stops if a held-out
code is one of them). The bench also prints the fitted point's residual
(``s21_fit_error_db``) and the model's own gain change at -18 dBm at
6 GHz, measured as the compression bench measures the transistors
(``model_gain_change_db``, 0.12 to 0.25 dB against the transistors' 0.007
to 0.062 dB: the cubic term, taken from the 4 GHz two-tone, compresses the
fundamental more than the transistors do). A bench run at
one corner takes 47 to 61 s of CPU. To use the model in a deck:

::

   .include lna_model.inc
   nlna rfin rfout vdd 0 lna_model
   .control
   pre_osdi build/models/lna.osdi
   .endc

The card's ``code`` parameter sets the trim code; ``code_fit`` is the code
it was fitted at. The model holds from about 1.5 to 14 GHz, where it was
fitted. Its cubic term has no saturation, and on the final core the
transistors' third-order products already leave the slope-3 line below
-22.5 dBm per tone, so the model's third-order products hold only at and
below the -30 dBm per tone at which its cubic term is fitted. Its noise,
input and output admittances and cubic term are those of the fitted code
at every code.

9. Sleep mode
=============

9.1 Function
------------

EN high wakes the amplifier; EN low puts it to sleep for duty-cycled
reception. EN is a CMOS input at VDD with no pull inside; it must be
driven at all times. Asleep, a PMOS switch of 4400 um (xrail) opens between VDD and
RAIL, and an NMOS pulls RAIL to VSS. RAIL carries every branch of the signal
path: the stack through Lpk, Q3's feed through xrfeed, the floor reference
and the VB2 divider; with no current, each collector then sits near its
emitter. The IREF line is pulled to VSS, which turns off the DAC and its
input diode, and the PMOS mirror's gate SUM is pulled to VDD, which turns
off the mirror and lets VB1 and VB3 discharge through their reference
diodes. No device sits in series with Q1's base or emitter, and the trim
pins keep their code in both states. The switches and inverters are
sg13_hv devices in circuit/sleep.sp; there is no synthesised logic. Awake,
the switch drops 26 mV with 10.7 mA of core current at slow_hot on the
schematic, and every row of section 4 holds with EN high.

The system removes IREF with EN low and restores it with EN high. A
reference left flowing asleep runs into the IREF line's pull-down, so the
pin stays within the supply: it reads 0.09 to 0.21 V at the CI corners,
and the part draws the reference's 100 uA (section 9.3).

9.2 Waking
----------

As EN rises, RAIL comes up in about 5 ns (schematic, tt); one of X's two
bypass capacitors and VB2's capacitor return to RAIL, so that X follows it
at half its step and VB2 at all of it. A capacitor of 3.5 pF, driven from
an inverter, kicks SUM down by charge to near its level, and the DAC takes
it the rest of the way. A pulse of about 45 ns (EN high and EN delayed by an rppd and a
cap_cmim still low) charges VB1 and VB3 from VDD through rppd resistors.
While it lasts, ten more diodes sit on VB1 and VB3 is held at one VBE, so
that Q1 comes on below its current and reaches it from the mirror after
the pulse, and a follower from VB2 holds X until Q2's base has caught up.
Wake-up is read from the EN-low operating point, the limit of a long sleep,
and 10 us after EN fell, at code 0 and at the trimmed code; the first wake
after a power-up with EN low has its own row. Sleeps between 10 us and the
operating point, and sleeps shorter than 10 us, were not run.

9.3 Figures
-----------

The table below gives the sleep mode's figures from the CI run of
``signoff run signoff/pufstacklna.toml`` in a fresh clone (2026-12-25),
on the capacitance-only extraction; SUM sat at VDD at EN's edge in every
run. The trimmed code is 8, 9 at slow_cold and slow_hot. The
greatest VCE through EN's edges is that of the awake state (Q3 and the
floor devices); asleep every npn13G2 sees 0.17 V or less. The crossing at
ff, 1.89 V and 85 C, the worst for leakage, ran outside CI
(doc/crossings.rst, section 4). The sleep currents, the IREF figures and
the two VCE rows come from the CI run of the final core on 2026-12-25; the
wake-up rows from its CI run on 2026-12-26, where the five wake-up
transients run as three benches (wake, wake_slept and wake_cold) so that
each ends within signoff's 30 minutes at slow_hot.

.. list-table::
   :header-rows: 1
   :widths: 24 24 12 8 8 8 8

   * - Parameter
     - Condition
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Sleep current (nA)
     - EN low, IREF removed, VDD and IREF pins
     - 2000 max; 1000 at tt
     - 2.5
     - 2.1
     - 7.3
     - 2.4
   * - Sleep current at 1.89 V (nA)
     - as above
     - none
     - 2.6
     - 2.4
     - 7.6
     - 2.4
   * - IREF draw asleep (uA)
     - EN low, IREF left flowing, with its source's 1 Mohm
     - none
     - 101.7
     - 101.6
     - 101.5
     - 101.8
   * - IREF pin asleep (V)
     - as above
     - below VDD
     - 0.13
     - 0.12
     - 0.21
     - 0.09
   * - Wake-up from a long sleep, trimmed code and code 0 (ns)
     - -40 dBm at 6 GHz, within 1 dB of settled; from the EN-low operating point
     - 100 max
     - 44.0, 43.5
     - 51.8, 51.8
     - 54.0, 58.3
     - 42.5, 47.2
   * - Wake-up 10 us after EN fell, trimmed code and code 0 (ns)
     - as above; from the awake state, EN low for 10 us
     - 100 max
     - 43.8, 43.3
     - 51.7, 51.5
     - 54.0, 58.3
     - 41.2, 42.2
   * - Deepest gain dip after EN rises (dB)
     - against the settled gain, worst of four runs
     - none
     - -59.0
     - -51.5
     - -52.0
     - -40.2
   * - VB1 and VB3 at EN's edge (V)
     - long sleep; 10 us after EN fell
     - none
     - 0.05, 0.06; 0.57, 0.56
     - 0.00, 0.00; 0.66, 0.65
     - 0.17, 0.17; 0.48, 0.47
     - 0.02, 0.04; 0.64, 0.64
   * - Core current 200 ns after EN (%)
     - against the code sweep's, largest of four runs
     - within 1
     - +0.06
     - -0.36
     - -0.17
     - +0.10
   * - First wake after power-up (ns)
     - EN low from power-up, rising at 350 ns
     - 400 max
     - 43.7
     - 51.0
     - 52.7
     - 42.3
   * - VCE of any npn13G2, greatest (V)
     - 1.89 V: asleep, EN falling, EN rising
     - 1.5 max
     - 1.38
     - 1.41
     - 1.41
     - 1.37
   * - VCE of any npn13G2 asleep (V)
     - 1.89 V, EN low
     - none
     - 0.06
     - 0.00
     - 0.17
     - 0.04

9.4 Average power
-----------------

Duty-cycled, the amplifier draws its supply power while awake and its
sleep current between windows. With each window lengthened by 100 ns for
the wake-up, the average at tt is 0.203 mW at 1% duty (a 10 us window every
1 ms) and 20.3 uW at 0.1% (every 10 ms), from the supply power at code 8
(20.08 mW, IREF included) and the sleep current with IREF removed
(2.5 nA, 4.6 nW), both from the CI run above.

10. In-band blocker
===================

10.1 Benches and rows
---------------------

A 0 dBm tone at the antenna (0.6325 V EMF behind 50 ohm), rising over 1 ns,
held 200 ns and falling over 1 ns, stands for a phone's WLAN transmission
next to the patch; a -40 dBm tone at 6 GHz runs beside it. Three benches run
the worst case of each row at the four CI corners and 1.89 V: blocker_stress
(2.4 GHz, trimmed code) for the largest VCE and reverse VEB,
blocker_substrate (3.1 GHz, code 0) for the lowest node that forms a
junction to the substrate, and blocker (5.5 GHz, code 0) for the recovery,
the time from the tone's end to the 6 GHz gain within 1 dB of its value
before it. The cases were found once on the schematic at fast_cold and tt,
at 2.4, 3.1, 5.5 and 10.6 GHz, codes 0 and trimmed, awake and asleep; the
table is in benches/blocker.sp. Asleep every limit held.

10.2 Figures
------------

The table below gives the figures of the CI run of 3adac7f in a fresh clone
(2026-12-26), on the capacitance-only extraction, on the core as it is:
without clamps. The first three rows are not met, and stay open in
signoff/pending; clamps that meet them have been tried on the schematic
only (doc/failures.rst, section 8) and are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 28 20 12 10 10 10 10

   * - Parameter
     - Condition
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Largest VCE of any npn13G2 (V)
     - 2.4 GHz, trimmed code; Q2
     - 1.5 max
     - 2.84
     - 2.60
     - 2.27
     - 3.23
   * - Largest reverse VEB of any npn13G2 (V)
     - as above; Q3
     - 1.0 max
     - 1.63
     - 1.29
     - 1.02
     - 2.16
   * - Lowest node to the substrate (V)
     - 3.1 GHz, code 0; C1
     - -0.3 min
     - -0.51
     - -0.49
     - -0.32
     - -0.56
   * - Recovery of the 6 GHz gain (ns)
     - 5.5 GHz, code 0
     - 100 max
     - 28.7
     - 26.8
     - 33.3
     - 27.0
   * - Supply current under the tone (mA)
     - 2.4 GHz, trimmed code; 11.2 mA drawn for
     - none
     - 50.1
     - 45.6
     - 36.3
     - 60.6
   * - VB1 at the tone's end (V)
     - 3.1 GHz, code 0; before the tone
     - none
     - 0.66; 0.78
     - 0.67; 0.84
     - 0.52; 0.73
     - 0.80; 0.82

The supply current under the tone is three to six times the 11.2 mA that
the VDD spine and the rail switch were drawn for. The strap table that
``make layout`` prints rates the VDD spine (TopMetal2, 20 um) at 320 mA
and RAIL over the switch at 288 mA, above the 60.6 mA at fast_cold; the
other straps on the current's path have not been checked at that current. The absolute maximum input per frequency
is not yet stated: one staircase of levels (benches/blocker_rating.sp, tt,
2.4 GHz, schematic) held the VCE row up to -9 dBm, and ``make
blocker-rating`` has not been run at every frequency and corner.
