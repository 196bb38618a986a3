* ==============================================================================
* lna.sp  top cell: core, input ladder, coils and straps
* ==============================================================================
* Each coil ends on PORTSTRAP and reaches the core port PORT through the
* strap model of models/straps.sp. A coil is written as its tuned value times
* coil_<coil>, the part its straps leave, so coil and straps keep that value.
* The output strap runs from the core's RFOUTCORE to the pin RFOUT.

.subckt lna RFIN RFOUT VDD VSS EN IREF TRIM0 TRIM1 TRIM2 TRIM3

xmatch RFIN M VB1STRAP VSS match

* ------------------------------------------------------------------------------
* Coils
* ------------------------------------------------------------------------------
* gate of the third resonator, retuned for xcbe's 0.32 pF
xlg  M       B1STRAP   coil ind={0.70n*coil_lg}
* emitter degeneration, sets the 50 ohm real part
xle  E1STRAP VSS       coil ind={0.29n*coil_le}
* Q1 load, rising with frequency; enough voltage gain to Q2 that Q2
* and the buffer count little at 3.1 GHz
xlc1 C1STRAP XSTRAP    coil ind={0.48n*coil_lc1}
* series coupling into Q2
xls2 CPSTRAP B2STRAP   coil ind={0.307n*coil_ls2}
* Q2 degeneration to X; holds Q2's third order at fast_cold
xle2 E2STRAP XSTRAP    coil ind={0.64n*coil_le2}
* shunt peak, returned to the switched rail
xlpk PKSTRAP RAIL      coil ind={1.86n*coil_lpk}
* Q3 collector load
xlc3 C3STRAP VC3FSTRAP coil ind={2.20n*coil_lc3}
* Q3 emitter choke, keeps its bias resistor's noise out of the band
* down to 3.1 GHz
xle3 E3STRAP E3FEEDSTRAP coil ind={5n*coil_le3}

* ------------------------------------------------------------------------------
* Straps and core
* ------------------------------------------------------------------------------
xstraps VB1 VB1STRAP B1 B1STRAP E1 E1STRAP C1 C1STRAP X XSTRAP CP CPSTRAP
+ B2 B2STRAP E2 E2STRAP PK PKSTRAP C3 C3STRAP VC3F VC3FSTRAP E3 E3STRAP
+ E3FEED E3FEEDSTRAP RFOUTCORE RFOUT straps

xcore VDD VSS EN RAIL IREF TRIM0 TRIM1 TRIM2 TRIM3 VB1 B1 E1 C1 X CP B2 E2 PK C3
+ VC3F E3 E3FEED RFOUTCORE lna_core

.ends lna
