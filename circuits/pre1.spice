* Radial-trip pre1: rail-to-rail input, folded into rsil loads
.subckt pre1 vp vn o1p o1n nbias nsw ncas pbias psw pcas eb vdda vssa rload_l=570u

* nmos pair, 24 uA tail
* short and wide, for gm/Id about 26, so that a small tail gives the gain
XMN1A fb vp tn vssa sg13_hv_nmos w=64u l=0.6u ng=8
XMN1B fa vn tn vssa sg13_hv_nmos w=64u l=0.6u ng=8
XMNT tn nbias vssa vssa sg13_hv_nmos w=4.8u l=1.2u ng=2

* nmos current switch, takes the tail below about 1.2 V
* As wide as the pair, so it takes over where the common mode meets nsw. Most of
* the tail goes back to the fold nodes, where the pair drew it. One finger in four
* feeds the boost near 0 V.
XMNSA fa nsw tn vssa sg13_hv_nmos w=48u l=0.6u ng=6
XMNSB fb nsw tn vssa sg13_hv_nmos w=48u l=0.6u ng=6
XMNSR hn nsw tn vssa sg13_hv_nmos w=32u l=0.6u ng=4

* pmos pair, 32 uA tail
* twice the nmos pair's width, for a gm close to the nmos pair's on its larger tail
XMP1A gb vp tp vdda sg13_hv_pmos w=128u l=0.5u ng=16
XMP1B ga vn tp vdda sg13_hv_pmos w=128u l=0.5u ng=16
XMPT tp pbias vdda vdda sg13_hv_pmos w=12.8u l=1.2u ng=4

* pmos current switch, takes the tail near vdda
* Like the nmos switch, it hands the tail back to its fold nodes, and one finger in eight
* feeds the boost near vdda.
XMPSA ga psw tp vdda sg13_hv_pmos w=112u l=0.5u ng=14
XMPSB gb psw tp vdda sg13_hv_pmos w=112u l=0.5u ng=14
XMPSR hp psw tp vdda sg13_hv_pmos w=32u l=0.5u ng=4

* boost near 0 V: 6x the switch's hn share into the pmos tail, about 32 uA
* The extra sinks take back what the boost and the hn share add to each load,
* (hn + boost)/2 a side, so every load stays at 50 uA through the hand-over.
XMPH hn hn vdda vdda sg13_hv_pmos w=4u l=1.2u ng=1
XMPK tp hn vdda vdda sg13_hv_pmos w=24u l=1.2u ng=6
XMPX hx hn vdda vdda sg13_hv_pmos w=2u l=1.2u ng=1
XMNXD hx hx vssa vssa sg13_hv_nmos w=2u l=2.4u ng=1
XMNXA ga hx vssa vssa sg13_hv_nmos w=14u l=2.4u ng=8
XMNXB gb hx vssa vssa sg13_hv_nmos w=14u l=2.4u ng=8

* boost near vdda: 6x the switch's hp share into the nmos tail, about 24 uA,
* with extra fold sources that give back (hp + boost)/2 a side
XMNH hp hp vssa vssa sg13_hv_nmos w=4u l=2.4u ng=1
XMNK tn hp vssa vssa sg13_hv_nmos w=24u l=2.4u ng=6
XMNY hy hp vssa vssa sg13_hv_nmos w=2u l=2.4u ng=1
XMPYD hy hy vdda vdda sg13_hv_pmos w=2u l=1.2u ng=1
XMPYA fa hy vdda vdda sg13_hv_pmos w=14u l=1.2u ng=8
XMPYB fb hy vdda vdda sg13_hv_pmos w=14u l=1.2u ng=8

* folding sources, 92 uA: 50 uA load, the sink's 46 uA less the pmos half tail, the nmos half tail
XMPFA fa pbias vdda vdda sg13_hv_pmos w=36.8u l=1.2u ng=10
XMPFB fb pbias vdda vdda sg13_hv_pmos w=36.8u l=1.2u ng=10
XMPCA o1p pcas fa vdda sg13_hv_pmos w=24u l=0.5u ng=6
XMPCB o1n pcas fb vdda sg13_hv_pmos w=24u l=0.5u ng=6

* folding sinks, 46 uA: 30 uA over the pmos half tail, so a side can swing 30 uA at every
* common mode before its cascode cuts off
* 2.4u long, because their gm is near the input pairs' own
XMNFA ga nbias vssa vssa sg13_hv_nmos w=18.4u l=2.4u ng=5
XMNFB gb nbias vssa vssa sg13_hv_nmos w=18.4u l=2.4u ng=5
XMNCA o1p ncas ga vssa sg13_hv_nmos w=12u l=0.6u ng=3
XMNCB o1n ncas gb vssa sg13_hv_nmos w=12u l=0.6u ng=3

* pmos fold nodes held at vssa while disabled
* Left to leakage, they and the pmos tail had no operating point that the standby bench
* could find at ss_cold. Minimum size, for the least channel charge into ga and gb as eb
* falls.
XMEGA ga eb vssa vssa sg13_hv_nmos w=0.3u l=0.6u ng=1
XMEGB gb eb vssa vssa sg13_hv_nmos w=0.3u l=0.6u ng=1

* rsil loads, 8 kohm at 7 ohm/sq, one shared length
XRLA o1p x1 vssa rsil w=0.5u l={rload_l}
XRLB o1n x1 vssa rsil w=0.5u l={rload_l}

* x1 carries a fixed 100 uA and lifts o1 above pre2's floor at ff_cold
* 6u rather than 8u, for 0.1 V over saturation of pre2's tail at ss_cold with low rsil
XMX1 x1 x1 vssa vssa sg13_hv_nmos w=6u l=1u ng=2

.ends pre1
