* pufstacklna drawn core alone: idle core current at code 8
* ==============================================================================
* core.sp  drawn core in its top cell, idle current at code 8
* ==============================================================================
* The core closed by the top cell lna: its coils on the coil ports, the input
* ladder from a 50 ohm source and the 50 ohm load. Supply and IREF ramp over
* 100 ns while the pins hold code 8; the idle current is the core current
* averaged over the last 20 ns of 1 us, from a transient.

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp

* ------------------------------------------------------------------------------
* Supply through the bond wire
* ------------------------------------------------------------------------------
vsup    vsup    0       dc {vdd} pwl(0 0 100n {vdd})
rbond   vsup    vbond   0.5
lbond   vbond   vcore   1n
* core current probe
vcore   vcore   vdd_pin dc 0

* ------------------------------------------------------------------------------
* Reference current and trim pins at code 8
* ------------------------------------------------------------------------------
iref    vsup    iref    dc 100u pwl(0 0 100n 100u)
riref   vsup    iref    1meg
vtrim3  tdrive3 0       dc {vdd} pwl(0 0 100n {vdd})
rtrim0  0       trim0   1k
rtrim1  0       trim1   1k
rtrim2  0       trim2   1k
rtrim3  tdrive3 trim3   1k

* ------------------------------------------------------------------------------
* Top cell, pad and loads
* ------------------------------------------------------------------------------
xlna    rfin rfout vdd_pin 0 iref trim0 trim1 trim2 trim3 lna
xpad    rfin    0       pad
rsource rfin    0       50
rload   rfout   0       50

.control
set num_threads=1
save i(vcore)
tran 0.2n 1000n
meas tran idle_current avg i(vcore) from=980n to=1000n
let idle_ma = idle_current*1e3
let idle_ratio = idle_current/10.9e-3
print idle_ma idle_ratio
.endc
.end
