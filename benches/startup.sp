Radial-trip start-up, vdda ramp in 1 us with the bias source on and vddl 20 us late
.options rshunt=1e9

* supplies, vdda over 1 us, vddl from 21 us
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 21u 0 22u {vddl})

* bias source and control buffers as in the fixture, bits at 0
bref vdda ibias i = 10u*tanh((v(vdda)-v(ibias))/0.1)
cpin ibias 0 1p
xbh0 hyst0 0 vddl 0 sg13g2_buf_1
xbh1 hyst1 0 vddl 0 sg13g2_buf_1
xbsw swap 0 vddl 0 sg13g2_buf_1
* en follows vddl, so the core stays disabled until vddl arrives
xben en vddl vddl 0 sg13g2_buf_1

* 50 mV input at vdda/2 through 1 kohm
ecm cm 0 vdda 0 0.5
vdp srcp cm 25m
vdn srcn cm -25m
rsp srcp inp 1k
rsn srcn inn 1k

xdut vdda 0 vddl ibias inp inn hyst1 hyst0 swap en out radial_trip
cload out 0 200f

* The tail currents are saved by the .save lines that benches/startup.py adds, because
* the drawn pre12 has its devices renumbered by the extraction.
* Steps of up to 50 ns read every settling time within 0.001 us of 10 ns steps at tt and
* ss_cold, for two thirds of the CPU time.
.control
set wr_singlescale
set wr_vecnames
tran 10n 34u 0 50n
wrdata startup.txt all
.endc
.end
