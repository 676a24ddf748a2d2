Radial-trip out held low: power-on without bias, en falling in a decision, en low
.include ../circuits/radial_trip.spice

* supplies as in supply_power_on.spice, ramped from 0 V, vddl first
.options rshunt=1e9
vddl vsupl 0 pwl(0 0 1u {vddl})
rsupl vsupl vddl 0.1
csupl vddl 0 100n
vdda vsupa 0 pwl(0 0 2u 0 3u {vdd})
rsupa vsupa vdda 0.1
csupa vdda 0 100n

* bias source of bench_bias.spice, arriving 50 us after vdda is up
vbon bon 0 pwl(0 0 53u 0 53.1u 1)
bref vdda ibias i = 10u*v(bon)*tanh((v(vdda)-v(ibias))/0.1)
cpin ibias 0 1p

* code 00, swap off, en high from vddl's own ramp until it falls 1 ns after the step
xbh0 hyst0 0 vddl 0 sg13g2_buf_1
xbh1 hyst1 0 vddl 0 sg13g2_buf_1
xbsw swap 0 vddl 0 sg13g2_buf_1
venable enable 0 pwl(0 1 55000.95n 1 55001.05n 0)
benin enin 0 v = v(vddl)*v(enable)
xben en enin vddl 0 sg13g2_buf_1

* input about vdda/2: 50 mV past the trip point through power-on and the wake, 50 mV
* below it, then a step to 10 mV past it at 55 us, then +-100 mV with en low
ecm cmn 0 vdda 0 0.5
vd d 0 pwl(0 50m 54.6u 50m 54.6001u -50m 55u -50m 55.0001u 10m
+ 55.3u 10m 55.301u 100m 55.8u 100m 55.801u -100m 56.3u -100m 56.301u 100m
+ 56.8u 100m 56.801u -100m 57.3u -100m 57.301u 100m 57.8u 100m 57.801u -100m)
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f

* Windows in which out must be low, read by benches/post_out_low.py: 3 from the start of
* the ramps until the bias arrives, 2 from the step for 300 ns, 1 with en low and the
* input swinging. Between 3 and 2 out must rise and fall, which shows the core awake
* before en falls.
vwin win 0 pwl(0 3 53u 3 53.0001u 0 55u 0 55.0001u 2 55.3u 2 55.3001u 1 58.3u 1 58.3001u 0)

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(en) v(d) v(out) v(win)
tran 1n 58.4u 0 50n uic
wrdata out_low.txt v(vdda) v(en) v(d) v(out) v(win)
.endc
.end
