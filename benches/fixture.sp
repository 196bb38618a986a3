* ==============================================================================
* fixture.sp  bench sources and loads around the top cell
* ==============================================================================
* Every bench drives the top cell through these parts. The trim sources carry
* the code sweep of code_sweep.inc as PWL; DC analyses use their dc values,
* which trim_select.inc sets.

* ------------------------------------------------------------------------------
* Supply through the bond wire
* ------------------------------------------------------------------------------
vsup    vsup    0       dc {vdd} pwl(0 0 100n {vdd})
rbond   vsup    vbond   0.5
lbond   vbond   vcore   1n
* core current probe
vcore   vcore   vdd_pin dc 0

* ------------------------------------------------------------------------------
* Reference current from the bench supply
* ------------------------------------------------------------------------------
iref    vsup    iref    dc 100u pwl(0 0 100n 100u)
riref   vsup    iref    1meg

* ------------------------------------------------------------------------------
* Trim pins, 1 kohm and 100 ps edges
* ------------------------------------------------------------------------------
* code 0 for 800 ns after power-up, then one code each 100 ns up to 15.
* VB1's 25 pF charges from the code 0 current, so start-up takes the longest.
vtrim0  tdrive0 0 dc 0 pwl(0 0 800n 0 800.1n {vdd} 900n {vdd} 900.1n 0 1000n 0 1000.1n {vdd}
+ 1100n {vdd} 1100.1n 0 1200n 0 1200.1n {vdd} 1300n {vdd} 1300.1n 0 1400n 0 1400.1n {vdd}
+ 1500n {vdd} 1500.1n 0 1600n 0 1600.1n {vdd} 1700n {vdd} 1700.1n 0 1800n 0
+ 1800.1n {vdd} 1900n {vdd} 1900.1n 0 2000n 0 2000.1n {vdd} 2100n {vdd} 2100.1n 0
+ 2200n 0 2200.1n {vdd} 2300n {vdd})
vtrim1  tdrive1 0 dc 0 pwl(0 0 900n 0 900.1n {vdd} 1100n {vdd} 1100.1n 0 1300n 0
+ 1300.1n {vdd} 1500n {vdd} 1500.1n 0 1700n 0 1700.1n {vdd} 1900n {vdd} 1900.1n 0
+ 2100n 0 2100.1n {vdd} 2300n {vdd})
vtrim2  tdrive2 0 dc 0 pwl(0 0 1100n 0 1100.1n {vdd} 1500n {vdd} 1500.1n 0 1900n 0
+ 1900.1n {vdd} 2300n {vdd})
vtrim3  tdrive3 0 dc 0 pwl(0 0 1500n 0 1500.1n {vdd} 2300n {vdd})
rtrim0  tdrive0 trim0   1k
rtrim1  tdrive1 trim1   1k
rtrim2  tdrive2 trim2   1k
rtrim3  tdrive3 trim3   1k

* ------------------------------------------------------------------------------
* Enable pin, 1 kohm and 100 ps edges
* ------------------------------------------------------------------------------
* High with the supply in every bench; the sleep benches drive it.
ven     endrive 0       dc {vdd} pwl(0 0 100n {vdd})
ren     endrive en      1k

* ------------------------------------------------------------------------------
* Ground return through the chip's ground bonds
* ------------------------------------------------------------------------------
* The IP's VSS is chip_ground. The input source, the supply and IREF return
* on the bench side (node 0); the pad and the 50 ohm load, which stands in
* for the on-chip mixer, return on the chip side.
rground 0           ground_bond 0.1
lground ground_bond chip_ground 0.1n

* ------------------------------------------------------------------------------
* Device and antenna pad
* ------------------------------------------------------------------------------
xlna    rfin rfout vdd_pin chip_ground en iref trim0 trim1 trim2 trim3 lna
xpad    rfin chip_ground pad

* ------------------------------------------------------------------------------
* Convergence
* ------------------------------------------------------------------------------
* 1 Tohm from every node to ground. On the extraction with resistance the
* first operating point failed at a node of an rppd chain, which Magic
* numbers afresh on each run; it moves no figure.
.option rshunt=1e12
