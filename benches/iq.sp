Radial-trip quiescent current, code 00, logic idle, input 50 mV past the trip point
.include fixture.spice
.include ../circuits/radial_trip.spice
vd d 0 dc 50m

.control
* The bench's 10 uA is drawn from vdda, so it is counted with the core.
tran 10n 2u
meas tran ivdda avg i(vdda) from=1u to=2u
meas tran ivddl avg i(vddl) from=1u to=2u
let iq_ua = -(ivdda + ivddl)*1e6
let ivddl_ua = -ivddl*1e6
print iq_ua
print ivddl_ua
.endc
.end
