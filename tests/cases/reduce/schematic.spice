* a two-bank cell written for the reduce test: two matched NMOS on the same nets, one PMOS
* on an internal gate node, one rhigh and one MIM
.subckt cell D G S B V12 VSS
XM1 D G S B sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XM2 D G S B sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XMP VSS gate S V12 sg13_lv_pmos w=20u l=0.13u ng=2 m=1
XR V12 gate VSS rhigh w=0.5e-6 l=44e-6 m=1 b=0
XC gate VSS cap_cmim w=20u l=20u m=1
.ends
