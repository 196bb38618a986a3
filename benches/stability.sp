* pufstacklna Rollett stability over every trim code
* ==============================================================================
* stability.sp  k and |delta| from 0.1 to 20 GHz at the 16 codes
* ==============================================================================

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
op
let supply = v(vsup)
set supply = "$&supply"

* worst case over the codes, kept in shell variables across the plots
set k_min = 1e9
set delta_max = 0
set k_min_code = -1
set delta_max_code = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = floor($code/8)*$supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  sp lin 200 0.1e9 20e9
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let k_code = real(vecmin(k))
  let delta_code = real(vecmax(mag(delta)))
  if k_code < $k_min
    set k_min = "$&k_code"
    set k_min_code = $code
  end
  if delta_code > $delta_max
    set delta_max = "$&delta_code"
    set delta_max_code = $code
  end
end
echo "k_min = $k_min"
echo "delta_max = $delta_max"
echo "k_min_code = $k_min_code"
echo "delta_max_code = $delta_max_code"
.endc
.end
