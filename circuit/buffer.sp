* ==============================================================================
* buffer.sp  common-base output current buffer
* ==============================================================================
* Q3's emitter takes Q2's collector current through Cc3 and reaches its bias
* resistor through the coil Le3 (ports E3 and E3FEED), which keeps that
* resistor's noise out of the band. Lc3 returns to VC3F, which sits about
* 0.48 V below VDD. The floor devices share the bias resistor and keep the
* VC3F feed carrying about 3 mA when Q3's bias is low or absent (power-up,
* low codes, no IREF), so that Q3 stays under 1.5 V at 1.89 V.

.subckt buffer VDD VSS IN VB3 C3 VC3F E3 E3FEED FLOOR RFOUT

* ------------------------------------------------------------------------------
* Input coupling and emitter bias
* ------------------------------------------------------------------------------
* 10 pF, 5 ohm at 3.1 GHz against Q3's 6 ohm input
xcc3a IN E3 cap_cmim w=57.68u l=57.68u
xcc3b IN E3 cap_cmim w=57.68u l=57.68u

* 59.6 ohm; with Le3's 2.7 ohm the 62.5 ohm, 0.3 V at 4.8 mA, that VB3's
* reference scales by 24; its length stays on the 5 nm grid
xre3 E3FEED VSS VSS rppd w=4u l=0.65u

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
* 90 ohm, 0.43 V at 4.8 mA, keeps Q3 off saturation at slow_cold and
* under 1.5 V at code 0 at 1.89 V
xrfeed VDD VC3F VSS rppd w=8u l=2.5u

* 20 pF VC3F decoupling
xcvc3a VC3F VSS cap_cmim w=57.68u l=57.68u
xcvc3b VC3F VSS cap_cmim w=57.68u l=57.68u
xcvc3c VC3F VSS cap_cmim w=57.68u l=57.68u
xcvc3d VC3F VSS cap_cmim w=57.68u l=57.68u

* output DC block, 5 pF
xcout C3 RFOUT cap_cmim w=57.88u l=57.88u

* ------------------------------------------------------------------------------
* Feed floor
* ------------------------------------------------------------------------------
* The floor devices share Q3's bias resistor: whichever side holds E3FEED
* higher carries its current, and both draw it through the VC3F feed. Their
* reference follows VDD less a VBE and puts E3FEED near 0.2 V at 1.89 V,
* under Q3's 0.3 V, so that at the trimmed code they take 0.07 mA at tt and
* 0.25 mA at fast_cold. Without them Q3 sees 1.89 V for the first 80 ns of
* power-up at fast_cold and with no IREF, and 1.5 V at code 0.

* Two repeated Nx=8 instances, 0.2 mA an emitter with Q3 off; half the
* emitters would double the current they take at fast_cold.
xfloora     VC3F FLOOR E3FEED VSS npn13G2 Nx=8
xfloorb     VC3F FLOOR E3FEED VSS npn13G2 Nx=8
* VBE reference, 40 uA
xfloordiode FLOOR FLOOR floorref VSS npn13G2 Nx=1
* 6.1k over 26.1k of VDD less a VBE sets the floor level
xfloorref   floorref VSS VSS rppd w=0.5u l=11.6u
* 20k, 40 uA from VDD
xfloortop   VDD FLOOR VSS rppd w=0.5u l=38.7u

.ends buffer
