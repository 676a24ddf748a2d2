* Radial-trip output stage: weakly regenerative pair, translator, inverter chain
.subckt outstage o3p o3n out nbias vdda vssa

* nmos pair, 60 uA tail
XMNA o4n o3p t4 vssa sg13_hv_nmos w=12u l=0.5u ng=2
XMNB o4p o3n t4 vssa sg13_hv_nmos w=12u l=0.5u ng=2
XMNT t4 nbias vssa vssa sg13_hv_nmos w=12u l=1.2u ng=6

* diode loads, 10 unit fingers of 0.5u/0.5u
XMDA o4p o4p vdda vdda sg13_hv_pmos w=5u l=0.5u ng=10
XMDB o4n o4n vdda vdda sg13_hv_pmos w=5u l=0.5u ng=10

* cross pair, 12 fingers, ratio 1.2 for a loop about 30 mV wide at this input
XMXA o4p o4n vdda vdda sg13_hv_pmos w=6u l=0.5u ng=12
XMXB o4n o4p vdda vdda sg13_hv_pmos w=6u l=0.5u ng=12

* translator to one rail-to-rail node
* The side that is on mirrors 3/10 of the whole tail, about 19 uA, which is a
* static part of iq. Three fingers keep iq under 460 uA for 0.1 ns of delay.
XMPT1 nd o4n vdda vdda sg13_hv_pmos w=1.5u l=0.5u ng=3
XMPT2 nq o4p vdda vdda sg13_hv_pmos w=1.5u l=0.5u ng=3
XMNT1 nd nd vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XMNT2 nq nd vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1

* tapered inverters into 200 fF
XMN1 n1 nq vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XMP1 n1 nq vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XMN2 n2 n1 vssa vssa sg13_hv_nmos w=3u l=0.6u ng=1
XMP2 n2 n1 vdda vdda sg13_hv_pmos w=6u l=0.5u ng=2
XMN3 out n2 vssa vssa sg13_hv_nmos w=9u l=0.6u ng=3
XMP3 out n2 vdda vdda sg13_hv_pmos w=18u l=0.5u ng=6

.ends outstage
