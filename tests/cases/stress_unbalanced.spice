* a parameter bracket that is never closed

.subckt holder a b
XM1 a b 0 0 sg13_lv_nmos w={1u*2 l=0.13u ng=1 m=1
.ends holder
