Radial-trip core's own vdda current for the model's fit, en low, bench bias source off
.include ../circuits/radial_trip.spice

* Node 0 is the vdda rail here, and the core's vdda pin draws through the ammeter vpin.
* With en low many nodes hang between devices that are off, and the operating point does
* not converge at every corner without rshunt. Its shunts return to node 0 and bypass
* vpin, so the reading keeps only how they move those nodes. That share falls as 1/R and
* is taken out by extrapolating runs at 1e12 and 1e13 ohm to no shunts.
.options rshunt=1e12

* Every source scales with sup. A plain operating point at 1e13 ohm failed at tt, 105 C,
* so each reading ends a DC sweep of sup from 0, which starts with every node at 0 V.
* A reading is printed only if its sweep reached the full supplies.
vsup sup 0 dc 1
evss vssa 0 sup 0 {-vdd}
vpin 0 vdda 0
evddl vddl vssa sup 0 {vddl}

* bench bias source off, only its wiring left on the pin
cpin ibias vssa 1p

* code 00 and en low through kit buffers on vddl, swap off
xbh0 hyst0 vssa vddl vssa sg13g2_buf_1
xbh1 hyst1 vssa vddl vssa sg13g2_buf_1
xbsw swap vssa vddl vssa sg13g2_buf_1
xben en vssa vddl vssa sg13g2_buf_1

* input 50 mV about vdda/2, each side through 1 kohm
ed d vssa sup 0 50m
ecm cmn vssa sup 0 {vdd/2}
ep srcp cmn d vssa 0.5
en srcn cmn d vssa -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda vssa vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out vssa 200f

.control
dc vsup 0 1 0.02
let last = length(i(vpin)) - 1
if v(sup)[last] > 0.999
  let istandby_1tohm_a = i(vpin)[last]
  print istandby_1tohm_a
end

option rshunt=1e13
dc vsup 0 1 0.02
let last = length(i(vpin)) - 1
if v(sup)[last] > 0.999
  let istandby_10tohm_a = i(vpin)[last]
  print istandby_10tohm_a
end
.endc
.end
