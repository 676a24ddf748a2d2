* CDL cases: a subcircuit without its .ends
.subckt open a b vss
XR1 a b vss rsil w=0.5u l=2u
