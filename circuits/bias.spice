* Radial-trip bias: low-voltage cascode mirror from the bench's 10 uA
.subckt bias ibias nbias nsw ncas pbias psw pcas e eb vdda vssa

* nmos reference
* 45 kohm sets ibias about 0.45 V above nref, so the sources keep 0.15 V over saturation
* the tap nswr, two thirds up, steers pre1's nmos current switch
XRN1 ibias nswr vssa rppd w=0.5u l=29u
XRN2 nswr nref vssa rppd w=0.5u l=57u
XMNC0 nref ibias nn vssa sg13_hv_nmos w=4u l=0.6u ng=1
XMN0 nn nref vssa vssa sg13_hv_nmos w=2u l=1.2u ng=1

* enable of the nmos lines
* The reference keeps the bench's current while e is low, so its decoupling stays
* charged and a wake only refills the stage gates. Only the lines to the stages switch.
* The pull-downs are weak, so each sink turns off over about 100 ns, after the cascode
* above it, and holds the node between them at vssa. Off together, the two gates kicked
* that node 0.3 V below vssa.
XMSN nbias e nref vssa sg13_hv_nmos w=4u l=0.5u ng=1
XMSW nsw e nswr vssa sg13_hv_nmos w=4u l=0.5u ng=1
XMDN nbias eb vssa vssa sg13_hv_nmos w=0.15u l=4u ng=1
XMDW nsw eb vssa vssa sg13_hv_nmos w=0.15u l=4u ng=1
* ncas has no pull-down. Its replica's own diodes take it down once the pmos side
* stops, because a pull-down took nbias2 down with it and left nn2 0.3 V below vssa.

* replica of the nmos reference for the cascode gates
* The cascode gates of every stage hang on ncas and are kicked whenever a stage
* regenerates. A replica fed from the pmos side keeps those kicks off the ibias pin.
XMP2 pp2 pbias vdda vdda sg13_hv_pmos w=4u l=1.2u ng=1
XMPC2 ncas pcas pp2 vdda sg13_hv_pmos w=8u l=0.6u ng=1
* XRN3 is 19u longer than XRN1, which puts ncas about 0.55 V above nbias, so pre1's sinks
* stay saturated under their cascodes' 70 uA near 0 V
XRN3 ncas nsw2 vssa rppd w=0.5u l=48u
XRN4 nsw2 nbias2 vssa rppd w=0.5u l=57u
XMNC2 nbias2 ncas nn2 vssa sg13_hv_nmos w=4u l=0.6u ng=1
XMN2 nn2 nbias2 vssa vssa sg13_hv_nmos w=2u l=1.2u ng=1

* pmos reference, fed by one nmos unit
* pcas sits well under pbias so the 100 uA folding sources keep 0.1 V over
* saturation at ff_hot, and psw halfway down lets pre1's pmos tail work at input vdda
XMN1 n1 nref vssa vssa sg13_hv_nmos w=2u l=1.2u ng=1
XMNC1 n1c ibias n1 vssa sg13_hv_nmos w=4u l=0.6u ng=1
XRP1 pbias psw vssa rppd w=0.5u l=66u
XRP2 psw pcas vssa rppd w=0.5u l=72u
XMPC0 pbias pcas pp vdda sg13_hv_pmos w=8u l=0.6u ng=1
XMP0 pp pbias vdda vdda sg13_hv_pmos w=4u l=1.2u ng=1

* enable of the pmos side
* Its unit and the replica's draw 20 uA from vdda, so both stop while e is low. The
* switch sits in the cascode's drain, where it takes headroom from neither mirror.
* pcas is pulled up fast and the source lines slowly, so each source holds the node
* under it at vdda while its cascode turns off.
XMSP pcas e n1c vssa sg13_hv_nmos w=4u l=0.5u ng=1
XMUB pbias e vdda vdda sg13_hv_pmos w=0.15u l=2u ng=1
XMUW psw e vdda vdda sg13_hv_pmos w=0.15u l=2u ng=1
XMUC pcas e vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1

* decoupling, about 0.4 pF each
* the lines are shared by every stage, so the stage that regenerates must not kick the others
XCN0 vssa nref vssa vssa sg13_hv_nmos w=10u l=10u ng=1
XCN1 vssa ibias vssa vssa sg13_hv_nmos w=10u l=10u ng=1
XCN3 vssa ncas vssa vssa sg13_hv_nmos w=10u l=10u ng=1
XCN2 vssa nswr vssa vssa sg13_hv_nmos w=10u l=10u ng=1
XCP0 vdda pbias vdda vdda sg13_hv_pmos w=10u l=10u ng=1
XCP1 vdda pcas vdda vdda sg13_hv_pmos w=10u l=10u ng=1
XCP2 vdda psw vdda vdda sg13_hv_pmos w=10u l=10u ng=1

.ends bias
