Radial-trip propagation delay, code 00 at vdda/2
.include fixture.spice
.include ../circuits/radial_trip.spice
vd d 0 pwl(0 0 1u 0)

.control
set wr_singlescale
set wr_vecnames
op
let half = v(vdda)/2
set vmid = $&half

* trip points, coarse loop at 8 mV/us, then 1.2 mV/us across each
alter @vd[pwl] = [ 0 -20m 2.5u 20m 5u -20m ]
tran 10n 5u 0 10n
meas tran up find v(d) when v(out)=$vmid rise=1
meas tran dn find v(d) when v(out)=$vmid fall=1
let av = up - 3m
let bv = up + 0.5m
let cv = dn + 3m
let dv = dn - 0.5m
set a = $&av
set b = $&bv
set c = $&cv
set d = $&dv
alter @vd[pwl] = [ 0 -20m 0.1u -20m 0.2u $a 3.2u $b ]
tran 5n 3.2u 0 5n
wrdata trip_up.txt v(d) v(out)
meas tran upf find v(d) when v(out)=$vmid rise=1
set upv = $&upf
alter @vd[pwl] = [ 0 20m 0.1u 20m 0.2u $c 3.2u $d ]
tran 5n 3.2u 0 5n
wrdata trip_down.txt v(d) v(out)
meas tran dnf find v(d) when v(out)=$vmid fall=1
set dnv = $&dnf

* steps from 50 mV before to 10 mV past each trip point, 100 ps edges
let av = $upv - 50m
let bv = $upv + 10m
let cv = $dnv + 50m
let dv = $dnv - 10m
set a = $&av
set b = $&bv
set c = $&cv
set d = $&dv
alter @vd[pwl] = [ 0 $a 20n $a 20.1n $b 60n $b ]
tran 10p 60n 0 10p
wrdata step_rise.txt v(d) v(out)
alter @vd[pwl] = [ 0 $c 20n $c 20.1n $d 60n $d ]
tran 10p 60n 0 10p
wrdata step_fall.txt v(d) v(out)
.endc
.end
