* ==============================================================================
* stack.sp  current-reused pair of npn13G2 stages
* ==============================================================================
* Q1 and Q2 carry the same 5.5 mA. X is the AC ground between them (Cbyp),
* so Q1's collector sees Lc1 and Q2 sees Le2, both returned to X outside.

.subckt stack VSS RAIL VB2 B1 E1 C1 X CP B2 E2 C2 PK

* ------------------------------------------------------------------------------
* Lower device Q1
* ------------------------------------------------------------------------------
* Six repeated Nx=9 instances, 54 emitters at 0.10 mA each. At 0.10 mA per
* emitter and VCE 1.0 V, tables/hbt_noise.csv puts NFmin at its floor
* (0.42 dB at 10.6 GHz, 27 C), tables/hbt_ft.csv gives fT of 95 GHz at 27 C
* and VBE of 0.83 V at -20 C. Q1's mirror error is about 8% sigma: each
* instance draws its own 10% area error, so six instances against the two
* reference diodes give 10%/sqrt(6) and 10%/sqrt(2) in quadrature.
xq1a C1 B1 E1 VSS npn13G2 Nx=9
xq1b C1 B1 E1 VSS npn13G2 Nx=9
xq1c C1 B1 E1 VSS npn13G2 Nx=9
xq1d C1 B1 E1 VSS npn13G2 Nx=9
xq1e C1 B1 E1 VSS npn13G2 Nx=9
xq1f C1 B1 E1 VSS npn13G2 Nx=9

* last ladder resonator, 0.32 pF; kept small, since it lowers Q1's fT,
* and no smaller, since it steadies Q1's input against fT over corners
xcbe B1 E1 cap_cmim w=14.5u l=14.5u

* ------------------------------------------------------------------------------
* Node X and the coupling into Q2
* ------------------------------------------------------------------------------
* 10 pF AC ground, 5 ohm at 3.1 GHz; half returns to RAIL, so that X
* follows RAIL at half its step as EN rises and falls
xcbypa X VSS cap_cmim w=57.68u l=57.68u
xcbypb X RAIL cap_cmim w=57.68u l=57.68u

* series coupling with Ls2 and Q2's input
xccpl C1 CP cap_cmim w=36.99u l=36.99u

* VB2 feed, high against Q2's input
xrb2 VB2 B2 VSS rppd w=1u l=7.5u

* ------------------------------------------------------------------------------
* Upper device Q2
* ------------------------------------------------------------------------------
* six repeated Nx=9 instances, Q1's table point
xq2a C2 B2 E2 VSS npn13G2 Nx=9
xq2b C2 B2 E2 VSS npn13G2 Nx=9
xq2c C2 B2 E2 VSS npn13G2 Nx=9
xq2d C2 B2 E2 VSS npn13G2 Nx=9
xq2e C2 B2 E2 VSS npn13G2 Nx=9
xq2f C2 B2 E2 VSS npn13G2 Nx=9

* shunt-peak resistor, 8.9 ohm, comparable to Q3's input
xrpk C2 PK VSS rppd w=24u l=0.55u

.ends stack
