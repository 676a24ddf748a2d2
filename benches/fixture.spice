* Radial-trip bench fixture: supplies, bias, control buffers, 1 kohm sources, 200 fF load
.param cm={vdd/2} code0=0 code1=0 swp=0

* The latches and the regenerating stages leave gmin stepping without a
* foothold; 10 Gohm on every node gives it one and moves no node by a
* measurable amount.
.options rshunt=1e10

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* the bench's 10 uA into ibias
* The kit's MOS models have no voltage limiting, so an unclamped source can drive ibias
* far past vdda while the operating point is searched, and then none converges. The
* bench's clamp diode bounds it and carries no current once the bias is up.
iref vdda ibias 10u
dclamp ibias vdda dclamp
.model dclamp d is=1e-15

* control bits through kit buffers on vddl
vh0 h0in 0 {code0*vddl}
vh1 h1in 0 {code1*vddl}
vsw swin 0 {swp*vddl}
xbh0 hyst0 h0in vddl 0 sg13g2_buf_1
xbh1 hyst1 h1in vddl 0 sg13g2_buf_1
xbsw swap swin vddl 0 sg13g2_buf_1

* differential input d about cm, each side through 1 kohm
vcm cmn 0 {cm}
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap out radial_trip
cload out 0 200f
