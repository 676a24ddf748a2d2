* Radial-trip level shifter, vddl logic to vdda
.subckt lshift in q qb vddl vdda vssa wn_out=1u ln_out=0.6u wp_out=2u lp_out=0.5u
+ wn_outb=1u ln_outb=0.6u wp_outb=2u lp_outb=0.5u

* pull-down gate drivers on vddl
* Each pull-down turns on quickly and off slowly, through the long NMOS, so the
* latch node that it held low is taken up by its pull-up before it is let go.
* A fast turn-off left that node floating and kicked it 0.45 V below vssa.
XMLN inb in vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1
XMLP inb in vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
XMFN inx in vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFP inx in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1
XMGN ing inx vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1
XMGP ing inx vddl vddl sg13_lv_pmos w=0.3u l=0.13u ng=1

* pull-downs
* 8u because a 1.08 V gate drive must overpower the latch pull-up at sf, -40 C
XMN1 n1 ing vssa vssa sg13_hv_nmos w=8u l=0.6u ng=1
XMN2 n2 inb vssa vssa sg13_hv_nmos w=8u l=0.6u ng=1

* cascodes
* Gates on vdda keep the pull-downs' gate edges off a latch node that is high,
* which their gate-drain capacitance kicked 0.1 V above vdda. With 3.6 V of
* gate drive they take little of the pull-downs' headroom.
XMA1 xb vdda n1 vssa sg13_hv_nmos w=2u l=0.6u ng=1
XMA2 x vdda n2 vssa sg13_hv_nmos w=2u l=0.6u ng=1

* cross-coupled pull-ups
* XMP1 has twice the drive of XMP2 so the latch settles with xb high when
* vdda ramps before vddl. Long channels keep both weak against the pull-downs,
* and the narrow ones keep the gate area that couples xb into x small.
XMP1 xb x vdda vdda sg13_hv_pmos w=0.3u l=0.5u ng=1
XMP2 x xb vdda vdda sg13_hv_pmos w=0.3u l=1u ng=1

* power-up skew
* While vddl is absent both pull-downs are off and x would float. XMK holds x
* low whenever xb is high, and it is off again once in is high, so it costs no
* static current. The gate capacitors drag xb up and x down with a fast vdda ramp.
XMK x xb vssa vssa sg13_hv_nmos w=0.3u l=2u ng=1
XMC1 vdda xb vdda vdda sg13_hv_pmos w=1u l=1u ng=1
XMC2 vssa x vssa vssa sg13_hv_nmos w=1u l=1u ng=1

* output buffers
* sized for 50 fF in under 1 ns at ss by default, q and qb each on its own
XMN3 q xb vssa vssa sg13_hv_nmos w={wn_out} l={ln_out} ng=1
XMP3 q xb vdda vdda sg13_hv_pmos w={wp_out} l={lp_out} ng=1
XMN4 qb x vssa vssa sg13_hv_nmos w={wn_outb} l={ln_outb} ng=1
XMP4 qb x vdda vdda sg13_hv_pmos w={wp_outb} l={lp_outb} ng=1

.ends lshift
