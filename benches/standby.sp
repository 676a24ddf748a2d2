Radial-trip standby current with en low, bench bias source off and then on
.include ../circuits/radial_trip.spice

* The supplies run without rshunt. The 1 Gohm shunts of supply.spice would add 1.49 uA at
* tt, far more than the core's own draw.
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* Without the shunts and from its default start, the operating point failed at ff_hot and
* fell back on ngspice's transient op at ss_cold, which left the idle tail nodes where its
* ramp put them and read 3.8 nA. Started at the disabled levels of the core's lines, Newton
* converges at every corner, with gmin stepping at ss_cold.
.nodeset v(en)=0 v(xdut.e)=0 v(xdut.eb)={vdd} v(ibias)=0 v(out)=0
.nodeset v(xdut.nbias)=0 v(xdut.nsw)=0 v(xdut.ncas)=0
.nodeset v(xdut.pbias)={vdd} v(xdut.psw)={vdd} v(xdut.pcas)={vdd}

* The bench's control buffers have a vddl source of their own, so the figure is the
* core's own draw. Their own draw is printed beside it.
vddlb vddlb 0 {vddl}
xbh0 hyst0 0 vddlb 0 sg13g2_buf_1
xbh1 hyst1 0 vddlb 0 sg13g2_buf_1
xbsw swap 0 vddlb 0 sg13g2_buf_1
xben en 0 vddlb 0 sg13g2_buf_1

* bias source of bench_bias.spice, off up to 2 us
vbon bon 0 pwl(0 0 2u 0 2.1u 1)
bref vdda ibias i = 10u*v(bon)*tanh((v(vdda)-v(ibias))/0.1)
cpin ibias 0 1p

* input 50 mV past the trip point at vdda/2, which would set out high
vcm cmn 0 {vdd/2}
vd d 0 50m
ep srcp cmn d 0 0.5
en srcn cmn d 0 -0.5
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f

.control
tran 10n 4u 0 20n

* source off, then on
meas tran ivdda_off avg i(vdda) from=1u to=2u
meas tran ivddl_off avg i(vddl) from=1u to=2u
meas tran ivdda_on avg i(vdda) from=3u to=4u
meas tran ivddl_on avg i(vddl) from=3u to=4u
meas tran ibuffers avg i(vddlb) from=1u to=4u
let standby_ua = -(ivdda_off + ivddl_off)*1e6
let standby_vddl_ua = -ivddl_off*1e6
let standby_bias_on_ua = -(ivdda_on + ivddl_on)*1e6
let buffers_ua = -ibuffers*1e6
print standby_ua
print standby_vddl_ua
print standby_bias_on_ua
print buffers_ua

* ibias inside the rails with the source off and on
meas tran ibias_off_v avg v(ibias) from=1u to=2u
meas tran ibias_on_v avg v(ibias) from=3u to=4u
meas tran ibias_high max v(ibias)
meas tran ibias_low min v(ibias)
meas tran vdda_v avg v(vdda) from=1u to=4u
let ibias_past_rail_mv = (ibias_high - vdda_v)*1e3
if -ibias_low*1e3 > ibias_past_rail_mv
  let ibias_past_rail_mv = -ibias_low*1e3
end
print ibias_past_rail_mv

* out stays low throughout
meas tran out_high_v max v(out)
.endc
.end
