* ==============================================================================
* buffer.sp  common-base output current buffer
* ==============================================================================
* Q3's emitter takes Q2's collector current through Cc3. Lc3 returns to
* VC3F, which sits about 0.46 V below VDD so that Q3 stays under 1.3 V at
* 1.89 V and still has VBE - 0.3 V at slow_cold.

.subckt buffer VDD VSS IN VB3 C3 VC3F RFOUT

* ------------------------------------------------------------------------------
* Input coupling and emitter bias
* ------------------------------------------------------------------------------
* 10 pF, 5 ohm at 3.1 GHz against Q3's 6 ohm input
xcc3a IN E3 cap_cmim w=57.68u l=57.68u
xcc3b IN E3 cap_cmim w=57.68u l=57.68u

* 62.5 ohm, 0.3 V at 4.8 mA; its reference is 24 times larger
xre3 E3 VSS VSS rppd w=4u l=0.69u

* ------------------------------------------------------------------------------
* Device Q3
* ------------------------------------------------------------------------------
* Three repeated Nx=8 instances, 24 emitters at 0.2 mA each: fT 154 GHz at
* 27 C and VCE 1.0 V (tables/hbt_ft.csv), so the common-base stage loses
* little current to its base up to 10.6 GHz.
xq3a C3 VB3 E3 VSS npn13G2 Nx=8
xq3b C3 VB3 E3 VSS npn13G2 Nx=8
xq3c C3 VB3 E3 VSS npn13G2 Nx=8

* ------------------------------------------------------------------------------
* Collector feed and output
* ------------------------------------------------------------------------------
* 95 ohm, 0.46 V at 4.8 mA, keeps Q3 off saturation at slow_cold
xrfeed VDD VC3F VSS rppd w=8u l=2.65u

* 20 pF VC3F decoupling
xcvc3a VC3F VSS cap_cmim w=57.68u l=57.68u
xcvc3b VC3F VSS cap_cmim w=57.68u l=57.68u
xcvc3c VC3F VSS cap_cmim w=57.68u l=57.68u
xcvc3d VC3F VSS cap_cmim w=57.68u l=57.68u

* output DC block, 5 pF
xcout C3 RFOUT cap_cmim w=57.88u l=57.88u

.ends buffer
