Radial-trip input swap alone, on-resistance of the straight gates from 0 to vdda
.include ../circuits/swap.spice

vdda vdda 0 {vdd}
vs s 0 0
vsb sb 0 {vdd}

* 10 mV across each gate, both sides at the same level
* x sweeps 0 to 1 of vdda
vx x 0 0
ein inp 0 x 0 {vdd}
eon inn 0 inp 0 1
ep vp 0 inp 0 1
vpd vpx vp -10m
en vn 0 inp 0 1
vnd vnx vn -10m
xsw inp inn s sb vpx vnx vdda 0 swap

.control
dc vx 0 1 0.005
let rp = 10m/abs(i(vpd))
let rn = 10m/abs(i(vnd))
meas dc rp_max max rp
meas dc rn_max max rn
let rmax_ohm = rp_max
if rn_max gt rmax_ohm
  let rmax_ohm = rn_max
end
print rmax_ohm
.endc
.end
