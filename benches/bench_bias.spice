* Radial-trip bench's 10 uA bias source

* 10 uA into ibias, with 0.3 V of compliance below vdda
* The kit's MOS models have no voltage limiting, so an ideal source can drive ibias
* far past vdda while the operating point is searched, and then none converges. A
* clamp diode there stalled the transient instead, so the source itself gives way.
* cpin stands for the bench's wiring to the pin.
bref vdda ibias i = 10u*tanh((v(vdda)-v(ibias))/0.1)
cpin ibias 0 1p
