Radial-trip pre12 alone: code-11 trip width at vdda/2, one up and one down ramp
.include supply.spice
.include ../circuits/bias.spice
.include ../circuits/pre3.spice

xbias ibias nbias nsw ncas pbias psw pcas vdda 0 vdda 0 bias

* code 11: both cross pairs switched in
xdut vp vn o2p o2n 0 0 nbias nsw ncas pbias psw pcas 0 vdda 0 pre12
xload o2p o2n o3p o3n cm3 cm3 nbias ncas vdda vdda 0 pre3

* differential input d about vdda/2, each side through 1 kohm
* The deck powers on from a supply step (tran uic), because the operating point at code 11
* failed at ff_cold, and the ramps start 2 us later.
vd d 0 pwl(0 -150m 2300n -150m 5300n 150m 5600n 150m 8600n -150m)
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
vcm cmn 0 {vdd/2}
rsp srcp vp 1k
rsn srcn vn 1k

.control
save v(d) v(o2p) v(o2n)
tran 1n 8600n 0 2n uic
let dif = v(o2p) - v(o2n)
meas tran d_up find v(d) when dif=0 cross=1 from=2300n to=5600n
meas tran d_down find v(d) when dif=0 cross=1 from=5600n to=8600n
let trip11_mv = (d_up - d_down)*1e3
let center_mv = (d_up + d_down)*0.5e3
print trip11_mv
print center_mv
.endc
.end
