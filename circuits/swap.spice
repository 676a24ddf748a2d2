* Radial-trip input swap: four transmission gates
.subckt swap inp inn s sb vp vn vdda vssa

* straight, on while s is low
* 20u/0.6u and 40u/0.5u keep each gate under 600 ohm across 0 to vdda
XMN1 inp sb vp vssa sg13_hv_nmos w=20u l=0.6u ng=4
XMP1 inp s vp vdda sg13_hv_pmos w=40u l=0.5u ng=8
XMN2 inn sb vn vssa sg13_hv_nmos w=20u l=0.6u ng=4
XMP2 inn s vn vdda sg13_hv_pmos w=40u l=0.5u ng=8

* crossed, on while s is high
XMN3 inp s vn vssa sg13_hv_nmos w=20u l=0.6u ng=4
XMP3 inp sb vn vdda sg13_hv_pmos w=40u l=0.5u ng=8
XMN4 inn s vp vssa sg13_hv_nmos w=20u l=0.6u ng=4
XMP4 inn sb vp vdda sg13_hv_pmos w=40u l=0.5u ng=8

.ends swap
