* ==============================================================================
* code_sweep.inc  idle core current at the 16 trim codes
* ==============================================================================
* A control fragment: one transient steps the codes of fixture.sp and writes
* readings.txt in the trim procedure's format. benches/trim.py pastes this
* text into its own deck, the other benches include it.

tran 0.2n 2300n
meas tran current0  avg i(vcore) from=780n to=800n
meas tran current1  avg i(vcore) from=880n to=900n
meas tran current2  avg i(vcore) from=980n to=1000n
meas tran current3  avg i(vcore) from=1080n to=1100n
meas tran current4  avg i(vcore) from=1180n to=1200n
meas tran current5  avg i(vcore) from=1280n to=1300n
meas tran current6  avg i(vcore) from=1380n to=1400n
meas tran current7  avg i(vcore) from=1480n to=1500n
meas tran current8  avg i(vcore) from=1580n to=1600n
meas tran current9  avg i(vcore) from=1680n to=1700n
meas tran current10 avg i(vcore) from=1780n to=1800n
meas tran current11 avg i(vcore) from=1880n to=1900n
meas tran current12 avg i(vcore) from=1980n to=2000n
meas tran current13 avg i(vcore) from=2080n to=2100n
meas tran current14 avg i(vcore) from=2180n to=2200n
meas tran current15 avg i(vcore) from=2280n to=2300n
meas tran supply    find v(vsup) at=2290n
meas tran supply_current8 avg i(vsup) from=1580n to=1600n

echo "0 $&current0"   > readings.txt
echo "1 $&current1"  >> readings.txt
echo "2 $&current2"  >> readings.txt
echo "3 $&current3"  >> readings.txt
echo "4 $&current4"  >> readings.txt
echo "5 $&current5"  >> readings.txt
echo "6 $&current6"  >> readings.txt
echo "7 $&current7"  >> readings.txt
echo "8 $&current8"  >> readings.txt
echo "9 $&current9"  >> readings.txt
echo "10 $&current10" >> readings.txt
echo "11 $&current11" >> readings.txt
echo "12 $&current12" >> readings.txt
echo "13 $&current13" >> readings.txt
echo "14 $&current14" >> readings.txt
echo "15 $&current15" >> readings.txt
compose sweep values $&current0 $&current1 $&current2 $&current3 $&current4
+ $&current5 $&current6 $&current7 $&current8 $&current9 $&current10
+ $&current11 $&current12 $&current13 $&current14 $&current15
echo "trim_readings_done"
