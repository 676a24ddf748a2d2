* Radial-trip pre1: rail-to-rail input, folded into rsil loads
.subckt pre1 vp vn o1p o1n nbias nsw ncas pbias psw pcas vdda vssa rload_l=570u

* nmos pair, 40 uA tail
* wide pairs sit near weak inversion for gm/Id about 15
XMN1A fb vp tn vssa sg13_hv_nmos w=32u l=1u ng=4
XMN1B fa vn tn vssa sg13_hv_nmos w=32u l=1u ng=4
XMNT tn nbias vssa vssa sg13_hv_nmos w=8u l=1.2u ng=4

* nmos current switch, halves to both fold nodes
XMNSA fa nsw tn vssa sg13_hv_nmos w=32u l=1u ng=4
XMNSB fb nsw tn vssa sg13_hv_nmos w=32u l=1u ng=4

* pmos pair, 40 uA tail
XMP1A gb vp tp vdda sg13_hv_pmos w=64u l=1u ng=8
XMP1B ga vn tp vdda sg13_hv_pmos w=64u l=1u ng=8
XMPT tp pbias vdda vdda sg13_hv_pmos w=16u l=1.2u ng=4

* pmos current switch
XMPSA ga psw tp vdda sg13_hv_pmos w=64u l=1u ng=8
XMPSB gb psw tp vdda sg13_hv_pmos w=64u l=1u ng=8

* folding sources, 100 uA
XMPFA fa pbias vdda vdda sg13_hv_pmos w=40u l=1.2u ng=10
XMPFB fb pbias vdda vdda sg13_hv_pmos w=40u l=1.2u ng=10
* narrow, to keep the drain capacitance on o1 small
XMPCA o1p pcas fa vdda sg13_hv_pmos w=16u l=0.5u ng=4
XMPCB o1n pcas fb vdda sg13_hv_pmos w=16u l=0.5u ng=4

* folding sinks, 50 uA
* their gm is near the input pairs' own, so they led the offset at 1.2u long
* 2.4u at the same W/L quarters their share, and ga and gb are low-impedance nodes
XMNFA ga nbias vssa vssa sg13_hv_nmos w=20u l=2.4u ng=5
XMNFB gb nbias vssa vssa sg13_hv_nmos w=20u l=2.4u ng=5
XMNCA o1p ncas ga vssa sg13_hv_nmos w=12u l=0.6u ng=3
XMNCB o1n ncas gb vssa sg13_hv_nmos w=12u l=0.6u ng=3

* rsil loads, 8 kohm at 7 ohm/sq, one shared length
XRLA o1p x1 vssa rsil w=0.5u l={rload_l}
XRLB o1n x1 vssa rsil w=0.5u l={rload_l}

* x1 carries a fixed 100 uA and lifts o1 above pre2's floor at ff_cold
* 6u rather than 8u, for 0.1 V over saturation of pre2's tail at ss_cold with low rsil
XMX1 x1 x1 vssa vssa sg13_hv_nmos w=6u l=1u ng=2

.ends pre1
