Radial-trip saturation margins of the current sources, cascodes and tails at input common modes of 0 V and vdda
.include supply.spice
.include ../circuits/radial_trip.spice

* code 00, no swap
xbh0 hyst0 0 vddl 0 sg13g2_buf_1
xbh1 hyst1 0 vddl 0 sg13g2_buf_1
xbsw swap 0 vddl 0 sg13g2_buf_1
xben en vddl vddl 0 sg13g2_buf_1

* 50 mV either side at a common mode of 0 V, then of vdda, each side through 1 kohm
vcm cmn 0 pwl(0 0 4u 0 5u {vdd})
vd d 0 pwl(0 50m 2u 50m 2.05u -50m 4u -50m 4.05u 50m 7u 50m 7.05u -50m)
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f

.control
* The hand-over devices carry current only near one rail, so each is judged at that end.
* The words both_ends, near_0v and near_vdda mark where each group starts.
set devices = ( both_ends xbias.xmn0.nsg13_hv_nmos xbias.xmnc0.nsg13_hv_nmos xbias.xmn1.nsg13_hv_nmos xbias.xmnc1.nsg13_hv_nmos xbias.xmn2.nsg13_hv_nmos xbias.xmnc2.nsg13_hv_nmos xbias.xmp0.nsg13_hv_pmos xbias.xmpc0.nsg13_hv_pmos xbias.xmp2.nsg13_hv_pmos xbias.xmpc2.nsg13_hv_pmos xpre12.xpre1.xmnt.nsg13_hv_nmos xpre12.xpre1.xmpt.nsg13_hv_pmos xpre12.xpre1.xmpfa.nsg13_hv_pmos xpre12.xpre1.xmpfb.nsg13_hv_pmos xpre12.xpre1.xmpca.nsg13_hv_pmos xpre12.xpre1.xmpcb.nsg13_hv_pmos xpre12.xpre1.xmnfa.nsg13_hv_nmos xpre12.xpre1.xmnfb.nsg13_hv_nmos xpre12.xpre1.xmnca.nsg13_hv_nmos xpre12.xpre1.xmncb.nsg13_hv_nmos xpre12.xpre2.xmnt.nsg13_hv_nmos xpre3.xmnt.nsg13_hv_nmos xpre3.xmnc.nsg13_hv_nmos xout.xmnt.nsg13_hv_nmos near_0v xpre12.xpre1.xmpk.nsg13_hv_pmos xpre12.xpre1.xmpx.nsg13_hv_pmos xpre12.xpre1.xmnxa.nsg13_hv_nmos xpre12.xpre1.xmnxb.nsg13_hv_nmos near_vdda xpre12.xpre1.xmnk.nsg13_hv_nmos xpre12.xpre1.xmny.nsg13_hv_nmos xpre12.xpre1.xmpya.nsg13_hv_pmos xpre12.xpre1.xmpyb.nsg13_hv_pmos )
foreach dev $devices
  strcmp marker $dev both_ends
  strcmp marker_low $dev near_0v
  strcmp marker_high $dev near_vdda
  if $marker ne 0 & $marker_low ne 0 & $marker_high ne 0
    save @n.xdut.{$dev}[vds] @n.xdut.{$dev}[vdss]
  end
end
save v(xdut.xpre12.o1p) v(xdut.xpre12.xpre2.t2)
tran 10n 9u 0 10n

* each state is sampled at its end
let least = 10
set worst = none
let at_low = 1
let at_high = 1
foreach dev $devices
  strcmp marker $dev both_ends
  strcmp marker_low $dev near_0v
  strcmp marker_high $dev near_vdda
  if $marker eq 0
    let at_low = 1
    let at_high = 1
    continue
  end
  if $marker_low eq 0
    let at_low = 1
    let at_high = 0
    continue
  end
  if $marker_high eq 0
    let at_low = 0
    let at_high = 1
    continue
  end
  let margin = abs(@n.xdut.{$dev}[vds]) - abs(@n.xdut.{$dev}[vdss])
  meas tran m0 find margin at=1.9u
  meas tran m1 find margin at=3.9u
  meas tran m2 find margin at=6.9u
  meas tran m3 find margin at=8.9u
  let low = min(m0, m1)
  let high = min(m2, m3)
  let low_mv = low*1000
  let high_mv = high*1000
  echo "# $dev margin_cm0_mv $&low_mv margin_cmvdd_mv $&high_mv"
  if at_low & low lt least
    let least = low
    set worst = $dev
  end
  if at_high & high lt least
    let least = high
    set worst = $dev
  end
end
let least_mv = least*1000
echo "# least margin at $worst"
print least_mv

* levels that the plan tracks
meas tran o1_cm0 find v(xdut.xpre12.o1p) at=1.9u
meas tran o1_cmvdd find v(xdut.xpre12.o1p) at=6.9u
meas tran t2_cm0 find v(xdut.xpre12.xpre2.t2) at=1.9u
meas tran t2_cmvdd find v(xdut.xpre12.xpre2.t2) at=6.9u
.endc
.end
