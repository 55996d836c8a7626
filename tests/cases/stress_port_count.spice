* a kit device with three nodes instead of four

.subckt holder a b
XM1 a b 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends holder

xtop n1 n2 holder
