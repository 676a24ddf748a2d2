Radial-trip core's own vdda current for the model's fit, code 00, input 50 mV past the trip point
.include fixture.spice
.include ../circuits/radial_trip.spice
vd d 0 dc 50m

.control
op
* The model's ibias pin carries the bench's 10 uA itself, so bref's share is taken out.
let iq_a = -i(vdda) - @bref[i]
print iq_a
.endc
.end
