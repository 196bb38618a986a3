* ==============================================================================
* lna.sp  top cell: core, input ladder and coils
* ==============================================================================

.subckt lna RFIN RFOUT VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3

xmatch RFIN M VB1 VSS match

* ------------------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------------------
* gate of the third resonator
xlg  M  B1   coil ind=0.664n
* emitter degeneration, sets the 50 ohm real part
xle  E1 VSS  coil ind=0.264n
* Q1 load, rising with frequency
xlc1 C1 X    coil ind=0.335n
* series coupling into Q2
xls2 CP B2   coil ind=0.307n
* Q2 degeneration to X
xle2 E2 X    coil ind=0.446n
* shunt peak
xlpk PK VDD  coil ind=1.86n
* Q3 collector load
xlc3 C3 VC3F coil ind=2.20n
* Q3 emitter choke, keeps its bias resistor's noise out of the band
xle3 E3 E3FEED coil ind=3n

xcore VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 VB1 B1 E1 C1 X CP B2 E2 PK C3 VC3F
+ E3 E3FEED RFOUT lna_core

.ends lna
