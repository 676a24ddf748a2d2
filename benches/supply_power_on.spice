* Radial-trip bench supplies for decks that power on from uic, and the bench's bias source

* gmin stepping needs a foothold on the latches, as in supply.spice
.options rshunt=1e9

* Each supply is a source with 0.1 ohm of output resistance and 100 nF of
* decoupling at the pin, as on a real bench, so the pins come up from 0 V in
* about 10 ns. An ideal source put the full supply on a circuit at 0 V at t = 0,
* the solver cut its second step to 1e-14 s, and the Newton iteration cycled
* there until the transient stopped (design note "Bench supply at power-on").
* Decks that start from an operating point keep the ideal sources, because the
* pins' network moved the small-signal response of the model bench's chain.
vdda vsupa 0 {vdd}
rsupa vsupa vdda 0.1
csupa vdda 0 100n
vddl vsupl 0 {vddl}
rsupl vsupl vddl 0.1
csupl vddl 0 100n

.include bench_bias.spice
