* ==============================================================================
* bias.sp  bias mirror and 4-bit current trim DAC
* ==============================================================================
.subckt bias VDD RAIL VSS IREF TRIM0 TRIM1 TRIM2 TRIM3 VB1 VB2 VB3 sum PULSE

* ------------------------------------------------------------------------------
* Input mirror
* ------------------------------------------------------------------------------
* The unit is IREF/52 = 1.92 uA, so every output follows IREF and the code.
xinput     IREF IREF VSS VSS     sg13_hv_nmos  w=104u l=4u ng=52             ; 52 unit fingers, gm/ID 6.4 /V

* ------------------------------------------------------------------------------
* DAC units
* ------------------------------------------------------------------------------
* Every unit is its own instance so that it draws its own mismatch. Units are
* 2u x 4u at gm/ID 6.4 /V, which gives a unit sigma of 1.6%. A fixed unit keeps
* a switch tied on, so that every unit sees the same series device.

* fixed, 17 units
xfixed01   fixed01 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed02   fixed02 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed03   fixed03 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed04   fixed04 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed05   fixed05 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed06   fixed06 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed07   fixed07 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed08   fixed08 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed09   fixed09 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed10   fixed10 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed11   fixed11 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed12   fixed12 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed13   fixed13 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed14   fixed14 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed15   fixed15 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed16   fixed16 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xfixed17   fixed17 IREF VSS VSS  sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xon01      sum VDD fixed01 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon02      sum VDD fixed02 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon03      sum VDD fixed03 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon04      sum VDD fixed04 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon05      sum VDD fixed05 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon06      sum VDD fixed06 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon07      sum VDD fixed07 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon08      sum VDD fixed08 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon09      sum VDD fixed09 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon10      sum VDD fixed10 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon11      sum VDD fixed11 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon12      sum VDD fixed12 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon13      sum VDD fixed13 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon14      sum VDD fixed14 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon15      sum VDD fixed15 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon16      sum VDD fixed16 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode
xon17      sum VDD fixed17 VSS   sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch tied on, 37 mV in triode

* TRIM0, 1 unit
xtrim0a    trim0a IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xswitch0a  sum TRIM0 trim0a VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode

* TRIM1, 2 units
xtrim1a    trim1a IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim1b    trim1b IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xswitch1a  sum TRIM1 trim1a VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch1b  sum TRIM1 trim1b VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode

* TRIM2, 4 units
xtrim2a    trim2a IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim2b    trim2b IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim2c    trim2c IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim2d    trim2d IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xswitch2a  sum TRIM2 trim2a VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch2b  sum TRIM2 trim2b VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch2c  sum TRIM2 trim2c VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch2d  sum TRIM2 trim2d VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode

* TRIM3, 8 units
xtrim3a    trim3a IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim3b    trim3b IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim3c    trim3c IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim3d    trim3d IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim3e    trim3e IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim3f    trim3f IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim3g    trim3g IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xtrim3h    trim3h IREF VSS VSS   sg13_hv_nmos  w=2u l=4u ng=1                ; unit, 1.6% sigma
xswitch3a  sum TRIM3 trim3a VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch3b  sum TRIM3 trim3b VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch3c  sum TRIM3 trim3c VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch3d  sum TRIM3 trim3d VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch3e  sum TRIM3 trim3e VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch3f  sum TRIM3 trim3f VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch3g  sum TRIM3 trim3g VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode
xswitch3h  sum TRIM3 trim3h VSS  sg13_hv_nmos  w=1u l=0.5u ng=1              ; switch, 37 mV in triode

* ------------------------------------------------------------------------------
* Output mirror
* ------------------------------------------------------------------------------
* PMOS fingers are 6u x 2u and carry 4 uA each at code 8 (48 uA over 12).
xsum       sum sum VDD VDD       sg13_hv_pmos  w=72u l=2u ng=12              ; 12 fingers, gm/ID 6.2 /V
xsource1   VB1 sum VDD VDD       sg13_hv_pmos  w=324u l=2u ng=54             ; 54 fingers for 216 uA
xsource3   VB3 sum VDD VDD       sg13_hv_pmos  w=318u l=2u ng=53             ; 53 fingers for 212 uA, Vdsat 0.23 V

* ------------------------------------------------------------------------------
* VB1, reference for Q1
* ------------------------------------------------------------------------------
* 25 pF (16 pF at least) shunts the diodes' noise away from the input ladder.
xdiode1a   VB1 VB1 VSS VSS       npn13G2       Nx=1                          ; 2 emitters against 54 in Q1
xdiode1b   VB1 VB1 VSS VSS       npn13G2       Nx=1                          ; own area draw, as Q1 repeats
xcap1a     VB1 VSS               cap_cmim      w=75u l=75u                   ; largest MIM (MIM.g), 8.4 pF
xcap1b     VB1 VSS               cap_cmim      w=75u l=75u                   ; largest MIM (MIM.g), 8.4 pF
xcap1c     VB1 VSS               cap_cmim      w=75u l=75u                   ; largest MIM (MIM.g), 8.4 pF

* ------------------------------------------------------------------------------
* VB2, divider for Q2
* ------------------------------------------------------------------------------
* VB2/RAIL = 0.944, fourteen bottom segments under a shorter top one, so
* that the head resistance and the sheet corner nearly cancel. It puts X
* near 0.71 V at slow_cold, where Q1's base-collector junction sets the
* floor. Retune the ratio with the top segment's length (8.49u is 2.25k,
* each 0.1u about 26 ohm).
xtop       RAIL VB2 VSS           rppd          w=1u l=7.0u b=0               ; 7 squares, 1.87k
xbottom1  VB2 bottom1 VSS       rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom2  bottom1 bottom2 VSS   rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom3  bottom2 bottom3 VSS   rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom4  bottom3 bottom4 VSS   rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom5  bottom4 bottom5 VSS   rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom6  bottom5 bottom6 VSS   rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom7  bottom6 bottom7 VSS   rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom8  bottom7 bottom8 VSS   rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom9  bottom8 bottom9 VSS   rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom10 bottom9 bottom10 VSS  rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom11 bottom10 bottom11 VSS rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom12 bottom11 bottom12 VSS rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom13 bottom12 bottom13 VSS rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xbottom14 bottom13 VSS VSS      rppd          w=1u l=8.49u b=0              ; 8.5 squares, 2.25k
xcap2      VB2 RAIL              cap_cmim      w=58u l=58u                   ; 5 pF, VB2 follows RAIL

* ------------------------------------------------------------------------------
* VB3, reference for Q3
* ------------------------------------------------------------------------------
xdiode3    VB3 VB3 emitter3 VSS  npn13G2       Nx=1                          ; 1 emitter against 24 in Q3
xemitter3  emitter3 VSS VSS      rppd          w=2u l=11.34u b=0             ; 24 x 62.5 = 1.5k, 5.7 squares
xshort3    emitter3 PULSE VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2           ; VB3 held at a VBE while the pulse charges it
xcap3a     VB3 VSS               cap_cmim      w=58u l=58u                   ; 5 pF
xcap3b     VB3 VSS               cap_cmim      w=58u l=58u                   ; 5 pF

.ends bias
