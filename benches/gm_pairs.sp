Radial-trip input pairs, g_m against tail current at the rail where each pair carries the input alone
.param vdd=3.3

vdda vdda 0 {vdd}

* nmos half-pair at vdda - 0.1 V, drain near its fold node
vgn gn 0 {vdd-0.1}
vdn dn 0 {vdd-0.3}
itn sense 0 20u
vsense sn sense 0
XMN dn gn sn 0 sg13_hv_nmos w=32u l=1u ng=4

* pmos half-pair at 0.1 V, drain near its sink node
vgp gp 0 0.1
vdp dp 0 0.6
* the same current, copied from the nmos side
fp vdda sp vsense 1
XMP dp gp sp vdda sg13_hv_pmos w=64u l=1u ng=8

.control
* each device carries half its pair's tail
save @n.xmn.nsg13_hv_nmos[gm] @n.xmn.nsg13_hv_nmos[ids] @n.xmp.nsg13_hv_pmos[gm] @n.xmp.nsg13_hv_pmos[ids]
dc itn 5u 100u 1u
let idp = abs(@n.xmp.nsg13_hv_pmos[ids])
meas dc gmn40 find @n.xmn.nsg13_hv_nmos[gm] when @n.xmn.nsg13_hv_nmos[ids]=20u
meas dc gmn80 find @n.xmn.nsg13_hv_nmos[gm] when @n.xmn.nsg13_hv_nmos[ids]=40u
meas dc gmn120 find @n.xmn.nsg13_hv_nmos[gm] when @n.xmn.nsg13_hv_nmos[ids]=60u

meas dc gmp40 find @n.xmp.nsg13_hv_pmos[gm] when idp=20u
meas dc gmp80 find @n.xmp.nsg13_hv_pmos[gm] when idp=40u
meas dc gmp120 find @n.xmp.nsg13_hv_pmos[gm] when idp=60u
meas dc gmp160 find @n.xmp.nsg13_hv_pmos[gm] when idp=80u

* gain lost at each rail against both pairs at 40 uA, for a plain 1:1 hand-over
* and as built (3x near 0 V, 2x near vdda)
let both_us = (gmn40 + gmp40)*1e6
let loss_low_plain = (gmn40 + gmp40)/gmp80
let loss_low_built = (gmn40 + gmp40)/gmp120
let loss_high_built = (gmn40 + gmp40)/gmn80
let gmn40_us = gmn40*1e6
let gmp40_us = gmp40*1e6
let gmp120_us = gmp120*1e6
let gmn80_us = gmn80*1e6
print gmn40_us gmp40_us gmn80_us gmp120_us both_us
print loss_low_plain loss_low_built loss_high_built
.endc
.end
