Radial-trip pre3 common-mode loop, two-injection probe and a step
* The loop is probed on the wire from the resistor midpoint (cmr) to the load gates (cmg),
* so both nodes keep their own capacitance.

.include supply.spice
vcm cm 0 {vdd/2}

xbias ibias nbias nsw ncas pbias psw pcas vdda 0 vdda 0 bias
xpre12 cm cm o2p o2n vdda vdda nbias nsw ncas pbias psw pcas 0 vdda 0 pre12
xpre3 o2p o2n o3p o3n cmr cmg nbias ncas vdda vdda 0 pre3
xout o3p o3n out nbias ncas vdda vdda 0 outstage
cwo2p o2p 0 8f
cwo2n o2n 0 8f
cwo3p o3p 0 8f
cwo3n o3n 0 8f
cload out 0 200f

* probe: series voltage and shunt current injection, and a 20 mV step in the wire
vinj cmg cmr dc 0 ac 0 pulse(0 20m 100n 0.2n 0.2n 1 2)
iinj 0 cmr dc 0 ac 0

.control
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10k 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10k 10g
let tv = -ac1.v(cmr)/ac1.v(cmg)
let ti = (-1-ac2.i(vinj))/ac2.i(vinj)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=10k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let pm_deg = 180 + phase_deg
print pm_deg

tran 0.1n 600n
meas tran start find v(cmr) at=99n
meas tran settled find v(cmr) at=590n
meas tran extreme min v(cmr) from=100n to=590n
let overshoot_pct = 100*(extreme-settled)/(settled-start)
print overshoot_pct
.endc
.end
