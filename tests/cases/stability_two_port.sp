* ==============================================================================
* stability_two_port.sp  stand-in two-port for the stability bench's control
* ==============================================================================
* The bench's sources by their names around a 50 ohm pi pad with S21 of 0.5
* (k 2.125, |delta| 0.25) and a forward transconductance that follows the
* code. The test sets the parameters and appends the bench's control block.

vsup    vsup    0       dc {vdd}
vcore   vsup    vdd_pin dc 0
vtrim0  trim0   0       dc 0
vtrim1  trim1   0       dc 0
vtrim2  trim2   0       dc 0
vtrim3  trim3   0       dc 0
* code 0 to 15 as a voltage
bcode   code    0       v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/{vdd}
* core current against the code
bload   vdd_pin 0       i = {current_zero} + {current_step}*v(code)

vport1  rfin    0       dc 0 ac 1 portnum 1 z0 50
vport2  rfout   0       dc 0 ac 1 portnum 2 z0 50
* pi pad, S21 0.5
rshunt1 rfin    0       150
rseries rfin    rfout   37.5
rshunt2 rfout   0       150
* forward gain against the code
bgain   0       rfout   i = ({gain_zero} + {gain_step}*v(code))*v(rfin)
