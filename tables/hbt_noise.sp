hbt_noise npn13G2 minimum noise figure against collector current
* ==============================================================================
* hbt_noise.sp  npn13G2 NFmin, Zopt and Rn table
* ==============================================================================
.lib cornerHBT.lib hbt_typ

* ------------------------------------------------------------------------------
* bench
* ------------------------------------------------------------------------------
* Nx = 10, the largest PCell, keeps the optimum source resistance within
* 80 to 450 ohm.
vport1     port1      0         dc 0  ac 1  portnum 1  z0 50
vport2     port2      0         dc 0  ac 1  portnum 2  z0 50
cblock1    port1      base      1
cblock2    port2      collector 1
lfeed1     basefeed   base      1
lfeed2     collfeed   collector 1
vbase      basefeed   0         dc 0.8
vcollector collfeed   0         dc 1.0
xdut       collector  base      0  0  npn13G2 Nx=10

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
      let target = 10*20e-6*150^($point/19)
      meas dc vbe_v find v(base) when icsweep=$&target

      * operating point
      alter vbase dc = $&vbe_v
      op
      set opplot = $curplot
      let ic_a = -i(vcollector)

      * two-port noise, source at the circuit temperature
      foreach hertz 6e9 10.6e9
        sp lin 1 $hertz $hertz 1
        let zopt         = 50*(1 + SOpt)/(1 - SOpt)
        let freq_hz      = real(frequency)
        let nfmin_db     = real(NFmin)
        let nf50_db      = real(NF)
        let ropt_ohm     = real(zopt)
        let xopt_ohm     = imag(zopt)
        let rn_ohm       = real(Rn)
        let temp_c       = $celsius
        let vce_v        = $vce
        let target_a     = {$sweepplot}.target
        let vbe_v        = {$sweepplot}.vbe_v
        let ic_a         = {$opplot}.ic_a
        wrdata hbt_noise.dat temp_c vce_v freq_hz target_a ic_a vbe_v nfmin_db nf50_db ropt_ohm xopt_ohm rn_ohm
      end

      let next = $point + 1
      set point = $&next
    end
  end
end
.endc
.end
