* ==============================================================================
* lna_core.sp  drawn core: stack, buffer, bias and DAC
* ==============================================================================
* Every coil terminal is a port; the coils stay outside the drawn core. RAIL
* is VDD switched by EN: the stack (through Lpk), Q3's feed, the floor
* reference and the VB2 divider hang on it, and it sits at VSS asleep.

.subckt lna_core VDD VSS EN RAIL IREF TRIM0 TRIM1 TRIM2 TRIM3 VB1 B1 E1 C1 X
+ CP B2 E2 PK C3 VC3F E3 E3FEED RFOUT

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xstack  VSS RAIL VB2 B1 E1 C1 X CP B2 E2 C2 PK           stack
xbuffer RAIL VSS C2 VB3 C3 VC3F E3 E3FEED FLOOR RFOUT   buffer
xbias   VDD RAIL VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 VB1 VB2 VB3 SUM PULSE bias
xsleep  VDD VSS EN RAIL IREF SUM PULSE PULSEB VB1 VB2 VB3 X sleep

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
* 20 pF against the bond wire, behind the rail switch; Lpk returns here
xcvdda RAIL VSS cap_cmim w=57.68u l=57.68u
xcvddb RAIL VSS cap_cmim w=57.68u l=57.68u
xcvddc RAIL VSS cap_cmim w=57.68u l=57.68u
xcvddd RAIL VSS cap_cmim w=57.68u l=57.68u

.ends lna_core
