Radial-trip core's own vdda current for the model's fit, en low, bench bias source off
.include ../circuits/radial_trip.spice

* Supplies without rshunt. The 1 Gohm of supply.spice on every node would add about
* 3.6 nA a node at 3.6 V and swamp a standby current of tens of nA.
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* bench bias source off, only its wiring left on the pin
cpin ibias 0 1p

* code 00 and en low through kit buffers on vddl, swap off
xbh0 hyst0 0 vddl 0 sg13g2_buf_1
xbh1 hyst1 0 vddl 0 sg13g2_buf_1
xbsw swap 0 vddl 0 sg13g2_buf_1
xben en 0 vddl 0 sg13g2_buf_1

* input 50 mV about vdda/2, each side through 1 kohm
vd d 0 dc 50m
vcm cmn 0 {vdd/2}
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f

.control
op
let istandby_a = -i(vdda)
print istandby_a
.endc
.end
