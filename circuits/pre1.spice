* Radial-trip pre1: rail-to-rail input, folded into rsil loads
.subckt pre1 vp vn o1p o1n nbias nsw ncas pbias psw pcas vdda vssa rload_l=570u

* nmos pair, 40 uA tail
* wide pairs sit near weak inversion for gm/Id about 15
XMN1A fb vp tn vssa sg13_hv_nmos w=32u l=1u ng=4
XMN1B fa vn tn vssa sg13_hv_nmos w=32u l=1u ng=4
XMNT tn nbias vssa vssa sg13_hv_nmos w=8u l=1.2u ng=4

* nmos current switch, takes the tail below about 1 V
XMNSA hn nsw tn vssa sg13_hv_nmos w=32u l=1u ng=4
XMNSB hn nsw tn vssa sg13_hv_nmos w=32u l=1u ng=4

* pmos pair, 40 uA tail
XMP1A gb vp tp vdda sg13_hv_pmos w=64u l=1u ng=8
XMP1B ga vn tp vdda sg13_hv_pmos w=64u l=1u ng=8
XMPT tp pbias vdda vdda sg13_hv_pmos w=16u l=1.2u ng=4

* pmos current switch, takes the tail near vdda
XMPSA hp psw tp vdda sg13_hv_pmos w=64u l=1u ng=8
XMPSB hp psw tp vdda sg13_hv_pmos w=64u l=1u ng=8

* hand-over near 0 V: the nmos tail, 2x, goes to the pmos pair
* gm/Id falls with current, so the pmos pair needs 3x its tail to
* make up the lost nmos gm (g_m(I) sweep at ss_cold and ff_hot)
XMPH hn hn vdda vdda sg13_hv_pmos w=16u l=1.2u ng=4
XMPK tp hn vdda vdda sg13_hv_pmos w=32u l=1.2u ng=8
XMPX hx hn vdda vdda sg13_hv_pmos w=8u l=1.2u ng=2

* extra sinks, 80 uA a side near 0 V: with the extra sources below they cancel the
* 40 uA gained by each pmos drain and the 20 uA lost by each nmos drain, and the
* sinks (130 uA) still exceed the 120 uA tail
XMNXD hx hx vssa vssa sg13_hv_nmos w=8u l=2.4u ng=2
XMNXA ga hx vssa vssa sg13_hv_nmos w=32u l=2.4u ng=8
XMNXB gb hx vssa vssa sg13_hv_nmos w=32u l=2.4u ng=8
XMNXY hy hx vssa vssa sg13_hv_nmos w=8u l=2.4u ng=2

* hand-over near vdda: the pmos tail, 1x, goes to the nmos pair
XMNH hp hp vssa vssa sg13_hv_nmos w=16u l=2.4u ng=4
XMNK tn hp vssa vssa sg13_hv_nmos w=16u l=2.4u ng=4
XMNY hy hp vssa vssa sg13_hv_nmos w=16u l=2.4u ng=4

* extra folding sources, 20 uA near 0 V and 40 uA near vdda, keep
* each load at 50 uA across the whole input range
XMPYD hy hy vdda vdda sg13_hv_pmos w=16u l=1.2u ng=4
XMPYA fa hy vdda vdda sg13_hv_pmos w=16u l=1.2u ng=4
XMPYB fb hy vdda vdda sg13_hv_pmos w=16u l=1.2u ng=4

* folding sources, 100 uA
XMPFA fa pbias vdda vdda sg13_hv_pmos w=40u l=1.2u ng=10
XMPFB fb pbias vdda vdda sg13_hv_pmos w=40u l=1.2u ng=10
* 24u keeps the sources saturated with 120 uA near 0 V, and no wider for o1's capacitance
XMPCA o1p pcas fa vdda sg13_hv_pmos w=24u l=0.5u ng=6
XMPCB o1n pcas fb vdda sg13_hv_pmos w=24u l=0.5u ng=6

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
