* ==============================================================================
* sleep.sp  EN: rail switch, bias off asleep, wake-up pulse
* ==============================================================================
* EN high: awake. Asleep RAIL sits at VSS, so every collector sits near its
* emitter; IREF's line and the PMOS mirror are off. As EN rises, a charge
* kick puts SUM near its level, and a pulse of about 45 ns charges VB1 and
* VB3 from VDD with ten more diodes on VB1, so that Q1 comes on near its
* current and not above it, while a follower holds X until Q2 answers.

.subckt sleep VDD VSS EN RAIL IREF SUM PULSE PULSEB VB1 VB2 VB3 X

* ------------------------------------------------------------------------------
* Rail switch
* ------------------------------------------------------------------------------
* 4400 um for 26 mV at 10.7 mA, slow_hot; 110 fingers of 40 um
xrail      RAIL gate VDD VDD     sg13_hv_pmos w=4400u l=0.4u ng=110
* gate driver; RAIL rises in about 5 ns, X follows at half through xcbypb
xgatep     gate EN VDD VDD       sg13_hv_pmos w=4u l=0.4u ng=1
xgaten     gate EN VSS VSS       sg13_hv_nmos w=4u l=0.45u ng=1
* RAIL to VSS asleep; no current flows with the switch open
xdown      RAIL enb VSS VSS      sg13_hv_nmos w=2u l=0.45u ng=1

* ------------------------------------------------------------------------------
* Bias asleep
* ------------------------------------------------------------------------------
xinvp      enb EN VDD VDD        sg13_hv_pmos w=2u l=0.4u ng=1
xinvn      enb EN VSS VSS        sg13_hv_nmos w=1u l=0.45u ng=1
* IREF line to VSS: DAC off; a flowing IREF reads about 0.2 V
xiref      IREF enb VSS VSS      sg13_hv_nmos w=2u l=0.45u ng=1
* mirror gate to VDD
xsumup     SUM EN VDD VDD        sg13_hv_pmos w=2u l=0.4u ng=1

* ------------------------------------------------------------------------------
* Charge kick on SUM
* ------------------------------------------------------------------------------
* 3.5 pF against SUM's 4 pF moves it 0.85 V of 1.8 V, about its level less
* a little: the DAC takes the rest down faster than xsum takes back an
* overshoot. Asleep both plates sit at VDD.
xkickp     kick EN VDD VDD       sg13_hv_pmos w=8u l=0.4u ng=1
xkickn     kick EN VSS VSS       sg13_hv_nmos w=4u l=0.45u ng=1
xkick      SUM kick              cap_cmim w=48u l=48u

* ------------------------------------------------------------------------------
* Wake-up pulse: EN high and EN delayed still low
* ------------------------------------------------------------------------------
* 19k into 2.4 pF, about 45 ns
xdelay     enb delayed VSS       rppd w=0.5u l=36u b=0
xdelaycap  delayed VSS           cap_cmim w=40u l=40u
xendp      ended delayed VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xendn      ended delayed VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* NOR of enb and ended
xnorp1     nor enb VDD VDD       sg13_hv_pmos w=4u l=0.4u ng=1
xnorp2     PULSE ended nor VDD   sg13_hv_pmos w=4u l=0.4u ng=1
xnorn1     PULSE enb VSS VSS     sg13_hv_nmos w=1u l=0.45u ng=1
xnorn2     PULSE ended VSS VSS   sg13_hv_nmos w=1u l=0.45u ng=1
xpulsep    PULSEB PULSE VDD VDD  sg13_hv_pmos w=2u l=0.4u ng=1
xpulsen    PULSEB PULSE VSS VSS  sg13_hv_nmos w=1u l=0.45u ng=1

* ------------------------------------------------------------------------------
* VB1 and VB3 charged during the pulse
* ------------------------------------------------------------------------------
* 2.2k with the switch: about 0.55 mA into VB1's 25 pF
xcharge1   charge1 PULSEB VDD VDD sg13_hv_pmos w=40u l=0.4u ng=4
xcharger1  charge1 VB1 VSS       rppd w=1u l=7u b=0
* ten more diodes on VB1 during the pulse hold Q1 near its current
xclamp     VB1 clampbase VSS VSS npn13G2 Nx=10
xclampon   VB1 PULSE clampbase VSS sg13_hv_nmos w=2u l=0.45u ng=1
xclampoff  clampbase PULSEB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* 2.5k into VB3's 10 pF, held at a VBE by xshort3 in the bias
xcharge3   charge3 PULSEB VDD VDD sg13_hv_pmos w=10u l=0.4u ng=1
xcharger3  charge3 VB3 VSS       rppd w=1u l=7.5u b=0


* ------------------------------------------------------------------------------
* X held during the pulse
* ------------------------------------------------------------------------------
* xccpl holds Q2's base to X, so Q2 answers Q1's first current only as xrb2
* recharges it; a follower from VB2 holds X within a VBE of VB2 meanwhile.
* Ten emitters carry a few mA at 0.3 mA each.
xhelper    RAIL hbase X VSS      npn13G2 Nx=10
* base current under 30 uA
xhelperon  VB2 PULSEB hbase RAIL sg13_hv_pmos w=4u l=0.4u ng=1
* base to X after the pulse, no reverse VBE
xhelperoff hbase PULSEB X VSS    sg13_hv_nmos w=1u l=0.45u ng=1

.ends sleep
