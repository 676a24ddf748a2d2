* Radial-trip pre3: fully differential gain stage, resistive common-mode feedback
.subckt pre3 o2p o2n o3p o3n cmr cmg nbias ncas e vdda vssa

* nmos pair, 60 uA tail
* short, to keep the load on pre2 small
XMNA o3n o2p t3 vssa sg13_hv_nmos w=12u l=0.5u ng=2
XMNB o3p o2n t3 vssa sg13_hv_nmos w=12u l=0.5u ng=2
XMNC t3 ncas t3s vssa sg13_hv_nmos w=24u l=0.6u ng=6
XMNT t3s nbias vssa vssa sg13_hv_nmos w=12u l=1.2u ng=6

* input clamps while disabled
* With pre2's tail off, x1's switch turning on kicked o2p and o2n 0.16 V past vdda
* when the code changed. The two add about 0.03 ns of delay at ss_hot.
XMEA o2p e vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XMEB o2n e vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1

* pmos loads, gates at the resistor midpoint
* small, so their C_gs stays under 0.15 of the output node
* cmg and cmr are one net in use; the ports let a bench probe the loop on that wire
XMPA o3p cmg vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XMPB o3n cmg vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1

* common-mode sense, 2 x 25 kohm rppd
XRA o3p cmr vssa rppd w=0.5u l=48u
XRB o3n cmr vssa rppd w=0.5u l=48u

.ends pre3
