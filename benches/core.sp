* pufstacklna drawn core alone: 6 GHz gain and idle current at code 8
* ==============================================================================
* core.sp  drawn core in its top cell, gain and bias at code 8
* ==============================================================================
* The core closed by the top cell lna with the bench sources, ground return
* and ports of every bench, the pins held at code 8. An operating point gives
* the idle core current and Q3's bias, then S21 at 6 GHz. The gain is the
* figure that wire resistance moves: drops in the supply and return wires
* push Q3 into saturation well before the idle current changes.

.include $ROOT/circuit/lna.sp
.include $ROOT/circuit/match.sp
.include $ROOT/models/coil.sp
.include $ROOT/models/pad.sp
.include $ROOT/models/straps.sp

.include $ROOT/benches/fixture.sp

* the RF output port returns on the chip side
vport1 rfin  0           dc 0 ac 1 portnum 1 z0 50
vport2 rfout chip_ground dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Code 8 on the pins
* ------------------------------------------------------------------------------
let supply = @vsup[dc]
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $&supply

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* ngspice falls back to a transient when the operating point fails and
* reports success. A zero optran step turns that off, and strict error
* handling makes a failed operating point end the run with exit status 1.
optran 1 1 1 0 10u 0
set strict_errorhandling
op
let idle_ma    = i(vcore)*1e3
let idle_ratio = i(vcore)/10.9e-3
let q3_vce_v   = v(xlna.c3) - v(xlna.e3)
let q3_vbc_v   = v(xlna.xcore.vb3) - v(xlna.c3)
print idle_ma idle_ratio q3_vce_v q3_vbc_v

* ------------------------------------------------------------------------------
* Gain at 6 GHz
* ------------------------------------------------------------------------------
sp lin 1 6e9 6e9
let gain_db = db(s_2_1)
print gain_db
.endc
.end
