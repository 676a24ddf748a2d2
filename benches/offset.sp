Radial-trip untrimmed offset, code 00 loop centre at vdda/2
.include fixture.spice
.include ../circuits/radial_trip.spice
vd d 0 pwl(0 0 1u 0)

.control
set wr_singlescale
set wr_vecnames
op
let half = v(vdda)/2
set vmid = $&half

* coarse loop at 12 mV/us, then 1.2 mV/us across each trip point
alter @vd[pwl] = [ 0 -30m 5u 30m 10u -30m ]
tran 10n 10u 0 10n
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
alter @vd[pwl] = [ 0 -30m 0.1u -30m 0.2u $a 3.2u $b ]
tran 5n 3.2u 0 5n
wrdata loop_00_up.txt v(d) v(out)
alter @vd[pwl] = [ 0 30m 0.1u 30m 0.2u $c 3.2u $d ]
tran 5n 3.2u 0 5n
wrdata loop_00_down.txt v(d) v(out)
.endc
.end
