* pufstacklna gain change at -18 dBm, single-tone transient
* ==============================================================================
* compression.sp  6 GHz gain at -40 dBm and then -18 dBm
* ==============================================================================
* The two sources add in phase: the second starts on a whole period and
* lifts the EMF from the -40 dBm to the -18 dBm amplitude. Both stay silent
* through the code sweep and get their amplitudes just before the tone run.

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp
.include $ROOT/benches/fixture.sp

* EMF peak for available power P into 50 ohm: sqrt(8 x 50 x P)
vsmall  source  0           dc 0 sin(0 0 6e9 0)
vlarge  source2 source      dc 0 sin(0 0 6e9 3n)
rsource source2 rfin        50
* the load returns on the chip side
rload   rfout   chip_ground 50

.control
set num_threads=1
.include $ROOT/benches/code_sweep.inc
.include $ROOT/benches/trim_select.inc

* ------------------------------------------------------------------------------
* Tone transient at the trimmed code, 64 steps a period
* ------------------------------------------------------------------------------
alter @vsmall[sin] = [ 0 6.3246m 6e9 0 ]
alter @vlarge[sin] = [ 0 73.296m 6e9 3n ]
* The extracted core keeps no device names, so each stage's current is read
* at its coil: Q1's and Q2's emitters through Le and Le2, Q3's collector
* through Lc3 and the output capacitor into the load.
save v(rfout) @r.xlna.xle.rseries[i] @r.xlna.xle2.rseries[i]
+ @r.xlna.xlc3.rseries[i]
tran 2.6p 20n 0 2.6p
set wr_singlescale
set wr_vecnames
wrdata compression.dat v(rfout)

* peak signal current of each stage against its bias, at -18 dBm
let q1_current = @r.xlna.xle.rseries[i]
let q2_current = @r.xlna.xle2.rseries[i]
let q3_current = -@r.xlna.xlc3.rseries[i] - v(rfout)/50
meas tran q1_high max q1_current from=15n to=20n
meas tran q1_low  min q1_current from=15n to=20n
meas tran q1_bias avg q1_current from=15n to=20n
meas tran q2_high max q2_current from=15n to=20n
meas tran q2_low  min q2_current from=15n to=20n
meas tran q2_bias avg q2_current from=15n to=20n
meas tran q3_high max q3_current from=15n to=20n
meas tran q3_low  min q3_current from=15n to=20n
meas tran q3_bias avg q3_current from=15n to=20n
let q1_peak_share = (q1_high - q1_low)/(2*abs(q1_bias))
let q2_peak_share = (q2_high - q2_low)/(2*abs(q2_bias))
let q3_peak_share = (q3_high - q3_low)/(2*abs(q3_bias))
print q1_peak_share q2_peak_share q3_peak_share
.endc
.end
