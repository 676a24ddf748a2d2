Radial-trip test-mode offset against a direct trip-point sweep
.include ../circuits/radial_trip.spice
.include ctrl_digital.spice
.include supply.spice

.include tester_sequence.spice

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f

* The controller's XSPICE devices make ngspice cut trtol from its default of 7 to 1. At 7
* no figure moved by more than 0.001 mV (samples 1 to 8), for a quarter less CPU time.
.option xtrtol=7

* Steps of up to 20 ns are 0.4 mV of a 20 mV/us ramp; the time-step control cuts far finer
* steps wherever out or a controller output moves.
.control
set wr_singlescale
set wr_vecnames
save v(d) v(out) v(xdut.s) v(xdut.c0) v(xdut.c1) v(test_mode) v(clk) v(sdi)
tran 1n 6.9u 0 20n
wrdata testmode.txt v(d) v(out) v(xdut.s) v(xdut.c0) v(xdut.c1) v(test_mode) v(clk) v(sdi)
.endc
.end
