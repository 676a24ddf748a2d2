* Radial-trip level shifter, vddl logic to vdda
.subckt lshift in q qb vddl vdda vssa

* input complement on vddl
* near minimum, it only drives the gate of XMN2
XMLN inb in vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLP inb in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1

* pull-downs
* 8u because a 1.08 V gate drive must overpower the latch pull-up at sf, -40 C
XMN1 xb in vssa vssa sg13_hv_nmos w=8u l=0.6u ng=1
XMN2 x inb vssa vssa sg13_hv_nmos w=8u l=0.6u ng=1

* cross-coupled pull-ups
* XMP1 has twice the drive of XMP2 so the latch settles with xb high when
* vdda ramps before vddl. Long channels keep both weak against the pull-downs.
XMP1 xb x vdda vdda sg13_hv_pmos w=0.6u l=1u ng=1
XMP2 x xb vdda vdda sg13_hv_pmos w=0.6u l=2u ng=1

* power-up skew
* While vddl is absent both pull-downs are off and x would float. XMK holds x
* low whenever xb is high, and it is off again once in is high, so it costs no
* static current. The gate capacitors drag xb up and x down with a fast vdda ramp.
XMK x xb vssa vssa sg13_hv_nmos w=0.3u l=2u ng=1
XMC1 vdda xb vdda vdda sg13_hv_pmos w=1u l=1u ng=1
XMC2 vssa x vssa vssa sg13_hv_nmos w=1u l=1u ng=1

* output buffers
* sized for 50 fF in under 1 ns at ss
XMN3 q xb vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XMP3 q xb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XMN4 qb x vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XMP4 qb x vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1

.ends lshift
