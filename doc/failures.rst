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
