Radial-trip input pairs, g_m against tail current at the rail where each pair carries the input alone
.param vdd=3.3

vdda vdda 0 {vdd}

* nmos half-pair at vdda - 0.1 V, drain near its fold node
vgn gn 0 {vdd-0.1}
vdn dn 0 {vdd-0.3}
itn sense 0 20u
vsense sn sense 0
XMN dn gn sn 0 sg13_hv_nmos w=64u l=0.6u ng=8

* pmos half-pair at 0.1 V, drain near its sink node
vgp gp 0 0.1
vdp dp 0 0.6
* the same current, copied from the nmos side
fp vdda sp vsense 1
XMP dp gp sp vdda sg13_hv_pmos w=128u l=0.5u ng=16

.control
* each device carries half its pair's tail
save @n.xmn.nsg13_hv_nmos[gm] @n.xmn.nsg13_hv_nmos[ids] @n.xmp.nsg13_hv_pmos[gm] @n.xmp.nsg13_hv_pmos[ids]
dc itn 4u 60u 1u
let idp = abs(@n.xmp.nsg13_hv_pmos[ids])
meas dc gmn24 find @n.xmn.nsg13_hv_nmos[gm] when @n.xmn.nsg13_hv_nmos[ids]=12u
meas dc gmn48 find @n.xmn.nsg13_hv_nmos[gm] when @n.xmn.nsg13_hv_nmos[ids]=24u

meas dc gmp32 find @n.xmp.nsg13_hv_pmos[gm] when idp=16u
meas dc gmp56 find @n.xmp.nsg13_hv_pmos[gm] when idp=28u
meas dc gmp64 find @n.xmp.nsg13_hv_pmos[gm] when idp=32u

* gain lost at each rail against both pairs on their own tails (24 and 32 uA), for a
* plain hand-over of the nmos tail near 0 V and as built (a 32 uA boost near 0 V, 24 uA
* near vdda)
let both_us = (gmn24 + gmp32)*1e6
let loss_low_plain = (gmn24 + gmp32)/gmp56
let loss_low_built = (gmn24 + gmp32)/gmp64
let loss_high_built = (gmn24 + gmp32)/gmn48
let gmn24_us = gmn24*1e6
let gmp32_us = gmp32*1e6
let gmp64_us = gmp64*1e6
let gmn48_us = gmn48*1e6
print gmn24_us gmp32_us gmn48_us gmp64_us both_us
print loss_low_plain loss_low_built loss_high_built
.endc
.end
