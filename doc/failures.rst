=======================================
pufstacklna design failures
=======================================

1. Record
=========

Each failure met while building the first complete circuit is kept here
with its cause and its fix.

1.1 Noise figure of 9 dB at 3.1 GHz
-----------------------------------

The first sizing coupled Q1 to Q2 through 0.1 pF and 2 nH, which made the
coupling loop capacitive in the lower band. Q2's current gain from Q1's
collector fell below one there, so Q2's collector shot noise outweighed
Q1's. The coupling capacitor was raised to about 2 pF and the equalization
moved to Lc1, Le2 and the shunt peak, which brought the band's worst noise
figure to about 3.5 dB at tt (.sp two-port noise, schematic, ideal bias).

1.2 Code 0 reading taken before start-up
----------------------------------------

With the real bias block the code sweep read 4.8 mA at code 0 instead of
about 7.2 mA. VB1 carries 25 pF and charges from the code 0 current, so the
core had not settled 300 ns after power-up. The code 0 window was
lengthened to 800 ns in benches/fixture.sp, benches/code_sweep.inc and
benches/trim.py together.

1.3 Tone running through the code sweep
---------------------------------------

The first compression deck defined its tone sources with their amplitudes,
so the -18 dBm tone also ran through the code sweep. The readings carried
rectified current and the sweep took over a minute. The tone sources now
start silent and get their amplitudes just before the tone transient.

1.4 Supply voltage measured past the end of the sweep
-----------------------------------------------------

The sweep measured the supply at its last time point, which ngspice
reports as out of interval. The trim levels were then undefined and the
function transient ran a dead circuit. The measure was moved to 2290 ns,
and any such error now voids the run.

1.5 Function gain read low at a coarse step
-------------------------------------------

With a 50 ps largest step the function transient read the 6 GHz gain
0.5 dB below the S-parameters. At 2.6 ps it agreed within 0.01 dB but took
150 s. The bench now uses 10 ps, about 40 s, and reads about 0.1 dB low at
tt (schematic).

1.6 Base-collector junctions forward at slow_cold
-------------------------------------------------

The first corner runs gave 0.37 V of forward base-collector voltage at
slow_cold with the -18 dBm tone (project row vbc_max, 0.3 V at most). Q1's
collector, node X, sat at 0.61 V, and Q3's collector 0.7 V below VDD. VB2
was raised from 7/8 to 14/15 of VDD and Q3's feed resistor lowered from
125 to 95 ohm, which gave 0.24 V at slow_cold and kept VCE at 1.30 V or
less at 1.89 V (vce bench, schematic).

1.7 Q3 above 1.5 V with its bias low or absent
----------------------------------------------

Q3's collector feed was a 95 ohm rppd from VDD, so its drop followed Q3's
current. At code 0, through power-up and with IREF absent, Q3's collector
rose toward VDD: 1.496 V at code 0 with the -18 dBm tone, and 1.89 V for the
first 80 ns of power-up and with no IREF, at fast_cold and 1.89 V. Two
npn13G2 floor devices now share Q3's emitter resistor. Their base follows VDD
less a VBE from an rppd divider that needs no IREF, so the feed keeps
carrying about 3 mA whatever Q3's bias, and Q3 peaks at 1.40 V in every state
(vce and function benches, schematic).

1.8 Floor devices took Q3's bias at fast_cold
---------------------------------------------

The first floor was a single Nx=8 device set near 0.23 V, and at fast_cold it
took 0.95 mA of Q3's 4.8 mA. The bcs resistors lower Q3's emitter voltage
while the floor's level rises at ff and bcs. The floor became two Nx=8
instances at half the current density, its level was lowered by about
25 mV and the feed raised from 95 to 100 ohm. It now takes 0.23 to 0.36 mA at
fast_cold (schematic).

1.9 Buffer noise from Q3's emitter resistor
-------------------------------------------

The 62.5 ohm emitter rppd sat directly on Q3's emitter and was about 15% of
the output noise at 10.6 GHz, so the buffer took 0.72 dB of noise figure at
slow_hot. A 3 nH coil (Le3) now stands between the emitter and the
resistor, which was shortened by the coil's 2.7 ohm. The buffer with its
coils takes 0.20 dB at slow_hot (noise bench, schematic).

1.10 Input-side noise at the top of the band
--------------------------------------------

The cap_cmim across Q1's base and emitter that closes the last ladder
resonator adds to Q1's input capacitance and lowers its effective fT at the
top of the band: at 10.6 GHz and slow_hot Q1 and the ladder carried 57% of
the output noise. The capacitor was cut from 0.40 to 0.35 pF and Lg, Le,
L1, C1, L2 and C2 were retuned to hold S11 at fast_cold. The noise figure at
slow_hot fell by 0.36 dB (noise bench, schematic).

1.11 Trim readings taken for both codes from one level
------------------------------------------------------

The first vce deck with codes 0 and 15 read code 15 twice. A ``>`` in a
``let`` line of the control block was taken by ngspice as an output
redirection. The pin level is now computed arithmetically.

1.12 A bench probe inside a block
---------------------------------

The sparam deck probed Q3's emitter inside the buffer subcircuit, which
vanished when that node became a core port, and will vanish the same way
when the core is extracted flat. Benches probe only nets of lna_core itself.

1.13 A fresh clone could not run its benches
--------------------------------------------

The benches call the trim procedure from ngspice's own folder, where the
package was found only after .ci/run had installed it, so ``make`` failed at
every bench in a fresh clone. The Makefile now makes its own Python
environment, and the benches find the package from the project root.

2. Drawn core
=============

Each failure met while drawing lna_core from the kit's PCells is kept here
with its cause and fix. Each was found by the drc or lvs check of
``signoff run signoff/lna_core.toml``.

2.1 Via stacks below the least metal area
-----------------------------------------

A via_stack of one cut left its inner Metal2 to Metal4 pads below the
0.144 um2 least area (M2.d, M3.d). Small stacks now get 0.4 um squares on
those metals.

2.2 nBuLay gaps between NWell ties
----------------------------------

ntap1 draws its own nBuLay, so ties 0.5 um apart failed the 1.5 um nBuLay
space (NBL.b). Each PMOS row now has one long ntap1.

2.3 Substrate short through a capacitor channel
-----------------------------------------------

A Metal4 line in a channel between capacitors ran through the Metal1 to
Metal5 stacks that tie the bottom plates to VSS, and LVS reported VSS and
VB1 shorted. Channel lines now run 2 um clear of those stacks.

2.4 Vias off the manufacturing grid
-----------------------------------

Placements at a fifth of 57.68 um and half of 36.99 um put vias off the
5 nm grid on every via layer. Every placement is now snapped to 5 nm.

2.5 Resistor length off the grid
--------------------------------

Q3's emitter rppd at 0.652 um long puts one end of its body off the 5 nm
grid whatever its position. The schematic and the layout now use 0.65 um.

2.6 Strap that missed a resistor head
-------------------------------------

A VDD strap extension started 1.75 um above the strap's end, which left the
divider's top resistor head on a net of its own. The extension now starts
on the strap.

2.7 Diode emitter reached only through the substrate
----------------------------------------------------

Drawn Metal1 overlapped a ptap1's Metal1 by only 0.07 um, which gave an M1.b
error and left a VB1 diode's emitter connected only through the substrate.
The drawn Metal1 now covers the whole tie.

2.8 Base band short of its vias
-------------------------------

A base band ended 0.005 um short of its via pads, which gave an M3.b error
and open bases (17 npn13G2 in the layout against 5 in the schematic). The
band now runs over the pads.

2.9 Vias on the device bars
---------------------------

Vias placed straight on the npn13G2 collector and base bars put Metal2 and
Metal3 0.25 um from the emitter's Metal2, which raised the B1 to E1 wire
capacitance from 18 to 40 fF. Short Metal1 exits bring it back to 20 fF.

2.10 Overlapping ties in the DAC
--------------------------------

The DAC's lower row is its upper row turned by 180 degrees, and its ties
overlapped the upper row's. Only one row now draws the shared tie rail.

3. Model
========

Each failure met while building the Verilog-A model, its fit and its
bench is kept here with its cause and its fix.

3.1 Noise shapes lost in .noise
-------------------------------

The first model shaped its input noise by white noise currents into
internal nodes filtered by ``ddt``. Under ngspice's .noise every shape came
out flat, and the model's noise figure read 7.3 dB against the transistors'
3.0 dB at tt: the noise analysis leaves out the reactive part of an OSDI
device's internal nodes, while .ac and .sp keep it. The rising and falling
shapes are now ``flicker_noise`` power laws of exponent -2 and 2, and the
model's noise figure agrees within 0.06 dB at the four CI corners (model
bench).

3.2 A port fit that oscillates once closed
------------------------------------------

Fitted from 1.5 to 14 GHz with a capacitance term, Y11 of a detuned stack
came out with a negative capacitance, and closed by 50 ohm it had a real
pole at about 160 GHz in the right half plane, although the transistors'
S11 stays below 1 everywhere. The fit is free outside its range. A port's
fit must now have a stable closed loop and no negative capacitance, and
fit_admittance tries a wider range without the capacitance term before it
gives up (pufstacklna/model.py).

3.3 A flat current line taken for a rising one
----------------------------------------------

fit_current accepted 16 equal readings, because numpy's straight-line fit
gave a step of 1.9e-19 A per code, which is above zero. A stuck DAC would
have passed. The step must now be at least 0.5% of the mean current per
code (tests/test_model.py).

3.4 A swept intercept from swapped lists
----------------------------------------

swept_intercept_dbm returned -63 dBm when its fundamental and product lists
were swapped. It now refuses a sweep with a product that is not below its
fundamental (tests/test_twotone.py).

3.5 Operating point by its last fallback
----------------------------------------

Stepping the trim code by .op on the extracted core of a detuned stack
printed "Warning: Dynamic gmin stepping failed" before ngspice's transient
operating point converged, and the bench took the warning for a failed run.
The bench runner now passes the stepping warnings of an operating point; an
operating point that fails every method still stops the run with an error
(pufstacklna/bench.py).

4. Core drawn for its currents
==============================

Each failure met while redrawing the core for its currents, and judging it
with its wire resistance, is kept here with its cause and its fix. The
figures are from single runs of the sparam and stability benches at tt, or
of a short deck with an operating point and a small-signal analysis at
code 8, on the extraction named.

4.1 No gain with wire resistance
--------------------------------

The first drawn core met every row on the capacitance-only extraction and
had no gain on the ``rc`` one: Q3's 4.8 mA reached its feed resistor
through 0.4 um Metal3 and Metal4 lines some 300 um long and single via
cuts, so Q3 sat at 0.17 V collector to emitter (S21 least -0.94 dB at tt).
Supply and ground now run on TopMetal2 with pins where the currents enter,
xrfeed and re3 sit beside Q3, and every strap and via array is drawn with
its current, which layout/canvas.py checks against the kit's limits.

4.2 One TopVia2 cut in Q1's emitter
-----------------------------------

The first port pads stood on one TopVia2 and one TopVia1 cut. With the
coil Le landing on E1's pad, 1.7 ohm sat in Q1's emitter, which the base
sees as a series capacitance of 1/(wT R), about 1 pF: S21 at 3.1 GHz fell
from 11.7 to 7.3 dB on ``rc``. Every pad now has 3 x 3 TopVia2 and up to
5 x 5 TopVia1 cuts, and E1's resistance to its coil is 0.47 ohm.

4.3 The ladder's shunt coil returned through a riser
----------------------------------------------------

L2 returned to VB1 at the reference diodes, 200 um of 0.4 um Metal4 away
from VB1's 25 pF: 2.8 dB of S21 at 3.1 GHz on ``rc``. VB1's pin is now a
pad on the capacitors, and Q3's base decoupling (xcap3b) moved from the
bias row to the RF row beside Q3, its place taken by a VC3F capacitor.

4.4 TopMetal1 bridges between MIM plates
----------------------------------------

The three VB1 plates joined by TopMetal1 bridges came out 23 ohm apart in
Magic's extraction. Each plate now has its own 3 x 3 TopVia2 array and the
plates are joined on TopMetal2 (0.12 ohm from the pin).

4.5 Wide emitter bands and C3 to E3 capacitance
-----------------------------------------------

Emitter bands widened to 3.5 um for current ran over the collector and base
bars and raised Q3's collector-to-emitter wire capacitance from 7.7 to
19.6 fF. On the capacitance-only extraction k fell to 0.19 at 20 GHz at tt
(S22 above 1) and CI failed k_min at every corner (-0.66 at slow_hot).
Without that capacitance alone k was 4.7. The bands are back to 1.5 um,
Metal4 under Metal5, clear of the bars, and fed at their centres, and
Q3's input now reaches its emitter plate at the centre; k is 1.84 at tt.

4.6 Q3 oscillating on its base's wire resistance
------------------------------------------------

On ``rc`` k was -0.77 at 10.3 GHz at tt. On that extraction every npn13G2
terminal joins its net's root node, and for VB3, which has no pin, Magic
put that node in the bias strip: Q3's bases sat 83 ohm from their
decoupling, and a common-base stage with resistance in its base has a
negative output resistance. Q3's base band and Q2's collector band now
carry labels of their inner nets at the devices, and k is 1.71 on ``rc``.

4.7 Layout rules met on the way
-------------------------------

TopMetal2 wider than 30 um needs slits (Slt.c.TM2), so the wide straps are
pairs of 17 to 25 um with 5 um between them (TM2.bR). A via stack at re3's
star put TopMetal1 on xcvc3d's plate and shorted VC3F to VSS, and another
put TopVia1 over the MIM (MIM.d); both stacks moved clear of the plates,
whose TopMetal1 must also stay 1.64 um from any other TopMetal1 (TM1.b).

4.8 Start-up read before it ended
---------------------------------

The function bench read the start-up current from 290 to 300 ns, and on
the redrawn core at slow_cold that read -1.01% against the code sweep's
(project row ``startup``, 1% at most; -0.95% on the first drawn core). The
core current there reaches 10.79 mA at 300 ns and 10.86 mA at 350 ns, of
10.87 mA settled: VB1's 25 pF charges from the code 0 current until the
pins take the trimmed code at 150 ns. The part was starting up, not stuck,
so the bench now starts its tone at 350 ns and reads the start-up current
from 340 to 350 ns (-0.06% at slow_cold); the row's limit is unchanged.

5. Benches and records
======================

Each failure of a bench or record, found while judging the drawn core on
both extractions, is kept here with its cause and its fix.

5.1 Stability codes dropped without a word
------------------------------------------

The stability bench took the least k and the greatest abs(delta) over the
16 codes by comparing each code's figure with a running worst that started
at 1e9 and 0. A code whose operating point failed gave NaN, which fails
every comparison, so it fell out of the worst case and the bench still
printed a figure over 15 codes (finding 37). A code whose k was above 1e9
never entered it either. A stand-in two-port whose k is about 2e16 at every
code printed k_min = 1e9 at code -1. ngspice's fallback, a transient
operating point, also left the core off without an error when forced
(k 620 at every code against 2.47 at tt). Each code now runs its own
operating point, and it is counted only when both analyses give a new plot,
its figures are finite and its core current lies above the floor devices'
4 mA and above the code below it. The first code counted sets the worst
case, the bench prints codes_measured, and it stops with an error below 16
(tests/test_stability_bench.py).

5.2 No operating point on rc at slow_hot
----------------------------------------

On the core extracted with resistance, the stability bench's first
operating point at slow_hot failed dynamic and true gmin stepping and
source stepping (a singular matrix at a node of an rppd chain), and the
transient operating point after them ran for more than 14 minutes. The
same deck had converged on an earlier extraction of the same layout: Magic
numbers the split nets afresh on each run, which reorders the matrix. With
1 Tohm from every node to ground (``.option rshunt=1e12``) the operating
point converges at once, and k at tt on c moves by 1e-5.

The model bench then failed the same way in the record of both extractions
(doc/extraction.rst): its operating point at code 1 at slow_hot on rc, set
out from the code 0 solution, failed every stepping and the transient
operating point (a singular matrix at a node of a DAC resistor chain). Its
transistor decks now carry the same option; with it the 16 codes of that
deck converge in 94 s, and code 8 draws 10.601 mA, as in the sparam bench's
deck on rc (10.595 mA).

5.3 A record that judged rows itself
------------------------------------

The first record of the two extractions read the limits from the
configurations and gave each figure its own verdict (meets, misses) and
each change from c to rc a mark against its aim (finding 36). It now
copies each row's status, limit and worst figure from signoff's own
spec/table.md of each run, and only sets the figures of both runs side by
side with their change (pufstacklna/extraction.py, tests/test_extraction.py).
The mismatch rows run their 10 samples on both extractions, so they have a
status from signoff as well.

5.4 A record that kept nothing when stopped
-------------------------------------------

The record ran every bench on rc in one ``signoff sim``, which writes its
spec/values.csv and spec/table.md only when its last run ends. Stopped
after about four hours, with only the function bench at 1.89 V left, it
kept no figure, and a second start would have run all of it again. Each
bench on each extraction is now one run in build/extraction/SIDE/BENCH,
which make keeps once its table is written and runs again only when a
source of the benches changes; pufstacklna/extraction.py reads several
runs a side, each row from one run only, and fails on runs of one side
that hold different extractions.

6. Sleep mode
=============

The sleep mode was designed on the schematic at the four CI corners with
the wake-up runs of benches/wake.sp, before it was drawn. Each attempt
below missed a row of the sleep mode, or its VCE limit, and was changed.

6.1 A boost on SUM that overshot at code 0
------------------------------------------

The first wake-up pulled SUM down during the pulse through a resistor with
three more mirror diodes beside xsum. The resistor's current does not follow
the code: at code 0 SUM sank 0.1 V below its level, the mirror then drove
VB1 and VB3 high, and xsum took SUM back with a time constant of 25 to 50 ns.
The core current was 22% high 50 ns after EN and 10% high after 90 ns, and
the gain took 129 ns at slow_hot to come within 1 dB. A capacitor from an
inverter's output to SUM now moves it by charge, 0.85 V of 1.8 V, about its
level less a little; the DAC takes the rest down in a few ns.

6.2 Q2 at 1.63 V as RAIL rose
-----------------------------

With RAIL driven up in 3 ns, Q2's collector followed it at once while X,
held by Cbyp to VSS, lagged by 5 to 8 ns: Q2's base follows VB2 only
through xrb2, and xccpl ties it to X. Q2 saw 1.63 V at tt. A slower gate
driver, with RAIL up in about 20 ns, gave 1.46 V at tt but 1.63 V at
fast_cold, and a slower one left RAIL short of 1.5 V 50 ns after EN at
slow_hot. Half of Cbyp (xcbypb) now returns to RAIL and
xcap2 holds VB2 to RAIL, so that X follows RAIL at half its step and VB2 at
all of it, on both edges.

6.3 Q1 at five times its current after the boost
------------------------------------------------

VB1, charged during the pulse from VDD through a resistor, reached its level
and then drove the reference diodes and Q1 at five times their current until
the pulse ended. Ten more diodes (xclamp) now sit on VB1 during the pulse,
so that Q1 runs below its current while the boost lasts and reaches it from
the mirror after.

6.4 X pulled down as Q1 turned on
---------------------------------

When VB1 arrived Q1 took its current from X faster than Q2 could give it:
xccpl holds Q2's base to X, so Q2's base-emitter voltage rises only as xrb2
(2 kohm) recharges xccpl. X fell to 0.16 V at tt, and with the boost that
the slow corners need, Q2 saw 1.67 to 1.80 V 10 us after EN fell. A sink on X
during the pulse made it worse (1.59 V), and a 2 um switch across xrb2 was
weaker than xrb2. A follower from VB2 onto X during the pulse (xhelper) now
holds X within a VBE of VB2 while Q2's base catches up: Q2 stays under
1.2 V at every corner.

6.5 No operating point with EN low
----------------------------------

The first EN-low operating point failed dynamic and true gmin stepping and
source stepping: with the rail switch open, nodes such as the boost's drain
are held only by junctions. The one ``.option rshunt=1e12`` in
benches/fixture.sp, which every bench includes, settles it (finding 38),
and the options in benches/stability.sp and benches/model.py are gone.

6.6 A tone through the 10 us sleep
----------------------------------

The first 10 us wake-up run held its tone from the start; the truncation
error then kept the step near a picosecond through the whole sleep and the
run did not end in 6 minutes. The tone now starts at EN's rising edge.

6.7 Tone runs that started asleep
---------------------------------

The fixture drives EN like the supply, from 0 V up to VDD in 100 ns. The
benches that hold the supply flat after the code sweep (trim_select.inc)
and the model bench's transistor decks did not hold EN as well, so their
transients started from an EN-low operating point and stayed asleep
through 10 and 20 ns runs: the compression and vce tone runs and the
model's two-tone read an amplifier that was off. Every row still passed,
with a gain change of 0.01 dB at every corner and a transistor IIP3 of
4.2 to 7.8 dBm; the planted Le2 fault, which must fail the IIP3 row, then
passed it, and CI failed on that fault. trim_select.inc and the model
bench's decks now hold EN at VDD with the supply, the function bench ramps
it with the supply, and a test of the model bench's deck lines checks for
it (tests/test_model_bench.py).

7. Stretch rows and the core's wires
====================================

The stretch rows were first met on the schematic and then on the
capacitance-only extraction (``c``). Unless a section says otherwise, its
figures come from ``signoff sim signoff/pufstacklna.toml BENCH --corner
CORNER --schematic`` on the whole amplifier at the trimmed code (noise,
sparam and model benches), run outside CI while designing. On the core
with its sleep mode and before this work the schematic gave a noise figure
of 3.99 dB at slow_hot (3.79 dB at 3.1 GHz) and a model IIP3 of
-5.60 dBm there; CI on ``c`` gave 4.09 dB and -5.71 dBm. The noise bench's
contributions at slow_hot named the parts: at 3.1 GHz Q2 took 37% of the
amplifier's own output noise, Q3 9%, re3 8%, rpk 8% and Q1 13%; at
10.6 GHz Q1 took 51% (two thirds of it collector shot noise), Lg 8%,
Lc1 7%, Q3 9% and Q2 6%.

7.1 Bands that the extraction gave no resistance
------------------------------------------------

With each npn13G2 band's resistance in the strap model (models/straps.py),
S21 least fell from 9.94 to 9.20 dB and the noise figure rose from 3.99 to
4.27 dB at slow_hot (schematic); on ``c`` 10.18 to 9.43 dB and 4.09 to
4.37 dB. Q1's emitter band alone (0.38 ohm, Metal5 over Metal4 1.5 um
wide) took 0.48 dB of S21 and 0.09 dB of noise figure, since its drop also
lowers Q1's current against the VB1 diodes, which see none; Q1's base band
(0.73 ohm) took 0.09 dB of noise figure. A TopMetal1 plate over each
stack row's emitter plate, joined over each device, and wider base and
collector bands brought the bands to 0.05 ohm (E1, E2), 0.46 ohm (B1),
0.26 ohm (B2) and 0.19 ohm (C1): 9.75 dB and 4.10 dB on the schematic,
9.94 dB and 4.22 dB on ``c`` at slow_hot.

7.2 A smaller xcbe and S11 at fast_cold
---------------------------------------

Taking xcbe from 0.35 to 0.22 pF (12 um) lowered the noise figure at
slow_hot from 3.99 to 3.21 dB at 10.6 GHz, but S11 rose to -8.12 dB at
slow_hot, and with xcbe at 0.28 pF (13.5 um) and the coils of section 7.3
S11 at fast_cold reached -6.75 dB against the -7 dB row. Q1's input real
part is about fT times Le, and fT rises at the cold, fast corner; xcbe
steadies it. Neither a smaller Le (0.24 nH) nor Lg from 0.60 to 0.78 nH
brought S11 at fast_cold back below -7.4 dB with xcbe at 0.28 pF. xcbe is
now 0.32 pF (14.5 um), a compromise of about 0.2 dB of noise figure.

7.3 More load on Q1, and Q2's third order at fast_cold
------------------------------------------------------

Raising Lc1 from 0.335 to 0.40 nH, with Le3 at 5 nH, lowered the noise
figure at slow_hot to 3.72 dB at 10.6 GHz and 3.11 dB at 3.1 GHz, and the
IIP3 there rose to -3.13 dBm; but at fast_cold the IIP3 fell from +1.71 to
-5.69 dBm (-2.13 at 0.36 nH, -4.14 at 0.38 nH). A two-tone run at 4 GHz
with every stage's node saved put the third-order products at Q2: at
fast_cold the product at C2 rose from -36.6 to -27.5 dBc of its tone. Le2
at 0.55 nH brought the fast_cold IIP3 back to +0.09 dBm, with the noise
figure at slow_hot 3.77 dB. Lc1 and Le2 rose together from there: 0.44
and 0.60 nH first, then 0.48 and 0.64 nH (section 7.8).

7.4 A higher core current
-------------------------

Raising the trim target from 10.9 to 11.5 mA lowered the noise figure at
slow_hot by 0.04 dB only and raised S11 at fast_cold by 0.1 dB; it was not
taken. At 12.0 mA the model bench's per-code operating point failed.

7.5 No operating point at code 14
---------------------------------

With the band resistors in place and Lc1 at 0.44 nH, the model bench's
codes deck, one operating point per code, failed at code 14 at slow_hot:
dynamic and true gmin stepping, source stepping and the transient
operating point all failed, with NaN at every node, alone or after code
13, at reltol 1e-5 and 1e-4 and with more iterations and steps. The code
sweep's transient, which every other bench and the trim procedure read,
passes through code 14 there, and the stability bench's operating points
converge at all 16 codes. The model bench now reads the 16 currents from
the trim bench's code sweep deck (benches/trim.py), as the trim bench
does.

7.6 The base-collector row at slow_cold
---------------------------------------

With the higher gain, the largest forward base-collector voltage at
slow_cold with the -18 dBm tone reached 0.305 V at Q3 and 0.300 V at Q1
against the 0.3 V row. Q3's feed resistor went from 100 to 90 ohm (VC3F
about 25 mV higher) and VB2 from 14/15 to 0.944 of RAIL (xtop 7 um, X
about 19 mV higher): 0.269 V on ``c`` at slow_cold. The largest VCE at
1.89 V rose from 1.40 to 1.43 V, under the 1.5 V row.

7.7 S11 on the extraction
-------------------------

The schematic's S11 of -7.82 dB at fast_cold became -7.47 dB on ``c`` at
fast_cold and -7.41 dB at slow_cold, worst from 8 to 10.6 GHz: the drawn
band plates add about 12 fF at B1 and 22 fF at E1. A smaller Lg (0.64 and
0.66 nH) made it worse (-7.03 and -7.18 dB at fast_cold); a larger one
(0.74 nH) gave -7.56 dB for 0.08 dB more noise figure; Le at 0.28 nH gave
-7.57 dB at fast_cold and -7.61 dB at slow_cold for 0.02 dB.

7.8 The noise-figure stretch row on the extraction with resistance
------------------------------------------------------------------

The sparam and noise benches on the ``rc`` extraction (extraction/rc.toml)
at slow_hot gave, in order of the attempts: 4.46 dB on the core with its
sleep mode before this work; 4.22 dB with the bands drawn (section 7.1)
and the coils of sections 7.3 to 7.7 (Lc1 0.44 nH, Le2 0.60 nH, Le
0.28 nH); 4.04 dB with the RF wires of the core redrawn for low resistance
(E1's pad to xcbe 0.86 to 0.22 ohm, X to its two bypass plates 1.7 to
0.9 ohm, RFOUT 1.05 to 0.25 ohm). The worst point is 10.6 GHz, where Q1
takes half of the amplifier's own noise and Lg 9%. Lc1 and Le2 at 0.46 and
0.62 nH gave 4.006 dB; 0.48 and 0.64 nH gave 3.974 dB, with S11 on ``c``
at -7.33 dB at slow_cold; with Le at 0.29 nH as well, 3.989 dB on ``rc``
and -7.41 dB on ``c`` at fast_cold, which is the design. A smaller Lg or
xcbe would lower it further but takes S11 on ``c`` toward its -7 dB row
(sections 7.2 and 7.7).

7.9 Two layout changes that met under Q2's tabs
-----------------------------------------------

The emitter plates' Metal5 and Metal4, widened under the tabs that cross
Q2's row, and Q2's collector band, doubled on Metal4 and Metal5 from tab
to tab, were drawn apart and overlapped when joined: LVS found E2 shorted
to C2, and DRC found Metal4 at 0.20 um, E2's pad vias over the plate's
own TopVia1 and C1's larger pad 1.64 um short of the plate. The widened
plate now stops 0.25 um below the collector band, E2's pad has six
TopVia1 columns and C1's pad three TopVia2 columns. The first CI run of
the joined core then failed the project's wide-line rule M5.e, Metal5 at
0.21 um against 0.24 um, which the lna_core signoff does not check;
``make rules`` runs before every commit of the layout since.

7.10 The wake bench out of time at slow_hot
-------------------------------------------

In the CI run of the final core the wake bench at slow_hot had written
four of its five transients after 29 minutes and was stopped by signoff's
time-out of 30 minutes for a run, so the three wake rows had no figure
there and the run ended in SIGNOFF ERROR; tt, slow_cold and fast_cold took
21 to 24 minutes. The machine carried other simulations beside CI during
that run. Each slow_hot transient took 6 to 10 minutes, against 3 to
7 minutes at tt. The wake bench alone at slow_hot on an otherwise idle
machine took 9 and 7 minutes for its first two transients, as in CI, so
the time is the bench's on this core and not the load; on the core before
the stretch rows the whole bench took about 25 minutes a corner.

Fix: the five transients run as three benches, each with the code sweep
and the trim procedure of its own: wake (from the EN-low operating point,
trimmed code and code 0), wake_slept (10 us after EN fell, code 0 and
trimmed code) and wake_cold (the first wake after power-up). The wake-up
and current rows of the two starting states are now rows of their own
with the same limits. Run alone at slow_hot with the three benches side by
side (`signoff sim ... wake wake_slept wake_cold --corner slow_hot`, `c`
extraction), the longest took 15 minutes 20 seconds, and every wake row was
met: wake-up 58.3 ns from both states, current within -0.17%, first wake
52.7 ns.

8. In-band blocker
==================

The runs below are schematic runs at 1.89 V, code 8 unless stated, with a
0 dBm tone at the antenna rising over 1 ns and a -40 dBm tone at 6 GHz
beside it. The clamps of sections 8.2 to 8.4 are on the branches of the
blocker work and not in the core: none is drawn yet, and the rows stay in
signoff/pending with the figures of the core without clamps.

8.1 A blocker run that stopped in Q1
------------------------------------

With the trapezoidal rule the 0 dBm tone stopped the run with 'Timestep too
small' in Q1 at 29 ns (5.5 GHz, fast_cold) and in Q2 at 61 ns (3.1 GHz,
tt). Gear integration ran every schematic case, but on the extraction at
slow_hot it stopped in xhelper at 56 ns, and at 202 ns with abstol 0.1 nA,
vntol 10 uV and chgtol 1 fC. Fix: the blocker decks run Gear with those
tolerances and gmin 0.1 nS, with which the extraction at slow_hot ran the
tone through (benches/blocker.sp, header).

8.2 Q2 and Q3 over 1.5 V: clamps at E3, C2, C3 and B2
-----------------------------------------------------

When Q2 cuts off, Lpk's current runs through Cc3 into E3; past Q3's 4.8 mA
bias Q3 cuts off and E3 and C2 fly up together (C2 3.4 V, E3 2.6 V at tt,
3.1 GHz), which puts Q2 at 3.44 V and Q3's emitter-base junction 2.36 V in
reverse (fast_cold). Attempts, each at fast_cold and 3.1 GHz unless stated:

- Two diode-connected npn13G2 Nx=10 from E3 to VSS: Q3's reverse VEB fell
  to 0.23 V, but the clamp's rectified current returned through Q3 and
  pulled VC3F to 0.65 V and C3 to -0.33 V; Q3 still reached 2.17 V and Q2
  1.84 V.
- With base-collector diodes (rated 3.8 V in reverse) from C2 to VC3F and
  both ways between C3 and VC3F, and two diodes from RAIL to B2: Q2 1.66 V
  and Q3 1.64 V over the whole run, 1.51 and 1.52 V while the tone is held,
  Q3 never reversed. The peaks come at the tone's edges, where X falls to
  about 0.1 V and B2 collapses, both driven by Q1's current pulses. Code 0
  gives 1.71 and 1.75 V. S21 rose by up to 0.5 dB (the clamps' junction
  capacitance retunes the interstage) and NF fell by 0.02 dB at tt.
- Emitter-base diodes both ways across Le2: Q2 only from 1.84 to 1.77 V,
  and S21 at slow_hot 0.83 dB lower. Removed.
- A follower holding X up from the VB2 divider: X's lowest point rose from
  -0.28 to 0.19 V, Q2 only from 1.75 to 1.73 V, and Q1 rose from 1.66 to
  2.15 V. Holding X moves the stress from Q2 to Q1. Removed.

8.3 Q1 over 1.5 V and C1 below VSS: clamps at C1, X and across Q1
-----------------------------------------------------------------

Q1 reached 1.73 V at 3.1 GHz and 2.26 V at 5.5 GHz (fast_cold), and C1 fell
to -0.52 V. Attempts:

- Diode-connected npn13G2 Nx=4 both ways between C1 and X: Q1 1.43 V held
  at 3.1 GHz, but 2.09 V at 5.5 GHz, where E1 falls to -0.6 V while X sits
  near 0.5 V.
- A VBE-multiplier clamp across Q1 (npn13G2 Nx=10 from C1 to E1 on a
  divider) at ratios of 1.37 VBE, with X's clamp at 1.45 VBE: the figure
  was met, but the clamp idled 0.47 mA at slow_hot and code 0, since the
  ratio times -2 mV/K lowers its onset at 85 C. At 1.5 with 58 fF of RF
  tap Q1 reached 1.61 V at 5.5 GHz; at 1.4 with 70 fF, 1.52 V.
- Ratios of 1.55 (with a 150 fF tap) and 1.6 for X's clamp: Q1 1.45 V at
  most from 2.4 to 10.6 GHz at fast_cold and slow_hot, with 0.13 to 0.18 mA
  more idle current, S21 up by 0.1 to 0.4 dB and S11 0.3 dB worse at
  slow_hot. C1 still falls to -0.44 V in the first cycles at 3.1 GHz and X
  to -0.37 V at 2.4 GHz (fast_cold), against the substrate row's -0.3 V.
- An input limiter at B1 was not built: at 0 dBm B1 swings +0.53/-0.69 V
  against VB1, so a zero-biased junction there barely conducts, and one
  biased to start near -10 dBm carries about a microamp an emitter at 85 C,
  whose shot noise the noise bench would see.

8.4 VB1's recovery
------------------

VB1 falls by up to 0.21 V at slow_hot and 3.1 GHz after a 200 ns tone
(0.730 to 0.522 V at code 0), but the 6 GHz gain is back within 1 dB
46.5 ns after the tone at worst (50.0 ns before the clamps of 8.3), and
VB1 is back within 4 mV 50 ns after it. No recharge was built, so the
EN-gated path with its threshold from a replica of the reference diode
(design review, finding 45) is not needed on this core.

8.5 The clamps of 8.2 and 8.3 together
--------------------------------------

With both sets of clamps in the schematic, blocker_stress (2.4 GHz,
trimmed code, fast_cold, 1.89 V) gave Q1 1.32 V, Q2 1.61 V and Q3 1.62 V,
no emitter-base junction in reverse, and 61.8 mA from the supply against
11.1 mA; but xhelper, the sleep block's follower from RAIL to X, reached
1.98 V, since X still falls to -0.33 V. blocker_substrate (3.1 GHz, code 0)
gave -0.26 V, within the row's -0.3 V. X's fall below VSS, driven by Q1's
current pulses into Cbyp, is the next cause to remove.
