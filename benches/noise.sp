Radial-trip input-referred noise of the preamplifier chain, code 00 at vdda/2
.include fixture.spice
.include ../circuits/radial_trip.spice
vd d 0 dc 0 ac 1

.control
* The 1 kohm source resistors belong to the bench, so they are made quiet here and the
* figure holds the swap gates and the three preamplifiers alone.
alter rsp resistance = 1m
alter rsn resistance = 1m

* small-signal estimate, ngspice has no noise in transient
noise v(xdut.o3p, xdut.o3n) vd dec 20 1k 100meg 1
setplot noise2
let onoise_uv = onoise_total*1e6
print onoise_uv
set onoise = $&onoise_uv

ac lin 1 1k 1k
let gain = mag(v(xdut.o3p) - v(xdut.o3n))
let gain_db = db(gain)
print gain_db
let vn_in_uv = $onoise/gain
print vn_in_uv
.endc
.end
