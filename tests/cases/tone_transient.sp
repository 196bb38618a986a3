tone transient: 6 GHz source of known amplitude and a resistive supply load
* ==============================================================================
* tone_transient.sp  known 6 GHz amplitude and supply current
* ==============================================================================
* The 0.1 V peak tone across 50 ohm against -40 dBm available reads 30 dB.
* The supply of 1.8 V into 100 ohm draws 18 mA, which is 32.4 mW. The vector
* supply_current has the sign of a consumed current, which the tone
* measurement must refuse as a source's branch current.

* ------------------------------------------------------------------------------
* Tone and supply
* ------------------------------------------------------------------------------
vtone    rfout   0       dc 0 sin(0 0.1 6e9)
rload    rfout   0       50
vsup     vdd     0       dc 1.8
rsupply  vdd     0       100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 2n 0 2p
let supply_current = -i(vsup)
wrdata tone.dat v(rfout) i(vsup) supply_current
.endc
.end
