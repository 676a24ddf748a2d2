Radial-trip whole circuit with the controller, trip points and decisions at three common modes
.include ../circuits/radial_trip.spice
.include ctrl_digital.spice
.options rshunt=1e9

* Each place is 12.5 us: the common mode moves for 0.5 us, the trip points are
* found on ramps of 2 mV/us, and the four steps follow from 11 us on.
.param tp1=0.5u tp2=13u tp3=25.5u half={vdd/2}

* supplies and the bench's 10 uA, as in the fixture
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
bref vdda ibias i = 10u*tanh((v(vdda)-v(ibias))/0.1)
cpin ibias 0 1p

* controller in normal mode with hyst_in at 00, 50 MHz clock
vclk clk 0 pulse(0 {vddl} 10n 0.5n 0.5n 9.5n 20n)
vrst rst_n 0 pwl(0 0 95n 0 95.5n {vddl})
vsdi sdi 0 0
vhi0 hyst_in0 0 0
vhi1 hyst_in1 0 0
xctrl clk rst_n sdi hyst_in0 hyst_in1 hyst0 hyst1 swap test_mode vddl 0 ctrl_digital

* common mode 0.1 V, vdda/2, vdda - 0.1 V
vcm cmn 0 pwl(0 0.1 {tp2} 0.1 {tp2+0.5u} {half} {tp3} {half} {tp3+0.5u} {vdd-0.1})

* ramps
vramp ramp 0 pwl(0 -5m
+ {tp1+1u} -5m {tp1+6u} 5m {tp1+11u} -5m {tp1+11.1u} 0 {tp1+12.4u} 0 {tp1+12.5u} -5m
+ {tp2+1u} -5m {tp2+6u} 5m {tp2+11u} -5m {tp2+11.1u} 0 {tp2+12.4u} 0 {tp2+12.5u} -5m
+ {tp3+1u} -5m {tp3+6u} 5m {tp3+11u} -5m {tp3+11.1u} 0 {tp3+12.4u} 0 {tp3+12.5u} -5m)

* steps about the held trip points, 100 ps edges
vsel sel 0 pwl(0 0
+ {tp1+11u} 0 {tp1+11.1u} 1 {tp1+12.4u} 1 {tp1+12.5u} 0
+ {tp2+11u} 0 {tp2+11.1u} 1 {tp2+12.4u} 1 {tp2+12.5u} 0
+ {tp3+11u} 0 {tp3+11.1u} 1 {tp3+12.4u} 1 {tp3+12.5u} 0)
voff off 0 pwl(0 -50m
+ {tp1+11.5u} -50m {tp1+11.5001u} 10m {tp1+11.7u} 10m {tp1+11.8u} 50m
+ {tp1+12.2u} 50m {tp1+12.2001u} -10m {tp1+12.5u} -10m {tp1+12.6u} -50m
+ {tp2+11.5u} -50m {tp2+11.5001u} 10m {tp2+11.7u} 10m {tp2+11.8u} 50m
+ {tp2+12.2u} 50m {tp2+12.2001u} -10m {tp2+12.5u} -10m {tp2+12.6u} -50m
+ {tp3+11.5u} -50m {tp3+11.5001u} 10m {tp3+11.7u} 10m {tp3+11.8u} 50m
+ {tp3+12.2u} 50m {tp3+12.2001u} -10m {tp3+12.5u} -10m {tp3+12.6u} -50m)

* trip points held on 10 pF while out has not yet crossed in each ramp
* The controller allows one analysis a deck, so the steps cannot be placed from a
* measurement of an earlier run. The bench holds each trip point instead.
bhu1 0 hu1 i = ((time < {tp1+6u}) && (v(out) < {half})) ? 10m*(v(d)-v(hu1)) : 0
bhd1 0 hd1 i = ((time > {tp1+6u}) && (time < {tp1+11u}) && (v(out) > {half})) ? 10m*(v(d)-v(hd1)) : 0
bhu2 0 hu2 i = ((time > {tp2}) && (time < {tp2+6u}) && (v(out) < {half})) ? 10m*(v(d)-v(hu2)) : 0
bhd2 0 hd2 i = ((time > {tp2+6u}) && (time < {tp2+11u}) && (v(out) > {half})) ? 10m*(v(d)-v(hd2)) : 0
bhu3 0 hu3 i = ((time > {tp3}) && (time < {tp3+6u}) && (v(out) < {half})) ? 10m*(v(d)-v(hu3)) : 0
bhd3 0 hd3 i = ((time > {tp3+6u}) && (time < {tp3+11u}) && (v(out) > {half})) ? 10m*(v(d)-v(hd3)) : 0
chu1 hu1 0 10p
chd1 hd1 0 10p
chu2 hu2 0 10p
chd2 hd2 0 10p
chu3 hu3 0 10p
chd3 hd3 0 10p
bhref href 0 v = (time < {tp2}) ? ((time < {tp1+11.75u}) ? v(hu1) : v(hd1)) :
+ ((time < {tp3}) ? ((time < {tp2+11.75u}) ? v(hu2) : v(hd2)) :
+ ((time < {tp3+11.75u}) ? v(hu3) : v(hd3)))

* differential input d about the common mode, each side through 1 kohm
bd d 0 v = v(ramp) + v(sel)*(v(href) + v(off))
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap out radial_trip
cload out 0 200f

.control
set wr_singlescale
set wr_vecnames
save v(d) v(out) v(xdut.c0) v(xdut.c1) v(xdut.s) v(test_mode)
tran 1n 38u 0 5n
wrdata function.txt v(d) v(out) v(xdut.c0) v(xdut.c1) v(xdut.s) v(test_mode)
.endc
.end
