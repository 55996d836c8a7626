* an element letter that the reader does not know

.subckt holder a b
XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Zfoo a b 1k
.ends holder
