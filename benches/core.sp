* pufstacklna drawn core alone: idle core current at code 8
* ==============================================================================
* core.sp  drawn core with its coils, idle current at code 8
* ==============================================================================
* The core closed by lna.sp's coils on its coil ports, the input ladder from a
* 50 ohm source, and the 50 ohm load; the idle current depends on none of
* their values. Supply and IREF ramp over 100 ns while the pins hold code 8;
* the idle current is the core current averaged over the last 20 ns of 1 us,
* from a transient.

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
* Coils of lna.sp
* ------------------------------------------------------------------------------
xlg     m       b1      coil ind=0.664n
xle     e1      0       coil ind=0.264n
xlc1    c1      x       coil ind=0.335n
xls2    cp      b2      coil ind=0.307n
xle2    e2      x       coil ind=0.446n
xlpk    pk      vdd_pin coil ind=1.86n
xlc3    c3      vc3f    coil ind=2.20n
xle3    e3      e3feed  coil ind=3n

* ------------------------------------------------------------------------------
* Core, ladder, pad and loads
* ------------------------------------------------------------------------------
xcore   vdd_pin 0 iref trim0 trim1 trim2 trim3 vb1 b1 e1 c1 x cp b2 e2 pk c3
+ vc3f e3 e3feed rfout lna_core
xmatch  rfin    m       vb1     0       match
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
