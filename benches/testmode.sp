Radial-trip test-mode offset against a direct trip-point sweep
.include ../circuits/radial_trip.spice
.include ctrl_digital.spice
.include supply.spice

.include tester_sequence.spice

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap out radial_trip
cload out 0 200f

.control
set wr_singlescale
set wr_vecnames
save v(d) v(out) v(xdut.s) v(xdut.c0) v(xdut.c1) v(test_mode)
tran 1n 7.6u 0 5n
wrdata testmode.txt v(d) v(out) v(xdut.s) v(xdut.c0) v(xdut.c1) v(test_mode)
.endc
.end
