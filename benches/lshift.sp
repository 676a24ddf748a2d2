Radial-trip level shifter alone, driven from a kit buffer on vddl
.include ../circuits/lshift.spice

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vin a 0 pulse(0 {vddl} 20n 0.2n 0.2n 40n 80n)
xbuf in a vddl 0 sg13g2_buf_1
xls in q qb vddl vdda 0 lshift
* the next stage's gates and the wire, as in the top netlist
cq q 0 20f
cqb qb 0 30f

.control
tran 10p 180n
let half_logic = v(vddl)[0]/2
let half_supply = v(vdda)[0]/2
set hl = $&half_logic
set hs = $&half_supply
meas tran q_high find v(q) at=55n
meas tran q_low find v(q) at=95n
meas tran q_high2 find v(q) at=135n
meas tran qb_low find v(qb) at=55n
meas tran rise trig v(in) val=$hl rise=1 targ v(q) val=$hs rise=1
meas tran fall trig v(in) val=$hl fall=1 targ v(q) val=$hs fall=1
let supply = 2*half_supply
let errors = (q_high lt 0.9*supply) + (q_low gt 0.1*supply) + (q_high2 lt 0.9*supply) + (qb_low gt 0.1*supply)
let tpd_rise_ns = rise*1e9
let tpd_fall_ns = fall*1e9
print errors tpd_rise_ns tpd_fall_ns
.endc
.end
