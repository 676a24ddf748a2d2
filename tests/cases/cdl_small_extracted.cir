* CDL cases: the layout of amp as the kit's deck writes it, unsimplified

.SUBCKT amp inp inn out vdd vss ibias
M$1 out inp \$3 \$1 sg13_hv_nmos L=0.5u W=1u AS=0.34p AD=0.34p PS=2.68u
+ PD=2.68u rfmode=0
M$2 \$3 inp out \$1 sg13_hv_nmos L=0.5u W=1u AS=0.34p AD=0.34p PS=2.68u
+ PD=2.68u rfmode=0
M$9 vss vss vss \$1 sg13_hv_nmos L=0.5u W=1u AS=0.34p AD=0.34p PS=2.68u
+ PD=2.68u rfmode=0
M$10 out out out \$1 sg13_hv_nmos L=0.5u W=1u AS=0.34p AD=0.34p PS=2.68u
+ PD=2.68u rfmode=0
M$11 vdd vdd vdd \$7 sg13_hv_pmos L=0.5u W=1u AS=0.34p AD=0.34p PS=2.68u
+ PD=2.68u rfmode=0
R$12 vss vss \$1 rsil w=0.5u l=5u ps=0u b=0 m=1
R$13 out \$8 \$1 rsil w=0.5u l=5u ps=0u b=0 m=1
R$20 vss \$1 ptap1 A=3.12p P=9.56u
R$21 vss \$1 ptap1 A=6.24p P=17.56u
R$22 vdd \$7 ntap1 A=5p P=12u
.ENDS amp
