Radial-trip preamplifier chain and output stage for the model's fit, code 00 at vdda/2
.include ../circuits/radial_trip.spice
.include supply.spice

* code 00 through kit buffers on vddl, swap off
xbh0 hyst0 0 vddl 0 sg13g2_buf_1
xbh1 hyst1 0 vddl 0 sg13g2_buf_1
xbsw swap 0 vddl 0 sg13g2_buf_1

* input d about vdda/2, each side through 1 kohm, with a large step each way
vd d 0 dc 0 ac 1 pwl(0 0 0.2u 0 0.2001u -100m 0.6u -100m 0.6001u 100m 1.0u 100m 1.0001u -100m)
vcm cmn 0 {vdd/2}
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap out radial_trip
cload out 0 200f

* output stage alone on a bias block of its own, swept up and down about the
* common mode of o3, which the control block copies from the operating point.
* Its delay on these ramps widens the loop by under 1 mV.
bref2 vdda ibias2 i = 10u*tanh((v(vdda)-v(ibias2))/0.1)
cpin2 ibias2 0 1p
xbias2 ibias2 nbias2 nsw2 ncas2 pbias2 psw2 pcas2 vdda 0 bias
vocm ocm 0 2
vod od 0 pwl(0 -50m 0.2u -50m 0.8u 50m 1.4u -50m)
eop alone_p ocm od 0 0.5
eon alone_n ocm od 0 -0.5
xalone alone_p alone_n alone_out nbias2 vdda 0 outstage
cload2 alone_out 0 200f

.control
set wr_singlescale
set wr_vecnames
op
let cm3 = (v(xdut.o3p) + v(xdut.o3n)) / 2
echo "o3_cm_v = $&cm3"
alter vocm dc = $&cm3

ac dec 20 100k 10g
let response_re = real(v(xdut.o3p) - v(xdut.o3n))
let response_im = imag(v(xdut.o3p) - v(xdut.o3n))
wrdata chain_ac.txt response_re response_im

tran 0.1n 1.4u 0 1n
let o3d = v(xdut.o3p) - v(xdut.o3n)
wrdata chain_tran.txt v(d) o3d v(out) v(od) v(alone_out)
.endc
.end
