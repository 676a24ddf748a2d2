* Radial-trip pre2: hysteresis set by the cross-coupled to diode load ratio
.subckt pre2 o1p o1n o2p o2n c0b c1b nbias eb vdda vssa

* nmos pair, 40 uA tail, V_ov0 about 0.29 V
XMNA o2n o1p t2 vssa sg13_hv_nmos w=5u l=1u ng=1
XMNB o2p o1n t2 vssa sg13_hv_nmos w=5u l=1u ng=1
XMNT t2 nbias vssa vssa sg13_hv_nmos w=8u l=1.2u ng=4

* tail held at vssa while disabled
* With o1 held low through pre1's cascodes, nbias falling through XMNT's overlap left t2
* floating 0.19 V below vssa at ff_cold. Minimum size, because a 10u long one put enough
* channel charge on t2 as eb fell to kick it 0.2 V below vssa.
XMET t2 eb vssa vssa sg13_hv_nmos w=0.3u l=0.6u ng=1

* diode loads, 13 unit fingers of 0.4u/0.5u
XMDA o2p o2p vdda vdda sg13_hv_pmos w=5.2u l=0.5u ng=13
XMDB o2n o2n vdda vdda sg13_hv_pmos w=5.2u l=0.5u ng=13

* base cross pair, 2 fingers, M = 0.15, always in
XMBA o2p o2n vdda vdda sg13_hv_pmos w=0.8u l=0.5u ng=2
XMBB o2n o2p vdda vdda sg13_hv_pmos w=0.8u l=0.5u ng=2

* cross pair x1, 15 fingers, M += 1.15 when c0b is low
* Each switch and its pull-down form an inverter, so x1's sources sit at vssa
* while x1 is out. Left floating there, they were kicked about 0.45 V past vdda
* by the edge of c0b.
XMS1A s1a c0b vdda vdda sg13_hv_pmos w=10u l=0.5u ng=2
XMS1B s1b c0b vdda vdda sg13_hv_pmos w=10u l=0.5u ng=2
XMR1A s1a c0b vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1
XMR1B s1b c0b vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1
XMX1A o2p o2n s1a vdda sg13_hv_pmos w=6u l=0.5u ng=15
XMX1B o2n o2p s1b vdda sg13_hv_pmos w=6u l=0.5u ng=15

* cross pair x2, 21 fingers, M += 1.6 when c1b is low
XMS2A s2a c1b vdda vdda sg13_hv_pmos w=10u l=0.5u ng=2
XMS2B s2b c1b vdda vdda sg13_hv_pmos w=10u l=0.5u ng=2
XMR2A s2a c1b vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1
XMR2B s2b c1b vssa vssa sg13_hv_nmos w=4u l=0.6u ng=1
XMX2A o2p o2n s2a vdda sg13_hv_pmos w=8.4u l=0.5u ng=21
XMX2B o2n o2p s2b vdda sg13_hv_pmos w=8.4u l=0.5u ng=21

.ends pre2
