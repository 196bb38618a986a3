* pufstacklna Rollett stability over every trim code
* ==============================================================================
* stability.sp  k and |delta| from 0.1 to 20 GHz at the 16 codes
* ==============================================================================
* A code is measured when its operating point and S-parameters both give a
* new plot, its figures are finite and its core current lies above the
* floor devices' 4 mA and above the code below it. ngspice's fallback, a
* transient operating point, can land the core off without a word; the
* sp analysis repeats the op just run, so the op's current stands for it.
* The deck prints the count and stops with an error below 16.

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

* worst case over the codes, kept in shell variables across the plots;
* the first code measured replaces these
set k_min = 0
set delta_max = 0
set k_min_code = -1
set delta_max_code = -1
set codes_measured = 0
set last_plot = "$curplot"
set last_current = 4e-3
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code - 2*floor($code/2))*$supply
  let level1 = (floor($code/2) - 2*floor($code/4))*$supply
  let level2 = (floor($code/4) - 2*floor($code/8))*$supply
  let level3 = floor($code/8)*$supply
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  * a failed analysis leaves the last plot current
  op
  strcmp same_op "$curplot" "$last_plot"
  set last_plot = "$curplot"
  let current = i(vcore)
  set current = "$&current"
  sp lin 200 0.1e9 20e9
  strcmp same_sp "$curplot" "$last_plot"
  set last_plot = "$curplot"
  if $same_op = 0
    echo "code $code: no operating point"
  else
    if $same_sp = 0
      echo "code $code: no S-parameters"
    else
      let delta = s_1_1*s_2_2 - s_1_2*s_2_1
      let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
      let k_code = real(vecmin(k))
      let delta_code = real(vecmax(mag(delta)))
      echo "code $code: core current $current A, k $&k_code, |delta| $&delta_code"
      * inside let, > would redirect; NaN fails every comparison
      let finite = (k_code gt -1e30) and (k_code lt 1e30) and (delta_code gt -1e30) and (delta_code lt 1e30)
      let rising = $current gt $last_current
      if finite and rising
        set last_current = "$current"
        * the first code measured sets both figures
        let first = $codes_measured eq 0
        let lower = first or (k_code lt $k_min)
        let higher = first or (delta_code gt $delta_max)
        let count = $codes_measured + 1
        set codes_measured = "$&count"
        if lower
          set k_min = "$&k_code"
          set k_min_code = $code
        end
        if higher
          set delta_max = "$&delta_code"
          set delta_max_code = $code
        end
      end
    end
  end
end
echo "codes_measured = $codes_measured"
if $codes_measured < 16
  echo "stability: $codes_measured of 16 codes measured"
  quit 1
end
echo "k_min = $k_min"
echo "delta_max = $delta_max"
echo "k_min_code = $k_min_code"
echo "delta_max_code = $delta_max_code"
.endc
.end
