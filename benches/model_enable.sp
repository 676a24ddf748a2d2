Radial-trip model with en low between two enabled spells, input 100 mV past either trip point
.include ../circuits/radial_trip.spice

* Supplies without the bench's bias source or rshunt, so i(vdda) is the model's own current.
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* code 00 and swap off through kit buffers on vddl
xbh0 hyst0 0 vddl 0 sg13g2_buf_1
xbh1 hyst1 0 vddl 0 sg13g2_buf_1
xbsw swap 0 vddl 0 sg13g2_buf_1
* en high, then low from 0.5 us to 1.5 us
ven enin 0 pwl(0 {vddl} 0.5u {vddl} 0.501u 0 1.5u 0 1.501u {vddl})
xben en enin vddl 0 sg13g2_buf_1

* input d about vdda/2, each side through 1 kohm, 100 mV either way every 100 ns
vd d 0 pulse(-100m 100m 50n 1n 1n 99n 200n)
vcm cmn 0 {vdd/2}
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f

.control
set wr_singlescale
set wr_vecnames
save v(en) v(out) i(vdda)
tran 1n 2u 0 1n
let supply = -i(vdda)
wrdata model_enable.txt v(en) v(out) supply
.endc
.end
