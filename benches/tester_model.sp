Radial-trip tester sequence on the Verilog-A model with a known offset
.include ctrl_digital.spice
.include supply.spice

.include tester_sequence.spice

* model with a known offset, and a hysteresis that differs from code to code so that
* a code slipping between the two ramps moves the tester's figure
.param known_offset=3.7m
.model comparator radial_trip_model offset={known_offset} hys00=1.5m hys01=17m hys10=35m hys11=64m
ndut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out comparator
cload out 0 200f

* the known offset as a node of the record
vknown known 0 {known_offset}

* Steps of up to 20 ns are 0.4 mV of a 20 mV/us ramp; the time-step control cuts far finer
* steps wherever out or a controller output moves.
.control
set wr_singlescale
set wr_vecnames
save v(d) v(out) v(hyst0) v(hyst1) v(swap) v(test_mode) v(clk) v(sdi) v(known)
tran 1n 6.9u 0 20n
wrdata tester_model.txt v(d) v(out) v(hyst0) v(hyst1) v(swap) v(test_mode) v(clk) v(sdi) v(known)
.endc
.end
