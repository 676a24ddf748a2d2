One analysis for each deck with the controller
==============================================

The controller runs in d_cosim, and the compiled model cannot be restarted. A second tran in
the same deck ends ngspice without a message. The function and testmode decks therefore run
one transient each. The function bench cannot place its steps from the trip points of an
earlier run, so the bench holds each trip point on a 10 pF capacitor, tracked from the source
until out crosses on the ramp, and the steps are built on the held values. The same scheme
later served every trip-point bench, and benches/ramps.py now writes the function deck with
the others. The post checks
that every step sits within 0.1 mV of its intended level and fails the run otherwise.
