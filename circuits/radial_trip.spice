* Radial-trip comparator core
.subckt radial_trip vdda vssa vddl ibias inp inn hyst1 hyst0 swap en out

* bias
xbias ibias nbias nsw ncas pbias psw pcas e eb vdda vssa bias

* control bits and the enable into the vdda domain
* Weak buffers on c0b and c1b. With pre2's tail off, the fast edge of a switch in x1
* or x2 kicked o2p and o2n past vdda, beyond what pre3's input clamps hold. c0 and c1
* keep the default buffers, because a weak one's own gate kicked those bare nodes.
xls0 hyst0 c0 c0b vddl vdda vssa lshift wn_outb=0.5u ln_outb=1.5u wp_outb=1u lp_outb=1.5u
xls1 hyst1 c1 c1b vddl vdda vssa lshift wn_outb=0.5u ln_outb=1.5u wp_outb=1u lp_outb=1.5u
* Weak buffers give s and sb edges of a few ns. Faster ones coupled through the
* channels of the swap gates into inp and inn, which 1 kohm at the source let
* rise 0.18 V past vdda.
xlss swap s sb vddl vdda vssa lshift wn_out=0.5u ln_out=1.5u wp_out=1u lp_out=1.5u
+ wn_outb=0.5u ln_outb=1.5u wp_outb=1u lp_outb=1.5u
xlse en e eb vddl vdda vssa lshift

* signal path
xswap inp inn s sb vp vn vdda vssa swap
xpre12 vp vn o2p o2n c0b c1b nbias nsw ncas pbias psw pcas eb vdda vssa pre12
xpre3 o2p o2n o3p o3n cm3 cm3 nbias ncas e vdda vssa pre3
xout o3p o3n out nbias ncas e vdda vssa outstage

* estimated wire loads between blocks
cwvp vp vssa 15f
cwvn vn vssa 15f
cwo2p o2p vssa 8f
cwo2n o2n vssa 8f
cwo3p o3p vssa 8f
cwo3n o3n vssa 8f
cws s vssa 20f
cwsb sb vssa 20f
cwc0b c0b vssa 10f
cwc1b c1b vssa 10f
cwe e vssa 20f
cweb eb vssa 10f

.ends radial_trip
