* written for the reduce test in the form Magic extracts: one device per finger, one finger
* turned, an unlabelled gate node, and a resistor body (a_9_n9#) that no device touches
.subckt cell_flat D G S B V12 VSS
X0 D G S B sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=10u l=0.13u
X1 S G D B sg13_lv_nmos ad=2p pd=4u as=1p ps=2u w=10u l=0.13u
X2 D G S B sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=10u l=0.13u
X3 D G S B sg13_lv_nmos ad=1p pd=2u as=2p ps=4u w=10u l=0.13u
X4 VSS a_5_5# S V12 sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.13u
X5 S a_5_5# VSS V12 sg13_lv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.13u
X6 V12 a_5_5# VSS rhigh l=44u w=0.5u
X7 a_5_5# VSS cap_cmim l=20u w=20u
C0 D S 2f
C1 a_9_n9# VSS 3f
C2 a_5_5# a_9_n9# 0.5f
C3 G VSS 1.5f
.ends
