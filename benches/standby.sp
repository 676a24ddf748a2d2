Radial-trip standby current with en low, bench bias source off and then on
.include ../circuits/radial_trip.spice

* The figure is the current out of the core's ground pin, less what enters it through its
* signal pins, which is what vdda and vddl feed in. The shunts of rshunt return to node 0
* and not through that pin, so they give the operating point its foothold without adding
* to the figure. Read at the supplies, the 1 Gohm shunts of supply.spice would add 1.50 uA
* at tt, far more than the core's own draw. At 1e13 ohm the operating point converges at
* every corner, and the figure is within 0.2% of runs without shunts at the four corners
* where those converge (a start at the disabled levels; ss_cold failed). The shunts on the
* core's side of the input ammeters take about 0.3 pA from the figure, 0.6% at ss_cold.
.options rshunt=1e13
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vgnd gnda 0 0

* ammeters into the signal pins; ibias is left out because the bias source draws from vdda
vpin_inp inp core_inp 0
vpin_inn inn core_inn 0
vpin_hyst1 hyst1 core_hyst1 0
vpin_hyst0 hyst0 core_hyst0 0
vpin_swap swap core_swap 0
vpin_en en core_en 0
vpin_out out core_out 0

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

xdut vdda gnda vddl ibias core_inp core_inn core_hyst1 core_hyst0 core_swap core_en core_out
+ radial_trip
cload out 0 200f

.control
tran 10n 4u 0 20n

* source off, then on
let pins = i(vpin_inp) + i(vpin_inn) + i(vpin_hyst1) + i(vpin_hyst0) + i(vpin_swap)
+ + i(vpin_en) + i(vpin_out)
let core = i(vgnd) - pins
let supplies = -(i(vdda) + i(vddl))
meas tran core_off avg core from=1u to=2u
meas tran core_on avg core from=3u to=4u
meas tran supplies_off avg supplies from=1u to=2u
meas tran pins_off avg pins from=1u to=2u
meas tran buffers avg i(vddlb) from=1u to=4u
let standby_ua = core_off*1e6
let standby_bias_on_ua = core_on*1e6
let shunts_ua = (supplies_off - core_off)*1e6
let pins_ua = pins_off*1e6
let buffers_ua = -buffers*1e6
print standby_ua
print standby_bias_on_ua
print shunts_ua
print pins_ua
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
