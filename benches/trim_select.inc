* ==============================================================================
* trim_select.inc  trimmed code on the pins, by the product procedure
* ==============================================================================
* A control fragment after code_sweep.inc. pufstacklna.trim picks the code
* from readings.txt and hands it over as a raw file. ngspice runs in the
* bench's own folder, so the package is found from the project root. The
* trim sources then hold that code, and the supply, IREF and EN their full
* values, both as DC and as flat PWL, so that a later transient starts
* settled and awake. A rejected reading stops the run.

let current_code8_ma = current8*1e3
print current_code8_ma

shell PYTHONPATH=$ROOT python3 -m pufstacklna.trim readings.txt --raw code.raw
load code.raw
let trim_code = code
let sweep = tran1.sweep
let current_trimmed = sweep[trim_code]
print trim_code

* shell variables outlive the plots of later analyses
set current_trimmed = "$&current_trimmed"
let supply_current8 = tran1.supply_current8
set supply_current8 = "$&supply_current8"

let level0 = (trim_code - 2*floor(trim_code/2))*tran1.supply
let level1 = (floor(trim_code/2) - 2*floor(trim_code/4))*tran1.supply
let level2 = (floor(trim_code/4) - 2*floor(trim_code/8))*tran1.supply
let level3 = floor(trim_code/8)*tran1.supply
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
alter @vtrim0[pwl] = [ 0 $&level0 1 $&level0 ]
alter @vtrim1[pwl] = [ 0 $&level1 1 $&level1 ]
alter @vtrim2[pwl] = [ 0 $&level2 1 $&level2 ]
alter @vtrim3[pwl] = [ 0 $&level3 1 $&level3 ]
let supply = tran1.supply
alter @vsup[pwl] = [ 0 $&supply 1 $&supply ]
alter @iref[pwl] = [ 0 100u 1 100u ]
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
