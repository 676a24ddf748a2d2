* Radial-trip bench fixture: supplies, bias, control and enable buffers, 1 kohm sources, 200 fF load
.param cm={vdd/2} code0=0 code1=0 swp=0

.include supply.spice

* control bits through kit buffers on vddl
vh0 h0in 0 {code0*vddl}
vh1 h1in 0 {code1*vddl}
vsw swin 0 {swp*vddl}
xbh0 hyst0 h0in vddl 0 sg13g2_buf_1
xbh1 hyst1 h1in vddl 0 sg13g2_buf_1
xbsw swap swin vddl 0 sg13g2_buf_1
xben en vddl vddl 0 sg13g2_buf_1

* differential input d about cm, each side through 1 kohm
vcm cmn 0 {cm}
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f
