* a continuation line before any element

+ a b 0 0 sg13_lv_nmos w=1u l=0.13u
.subckt holder a b
.ends holder
