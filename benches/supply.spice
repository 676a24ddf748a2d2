* Radial-trip bench supplies and the bench's 10 uA bias source

* The latches and the regenerating stages leave gmin stepping without a
* foothold. 1 Gohm on every node gives it one and moves no node by a
* measurable amount.
.options rshunt=1e9

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

.include bench_bias.spice
