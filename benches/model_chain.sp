Radial-trip preamplifier chain for the model's fit, code 00 at vdda/2
.include ../circuits/radial_trip.spice
.include supply.spice

* code 00 through kit buffers on vddl, swap off
xbh0 hyst0 0 vddl 0 sg13g2_buf_1
xbh1 hyst1 0 vddl 0 sg13g2_buf_1
xbsw swap 0 vddl 0 sg13g2_buf_1
xben en vddl vddl 0 sg13g2_buf_1

* input d about vdda/2, each side through 1 kohm, with a large step each way
vd d 0 dc 0 ac 1 pwl(0 0 50n 0 50.1n -100m 200n -100m 200.1n 100m 350n 100m 350.1n -100m)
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
ac dec 20 100k 10g
let response_re = real(v(xdut.o3p) - v(xdut.o3n))
let response_im = imag(v(xdut.o3p) - v(xdut.o3n))
wrdata chain_ac.txt response_re response_im

* the first point is the operating point at d = 0, which sets the output stage's own run
tran 0.1n 500n 0 1n
let o3d = v(xdut.o3p) - v(xdut.o3n)
let o3cm = (v(xdut.o3p)[0] + v(xdut.o3n)[0]) / 2
echo "o3_cm_v = $&o3cm"
wrdata chain_tran.txt v(d) o3d v(out)
.endc
.end
