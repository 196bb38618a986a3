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
save v(rfout) @q.xlna.xcore.xstack.xq1a.qnpn13g2[ic]
+ @q.xlna.xcore.xstack.xq2a.qnpn13g2[ic] @q.xlna.xcore.xbuffer.xq3a.qnpn13g2[ic]
tran 2.6p 20n 0 2.6p
set wr_singlescale
set wr_vecnames
wrdata compression.dat v(rfout)

* peak signal current of each stage against its bias, at -18 dBm
meas tran q1_high max @q.xlna.xcore.xstack.xq1a.qnpn13g2[ic] from=15n to=20n
meas tran q1_low  min @q.xlna.xcore.xstack.xq1a.qnpn13g2[ic] from=15n to=20n
meas tran q1_bias avg @q.xlna.xcore.xstack.xq1a.qnpn13g2[ic] from=15n to=20n
meas tran q2_high max @q.xlna.xcore.xstack.xq2a.qnpn13g2[ic] from=15n to=20n
meas tran q2_low  min @q.xlna.xcore.xstack.xq2a.qnpn13g2[ic] from=15n to=20n
meas tran q2_bias avg @q.xlna.xcore.xstack.xq2a.qnpn13g2[ic] from=15n to=20n
meas tran q3_high max @q.xlna.xcore.xbuffer.xq3a.qnpn13g2[ic] from=15n to=20n
meas tran q3_low  min @q.xlna.xcore.xbuffer.xq3a.qnpn13g2[ic] from=15n to=20n
meas tran q3_bias avg @q.xlna.xcore.xbuffer.xq3a.qnpn13g2[ic] from=15n to=20n
let q1_peak_share = (q1_high - q1_low)/(2*q1_bias)
let q2_peak_share = (q2_high - q2_low)/(2*q2_bias)
let q3_peak_share = (q3_high - q3_low)/(2*q3_bias)
print q1_peak_share q2_peak_share q3_peak_share
.endc
.end
