* CDL cases: a small amplifier with an rsil pair called twice
.subckt amp inp inn out vdd vss ibias rl=20u
XMN1 out inp tail vss sg13_hv_nmos w=2u l=0.5u ng=2
XMN2 mid inn tail vss sg13_hv_nmos w=2u l=0.5u ng=2
XMT tail ibias vss vss sg13_hv_nmos w=4u l=1u
XMP1 out mid vdd vdd sg13_hv_pmos w=3u l=0.5u ng=3
XMP2 mid mid vdd vdd sg13_lv_pmos
+ w=1.5u l=0.13u
XRB ibias vdd vss rppd w=0.5u l={rl}
xload out mid vss rpair
xtrim out mid vss rpair half={rl/8}
.ends amp

.subckt rpair a b body half=5u
XRA a m body rsil w=0.5u l={half}
XRB m b body rsil w=0.5u l={half}
.ends rpair
