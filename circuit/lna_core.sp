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

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* The drawn core's extraction replaces this section whole.
cwire_b1    B1    VSS 15f
cwire_e1    E1    VSS 15f
cwire_c1    C1    VSS 15f
cwire_x     X     VSS 10f
cwire_cp    CP    VSS 10f
cwire_b2    B2    VSS 15f
cwire_e2    E2    VSS 15f
cwire_c2    C2    VSS 25f
cwire_pk    PK    VSS 5f
cwire_c3    C3    VSS 15f
cwire_e3    E3    VSS 15f
cwire_e3feed E3FEED VSS 5f
cwire_rfout RFOUT VSS 10f
cwire_vb1   VB1   VSS 5f
cwire_vb3   VB3   VSS 5f

.ends lna_core
