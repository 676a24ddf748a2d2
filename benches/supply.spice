* Radial-trip bench supplies and the bench's 10 uA bias source

* The latches and the regenerating stages leave gmin stepping without a
* foothold. 1 Gohm on every node gives it one and moves no node by a
* measurable amount.
.options rshunt=1e9

* Each supply is a source with 0.1 ohm of output resistance and 100 nF of
* decoupling at the pin, as on a real bench. In DC and in an operating point it
* is the plain source (0.1 ohm drops under 50 uV at iq). A deck that starts
* from uic starts with the pins at 0 V and powers on over about 10 ns. An ideal
* source there put the full supply on a circuit at 0 V at t = 0, the solver cut
* its second step to 1e-14 s, and the Newton iteration cycled there until the
* transient stopped (design note "Bench supply at power-on").
vdda vsupa 0 {vdd}
rsupa vsupa vdda 0.1
csupa vdda 0 100n
vddl vsupl 0 {vddl}
rsupl vsupl vddl 0.1
csupl vddl 0 100n

* 10 uA into ibias, with 0.3 V of compliance below vdda
* The kit's MOS models have no voltage limiting, so an ideal source can drive ibias
* far past vdda while the operating point is searched, and then none converges. A
* clamp diode there stalled the transient instead, so the source itself gives way.
* cpin stands for the bench's wiring to the pin.
bref vdda ibias i = 10u*tanh((v(vdda)-v(ibias))/0.1)
cpin ibias 0 1p
