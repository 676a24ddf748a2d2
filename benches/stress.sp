Radial-trip largest gate and drain voltages of the hv devices over a common-mode sweep
.include ../circuits/radial_trip.spice
.include supply.spice

* every control bit toggles through the kit buffers
vh0 h0in 0 pulse(0 {vddl} 0.25u 1n 1n 0.25u 0.5u)
vh1 h1in 0 pulse(0 {vddl} 0.5u 1n 1n 0.5u 1u)
vsw swin 0 pulse(0 {vddl} 1u 1n 1n 1u 2u)
xbh0 hyst0 h0in vddl 0 sg13g2_buf_1
xbh1 hyst1 h1in vddl 0 sg13g2_buf_1
xbsw swap swin vddl 0 sg13g2_buf_1
* en falls for 0.4 us in the middle of the sweep, a wake included
ven enin 0 pwl(0 {vddl} 2.5u {vddl} 2.501u 0 2.9u 0 2.901u {vddl})
xben en enin vddl 0 sg13g2_buf_1

* the inputs sweep rail to rail and back with a 300 mV square on top
vcm cmn 0 pwl(0 0.15 2u {vdd-0.15} 4u 0.15)
vd d 0 pulse(-300m 300m 0 2n 2n 248n 500n)
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f

.control
set wr_singlescale
set wr_vecnames
tran 2n 4u 0 5n
wrdata stress.txt all
.endc
.end
