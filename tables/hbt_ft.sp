hbt_ft npn13G2 transit frequency against collector current
* ==============================================================================
* hbt_ft.sp  npn13G2 fT, VBE, beta and gm table
* ==============================================================================
.lib cornerHBT.lib hbt_typ

* ------------------------------------------------------------------------------
* bench
* ------------------------------------------------------------------------------
vbase      base       0    dc 0.8  ac 1
vcollector collector  0    dc 1.0
xdut       collector  base 0  0    npn13G2 Nx=1

* ------------------------------------------------------------------------------
* sweep
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

foreach vce 0.6 1.0
  alter vcollector dc = $vce
  foreach celsius -20 27 85
    option temp=$celsius

    * VBE search range per temperature
    * Stop about 30 mV above 3 mA per emitter, because a sweep on to 1.1 V
    * at 85 C drove the self-heating model to NaN.
    let vstop  = 1.045 - 0.00072*($celsius + 20)
    let vstart = vstop - 0.32
    dc vbase $&vstart $&vstop 1m
    let icsweep = -i(vcollector)
    set sweepplot = $curplot

    set point = 0
    while $point < 20
      setplot $sweepplot
      let target = 20e-6*150^($point/19)
      meas dc vbe_v find v(base) when icsweep=$&target

      * operating point
      alter vbase dc = $&vbe_v
      op
      set opplot = $curplot
      let ic_a  = -i(vcollector)
      let beta  = i(vcollector)/i(vbase)

      * |h21| x f at 10 GHz, gm as |y21| at 1 GHz above the thermal corner
      * At 20 uA fT is only 25 GHz, and a read at 20 GHz came out 5% high.
      ac lin 10 1e9 10e9
      let h21 = mag(i(vcollector)/i(vbase))
      let y21 = mag(i(vcollector))
      meas ac h21_10g find h21 at=10e9
      meas ac gm_s    find y21 at=1e9
      set acplot = $curplot

      * one row per point, written from the single-point op plot
      setplot $opplot
      let ft_hz     = {$acplot}.h21_10g*10e9
      let gm_s      = {$acplot}.gm_s
      let temp_c    = $celsius
      let vce_v     = $vce
      let target_a  = {$sweepplot}.target
      let vbe_v     = {$sweepplot}.vbe_v
      wrdata hbt_ft.dat temp_c vce_v target_a ic_a vbe_v beta gm_s ft_hz

      let next = $point + 1
      set point = $&next
    end
  end
end
.endc
.end
