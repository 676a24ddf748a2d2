Trip-point benches as one transient
===================================

The first trip-point benches ran one transient for each ramp and moved the code and the
common mode with alterparam and reset in between. Each transient then began with an
operating point of the whole circuit at code 01 to 11, where pre2 is bistable, and those
operating points failed to converge at some corners ("Transient op failed", the trouble
reported at ibias, at the bias nodes or at o2n). Which ones failed moved with every change
of abstol, vntol, rshunt or gmin, so no option setting was a fix.

The hysteresis, offset, delay and decide benches now run one transient each, written by
benches/ramps.py. The only operating point is the first one, at code 00, and the codes and
common modes move inside the transient. The coarse trip points are held on capacitors in
the bench while out has not yet crossed, and the fine ramps, the delay steps and the
square wave are built on the held values. The post checks every step and the square wave
against the trip points that it measures from the fine ramps.

A few transients still stopped with "timestep too small" in the middle of a code-11 flip.
The solver had taken 5 ns steps up to the flip and could not recover. A largest step of
2 ns on the ramps (1 ns with steps or a square wave) removed those failures at the signoff
corners.

That one operating point still failed in two cases. With pre12 extracted, three of the 60
offset samples stopped in it (gmin and source stepping stalled at ibias), and a nodeset of
ibias only moved the failure to other samples. A copy with x1's switches on c0, which makes
pre2 bistable at code 00, failed it at ff_cold in hyst_mid. The offset and hyst_mid decks
now skip the operating point. Their transient starts with uic from a supply step, and the
first case starts 3 us later. The start-up bench shows the bias and every tail settled
within 1 us of a 1 us ramp at every corner, so 3 us is ample. All 60 offset samples then
converged, and hyst_mid read the same hysteresis as before at all five corners (0.32 and
64.09 mV at tt, ``signoff sim signoff/radial_trip.toml hyst_mid``, pre12 extracted).

The pre12_hyst deck of the pre12 configuration met the same failure once pre1 had its
hand-over and wider cascodes: its operating point at code 11 stopped with "timestep too
small" at ff_cold. It now powers on from a supply step with uic as well, and its ramps start
2 us later. It then read 68.8, 66.4 and 73.9 mV at tt, ss_hot and ff_cold, where the
operating-point deck had read 68.9, 66.8 and 74.0 mV on the drawing just before the cascodes
were widened.

Steps were later lengthened to save CPU time, bench by bench, comparing every figure at the
five corners. The hysteresis decks and the model's codes deck take up to 3 ns. At 4.5 ns and
longer a code-11 flip stopped with "timestep too small" again at one to three corners, and
3.5 and 4 ns ran through, so 3 ns keeps some room. The delay, decide and function decks work
at code 00 with steps and a square wave, whose every input edge is a breakpoint, and they take
up to 10 ns. They read the same delays within 0.001 ns and the same decisions as at 1 and
2 ns at all five corners.

The stops reported "at ibias" in this note had gone to NaN everywhere. ibias comes early in
ngspice's list of unknowns, so it is named first whatever node ran away (design note "Bench
supply at power-on").
