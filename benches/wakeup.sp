Radial-trip wake-up from en rising, decisions on a 10 MHz square wave of +-10 mV, code 00
.include ../circuits/radial_trip.spice
.include supply.spice

* code 00, swap off, en from a vddl-domain source through a kit buffer
* The operating point is taken with en low, so the core starts at rest with its stages off.
xbh0 hyst0 0 vddl 0 sg13g2_buf_1
xbh1 hyst1 0 vddl 0 sg13g2_buf_1
xbsw swap 0 vddl 0 sg13g2_buf_1
ven enin 0 pwl(0 0 200n 0 200.1n {vddl})
xben en enin vddl 0 sg13g2_buf_1

* The square wave is centred on 0, not on a measured trip point. With nominal devices the
* code-00 loop centre at vdda/2 was within 0.003 mV of 0 at every corner (decide bench in
* runs/ci-cost, before the enable), far inside the 10 mV drive.
vcm cmn 0 {vdd/2}
vd d 0 pulse(-10m 10m 25n 0.1n 0.1n 49.9n 100n)
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f

* The record runs 1.25 us past en, so a wake slower than the 1 us limit is read and not
* cut off. Each decision costs about 150 time points, and a longer record costs CPU time
* in proportion. trtol 20 lets the step control take longer steps through each
* regeneration. Against the default of 7 it moved the decisions by at most 0.06 ns at tt,
* far inside the 12 ns allowed, and read the same wake-up time, for a quarter less CPU
* time. At 40 the run stopped at ff_cold with "timestep too small" as the core woke.
.option trtol=20
.control
set wr_singlescale
set wr_vecnames
save v(d) v(en) v(out)
tran 1n 1.45u 0 10n
wrdata wakeup.txt v(d) v(en) v(out)
.endc
.end
