* amp: schematic for the kit's KLayout LVS

.SUBCKT amp inp inn out vdd vss ibias
MXMN1 out inp tail sub sg13_hv_nmos w=2u l=0.5u ng=2 m=1
MXMN2 mid inn tail sub sg13_hv_nmos w=2u l=0.5u ng=2 m=1
MXMT tail ibias vss sub sg13_hv_nmos w=4u l=1u ng=1 m=1
MXMP1 out mid vdd vdd_nwell sg13_hv_pmos w=3u l=0.5u ng=3 m=1
MXMP2 mid mid vdd vdd_nwell sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
RXRB ibias vdd sub rppd w=0.5u l=20u ps=0u b=0 m=1
Rxload.XRA out xload.m sub rsil w=0.5u l=5u ps=0u b=0 m=1
Rxload.XRB xload.m mid sub rsil w=0.5u l=5u ps=0u b=0 m=1
Rxtrim.XRA out xtrim.m sub rsil w=0.5u l=2.5u ps=0u b=0 m=1
Rxtrim.XRB xtrim.m mid sub rsil w=0.5u l=2.5u ps=0u b=0 m=1
Rptap1 vss sub ptap1 A=3.12p P=9.56u
Rptap2 vss sub ptap1 A=6.24p P=17.56u
Rntap1 vdd vdd_nwell ntap1 A=5p P=12u
Mdummy1 vss vss vss sub sg13_hv_nmos w=1u l=0.5u ng=1 m=1
Mdummy2 vdd vdd vdd vdd_nwell sg13_hv_pmos w=1u l=0.5u ng=1 m=1
Rdummy3 vss vss sub rsil w=0.5u l=5u ps=0u b=0 m=1
.ENDS
