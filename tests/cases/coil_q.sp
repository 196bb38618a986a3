* ==============================================================================
* coil_q.sp  quality factor and inductance of the coil model
* ==============================================================================
.include ../../models/coil.sp

* ------------------------------------------------------------------------------
* Coils under test, driven by 1 A so that v = Z
* ------------------------------------------------------------------------------
iprobe1 0 node1 dc 0 ac 1
xcoil1  node1 0 coil ind=1n
iprobe5 0 node5 dc 0 ac 1
xcoil5  node5 0 coil ind=5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* band, 5 MHz steps so that 3.1, 5.73 and 10.6 GHz are points
ac lin 1501 3.1G 10.6G
let q1 = imag(v(node1))/real(v(node1))
let l1 = imag(v(node1))/(2*pi*real(frequency))
let q5 = imag(v(node5))/real(v(node5))
let l5 = imag(v(node5))/(2*pi*real(frequency))
wrdata coil_band.dat q1 l1 q5 l5
meas ac q1_3g1  find q1 at=3.1G
meas ac q1_5g73 find q1 at=5.73G
meas ac q1_10g6 find q1 at=10.6G
meas ac l1_3g1  find l1 at=3.1G
meas ac l1_5g73 find l1 at=5.73G
meas ac l1_10g6 find l1 at=10.6G
meas ac q5_3g1  find q5 at=3.1G
meas ac q5_5g73 find q5 at=5.73G
meas ac q5_10g6 find q5 at=10.6G
meas ac l5_3g1  find l5 at=3.1G
meas ac l5_5g73 find l5 at=5.73G
meas ac l5_10g6 find l5 at=10.6G

* wide range, 1 kHz to 25 GHz
ac dec 50 1k 25G
let q1 = imag(v(node1))/real(v(node1))
let q5 = imag(v(node5))/real(v(node5))
let r1 = real(v(node1))
let r5 = real(v(node5))
wrdata coil_wide.dat q1 q5 r1 r5
.endc
.end
