* Radial-trip output stage: weakly regenerative pair, translator, inverter chain
.subckt outstage o3p o3n out nbias ncas e vdda vssa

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

* hold of out low while not (e and ready)
* Either pull-up beats XMNT2's mirrored current, so out also goes low when e falls
* in the middle of a decision. Both are narrow, for nq's load.
XMHE nq e vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
XMHR nq ready vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1

* ready: a copy of a cascoded sink, about 2.5 uA, against a weak pull-up, 0.9 uA at tt
* With no bias on nbias or ncas the pull-up takes r high and ready low. The pull-up is
* on for good, so r never floats, and it carries current only while the sink is on.
XMRS rs nbias vssa vssa sg13_hv_nmos w=0.5u l=1.2u ng=1
XMRC r ncas rs vssa sg13_hv_nmos w=0.5u l=0.6u ng=1
XMRU r vssa vdda vdda sg13_hv_pmos w=0.15u l=20u ng=1

* Schmitt inverter, r to ready
XMS1 sn r vssa vssa sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS2 ready r sn vssa sg13_hv_nmos w=0.5u l=0.5u ng=1
XMS3 sn ready vdda vssa sg13_hv_nmos w=0.3u l=0.5u ng=1
XMS4 sp r vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
XMS5 ready r sp vdda sg13_hv_pmos w=1u l=0.5u ng=1
XMS6 sp ready vssa vdda sg13_hv_pmos w=0.6u l=0.5u ng=1

* tapered inverters into 200 fF
XMN1 n1 nq vssa vssa sg13_hv_nmos w=1u l=0.6u ng=1
XMP1 n1 nq vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
XMN2 n2 n1 vssa vssa sg13_hv_nmos w=3u l=0.6u ng=1
XMP2 n2 n1 vdda vdda sg13_hv_pmos w=6u l=0.5u ng=2
XMN3 out n2 vssa vssa sg13_hv_nmos w=9u l=0.6u ng=3
XMP3 out n2 vdda vdda sg13_hv_pmos w=18u l=0.5u ng=6

.ends outstage
