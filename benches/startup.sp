Radial-trip start-up, vdda ramp with the bias source on and vddl 20 us late
.include ../circuits/radial_trip.spice
.options rshunt=1e9

* supplies, vdda over 10 us, vddl from 30 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 30u 0 31u {vddl})

* bias source and control buffers as in the fixture, bits at 0
bref vdda ibias i = 10u*tanh((v(vdda)-v(ibias))/0.1)
cpin ibias 0 1p
xbh0 hyst0 0 vddl 0 sg13g2_buf_1
xbh1 hyst1 0 vddl 0 sg13g2_buf_1
xbsw swap 0 vddl 0 sg13g2_buf_1

* 50 mV input at vdda/2 through 1 kohm
ecm cm 0 vdda 0 0.5
vdp srcp cm 25m
vdn srcn cm -25m
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap out radial_trip
cload out 0 200f

.control
save v(vdda) v(vddl) v(out) v(xdut.c0) v(xdut.c1) v(xdut.s)
save @n.xdut.xbias.xmn0.nsg13_hv_nmos[ids]
save @n.xdut.xpre12.xpre1.xmnt.nsg13_hv_nmos[ids] @n.xdut.xpre12.xpre1.xmpt.nsg13_hv_pmos[ids]
save @n.xdut.xpre12.xpre2.xmnt.nsg13_hv_nmos[ids]
save @n.xdut.xpre3.xmnt.nsg13_hv_nmos[ids] @n.xdut.xout.xmnt.nsg13_hv_nmos[ids]
tran 10n 40u 0 10n

* settling of every tail against its value at 29.9 us, before vddl comes
let settle = 0
foreach tail xbias.xmn0.nsg13_hv_nmos xpre12.xpre1.xmnt.nsg13_hv_nmos xpre12.xpre1.xmpt.nsg13_hv_pmos xpre12.xpre2.xmnt.nsg13_hv_nmos xpre3.xmnt.nsg13_hv_nmos xout.xmnt.nsg13_hv_nmos
  let current = abs(@n.xdut.{$tail}[ids])
  meas tran final find current at=29.9u
  let deviation = abs(current/final - 1)
  meas tran crossed when deviation=0.05 cross=last
  if crossed gt settle
    let settle = crossed
  end
end
* A bias that settles while vdda still ramps reads 0
let settled_at_us = settle*1e6
let settle_us = (settle - 10u)*1e6
if settle_us lt 0
  let settle_us = 0
end
print settled_at_us settle_us

* wake-up state just before vddl, and out once vddl is up
meas tran c0_early find v(xdut.c0) at=29.9u
meas tran c1_early find v(xdut.c1) at=29.9u
meas tran s_early find v(xdut.s) at=29.9u
meas tran out_early find v(out) at=29.9u
meas tran out_late find v(out) at=40u
meas tran supply find v(vdda) at=29.9u
let half = supply/2
let shifters_high = (c0_early gt half) + (c1_early gt half) + (s_early gt half)
let out_wrong_early = out_early lt half
let out_wrong_late = out_late lt half
print shifters_high out_wrong_early out_wrong_late
.endc
.end
