Radial-trip output stage alone, up and down sweep at its own input
* The bench script adds o3cm, the common mode of o3 in the chain's operating point.
.include supply.spice

xbias ibias nbias nsw ncas pbias psw pcas vdda 0 vdda 0 bias

* differential sweep about o3cm; the stage's delay widens the loop by about 0.5 mV
vocm ocm 0 {o3cm}
vod od 0 pwl(0 -50m 0.2u -50m 2.2u 50m 4.2u -50m)
eop o3p ocm od 0 0.5
eon o3n ocm od 0 -0.5
xdut o3p o3n out nbias ncas vdda vdda 0 outstage
cload out 0 200f

.control
set wr_singlescale
set wr_vecnames
save v(od) v(out)
tran 1n 4.2u 0 2n
wrdata outstage.txt v(od) v(out)
.endc
.end
