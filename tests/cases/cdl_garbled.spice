* CDL cases: one slip in each subcircuit
.subckt short_call a b vss
XR1 a b rsil w=0.5u l=2u
.ends short_call

.subckt unknown_parameter a b vss
XR1 a b vss rsil w=0.5u l={length}
.ends unknown_parameter

.subckt unknown_device a b vss
XR1 a b vss rnokit w=0.5u l=2u
.ends unknown_device

.subckt wire_load a b vss
XR1 a b vss rsil w=0.5u l=2u
cw a vss 10f
.ends wire_load

.subckt no_length d g s b
XM1 d g s b sg13_hv_nmos w=1u
.ends no_length

.subckt simulation_only d g s b
XM1 d g s b sg13_hv_nmos w=1u l=0.5u as=0
.ends simulation_only

.subckt wrong_ports a b vss
xpair a b garbled_pair
.ends wrong_ports

.subckt garbled_pair a b vss
XR1 a b vss rsil w=0.5u l=2u
.ends garbled_pair

.subckt two_substrates d g s b
XM1 d g s b sg13_hv_nmos w=1u l=0.5u
XM2 d g s s sg13_hv_nmos w=1u l=0.5u
.ends two_substrates
