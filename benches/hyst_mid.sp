Radial-trip hysteresis at vdda/2, codes 00 and 11
.include fixture.spice
.include ../circuits/radial_trip.spice
vd d 0 pwl(0 0 1u 0)

.control
set wr_singlescale
set wr_vecnames
op
let half = v(vdda)/2
set vmid = $&half

* code 00: coarse loop at 8 mV/us, then 1.2 mV/us across each trip point
alterparam code0=0
alterparam code1=0
reset
alter @vd[pwl] = [ 0 -20m 2.5u 20m 5u -20m ]
tran 10n 5u 0 10n
meas tran up00 find v(d) when v(out)=$vmid rise=1
meas tran dn00 find v(d) when v(out)=$vmid fall=1
let av = up00 - 3m
let bv = up00 + 0.5m
let cv = dn00 + 3m
let dv = dn00 - 0.5m
set a = $&av
set b = $&bv
set c = $&cv
set d = $&dv
alter @vd[pwl] = [ 0 -20m 0.1u -20m 0.2u $a 3.2u $b ]
tran 5n 3.2u 0 5n
wrdata loop_00_up.txt v(d) v(out)
alter @vd[pwl] = [ 0 20m 0.1u 20m 0.2u $c 3.2u $d ]
tran 5n 3.2u 0 5n
wrdata loop_00_down.txt v(d) v(out)

* code 11: coarse loop at 100 mV/us
alterparam code0=1
alterparam code1=1
reset
alter @vd[pwl] = [ 0 -250m 2.5u 250m 5u -250m ]
tran 10n 5u 0 10n
meas tran up11 find v(d) when v(out)=$vmid rise=1
meas tran dn11 find v(d) when v(out)=$vmid fall=1
let av = up11 - 3m
let bv = up11 + 0.5m
let cv = dn11 + 3m
let dv = dn11 - 0.5m
set a = $&av
set b = $&bv
set c = $&cv
set d = $&dv
alter @vd[pwl] = [ 0 -250m 0.1u -250m 0.2u $a 3.2u $b ]
tran 5n 3.2u 0 5n
wrdata loop_11_up.txt v(d) v(out)
alter @vd[pwl] = [ 0 250m 0.1u 250m 0.2u $c 3.2u $d ]
tran 5n 3.2u 0 5n
wrdata loop_11_down.txt v(d) v(out)
.endc
.end
