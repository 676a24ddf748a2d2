Radial-trip supply current against input common mode, code 00, logic idle, input 50 mV past the trip point
.include supply.spice
.include ../circuits/radial_trip.spice

xbh0 hyst0 0 vddl 0 sg13g2_buf_1
xbh1 hyst1 0 vddl 0 sg13g2_buf_1
xbsw swap 0 vddl 0 sg13g2_buf_1
xben en vddl vddl 0 sg13g2_buf_1

* common mode in 17 levels of 1 us from 0.1 V to vdda - 0.1 V, each side through 1 kohm
bcm cmn 0 v = 0.1 + (vdd - 0.2)/16*min(floor(time/1u), 16)
vd d 0 dc 50m
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f

.control
save i(vdda) i(vddl) v(vdda)
tran 10n 17u

* mean over the last half of each level; the bench's 10 uA is counted with the core
let vdd_v = v(vdda)[0]
let level = 0
while level < 17
  let from = level*1u + 0.5u
  let to = level*1u + 0.99u
  meas tran ia avg i(vdda) from=$&from to=$&to
  meas tran il avg i(vddl) from=$&from to=$&to
  let cm = 0.1 + level*(vdd_v - 0.2)/16
  let iq = -(ia + il)*1e6
  echo "# cm_v $&cm iq_ua $&iq"
  if level eq 0
    let iq_low_ua = iq
  end
  if level eq 8
    let iq_mid_ua = iq
  end
  if level eq 16
    let iq_high_ua = iq
  end
  let level = level + 1
end
print iq_low_ua
print iq_mid_ua
print iq_high_ua
.endc
.end
