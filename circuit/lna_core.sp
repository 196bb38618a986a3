* ==============================================================================
* lna_core.sp  drawn core: stack, buffer, bias and DAC
* ==============================================================================
* Every coil terminal is a port; the coils stay outside the drawn core.

.subckt lna_core VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 VB1 B1 E1 C1 X CP B2
+ E2 PK C3 VC3F E3 E3FEED RFOUT

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xstack  VSS VB2 B1 E1 C1 X CP B2 E2 C2 PK               stack
xbuffer VDD VSS C2 VB3 C3 VC3F E3 E3FEED FLOOR RFOUT    buffer
xbias   VDD VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 VB1 VB2 VB3 bias

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
* 20 pF against the bond wire
xcvdda VDD VSS cap_cmim w=57.68u l=57.68u
xcvddb VDD VSS cap_cmim w=57.68u l=57.68u
xcvddc VDD VSS cap_cmim w=57.68u l=57.68u
xcvddd VDD VSS cap_cmim w=57.68u l=57.68u

.ends lna_core
