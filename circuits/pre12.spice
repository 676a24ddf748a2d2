* Radial-trip pre12: pre1 and pre2 as one drawn cell
.subckt pre12 vp vn o2p o2n c0b c1b nbias nsw ncas pbias psw pcas eb vdda vssa
xpre1 vp vn o1p o1n nbias nsw ncas pbias psw pcas eb vdda vssa pre1
xpre2 o1p o1n o2p o2n c0b c1b nbias eb vdda vssa pre2
.ends pre12
