Bench bias source and convergence
=================================

An ideal 10 uA source into ibias stopped the operating point from converging. While the
solver searched, the source drove ibias far above vdda, and the kit's MOS models (compiled
Verilog-A) have no voltage limiting to pull it back.

We first fed ibias from a cascoded PMOS mirror on vdda. Its W/L of 1 could not carry 10 uA
inside 3.3 V, so its reference node sat at -0.34 V, and the node between its two output
devices floated whenever the output device was off. The transient then stopped with
"timestep too small" at the mirror's nodes on the trip of code 10 at 0.1 V common mode.

Next came an ideal source with a clamp diode from ibias to vdda. The operating point then
converged, but the same transient stopped at ss_cold and ff_cold, reported at the diode.
Changing abstol, vntol or rshunt moved the failure around, which points at the convergence
test rather than at the circuit.

The bench now uses a source with 0.3 V of compliance, 10 uA times tanh((vdda - ibias)/0.1 V).
It gives exactly 10 uA with ibias 1.4 to 1.6 V below vdda in operation, gives way as ibias
nears vdda while the solver searches, and has no convergence test of its own. The start-up
bench uses the same source, so its bias current is smaller while vdda is below about 1.8 V,
as it would be with a real source.

With the larger folding sinks, one offset sample at tt (seed 24) and one at ss_cold (seed 23)
stopped in the operating point. Gmin and source stepping both failed, and every node went to
nan, starting at ibias. A ``.nodeset`` of ibias at vdd - 1.4 V let both converge, but it
stopped pre12's own trip bench at node o2n, and once pre12's routing changed it stopped three
other offset samples. The offset deck now starts from a supply step with no operating point
(design note "Trip-point benches as one transient").

ngspice names the first unknown whose Newton update failed, and ibias is unknown 3 of every
deck, so "at ibias" in the messages above says where the list starts, not where the trouble
was (design note "Bench supply at power-on").
