v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VPA}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=HPIN_P}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=HPIN_N}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=LPIN_P}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=LPIN_N}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=VB_HP}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=VB_LP}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=GHP_P}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=GHP_N}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=GLP_P}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=GLP_N}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=VCG}
C {iopin.sym} -600 -10 0 0 {name=p14 lab=XHP_P}
C {iopin.sym} -600 20 0 0 {name=p15 lab=XHP_N}
C {iopin.sym} -600 50 0 0 {name=p16 lab=XLP_P}
C {iopin.sym} -600 80 0 0 {name=p17 lab=XLP_N}
C {iopin.sym} -600 110 0 0 {name=p18 lab=VCGRHP}
C {iopin.sym} -600 140 0 0 {name=p19 lab=VCGRLP}
C {iopin.sym} -600 170 0 0 {name=p20 lab=XRHP}
C {iopin.sym} -600 200 0 0 {name=p21 lab=XRLP}
T {cascode gate feed} 1300 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 300 -300 0 0 {name=RBLHP_P w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l17 lab=XHP_P}
C {lab_pin.sym} 300 -270 0 1 {name=l18 lab=VSS}
T {130 kohm bleed: about 10 uA holds the inner node of an idle off cell under the lv rating} 340 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1000 -300 0 0 {name=RBLHP_N w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 1 {name=l19 lab=XHP_N}
C {lab_pin.sym} 1000 -270 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -180 0 0 {name=CCHP_P model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -210 0 1 {name=l21 lab=HPIN_P}
C {lab_pin.sym} 0 -150 0 1 {name=l22 lab=GHP_P}
T {20 pF: six times the gate, so 87% of the slice swing reaches it} 40 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 -180 0 0 {name=CCHP_N model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -210 0 1 {name=l23 lab=HPIN_N}
C {lab_pin.sym} 700 -150 0 1 {name=l24 lab=GHP_N}
C {sg13g2_pr/rppd.sym} 200 -180 0 0 {name=RGHP_P w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -210 0 1 {name=l25 lab=VB_HP}
C {lab_pin.sym} 200 -150 0 1 {name=l26 lab=GHP_P}
T {5 kohm: 60 ns with the gate and the coupling capacitor} 240 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 -180 0 0 {name=RGHP_N w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -210 0 1 {name=l27 lab=VB_HP}
C {lab_pin.sym} 900 -150 0 1 {name=l28 lab=GHP_N}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=RBLLP_P w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l57 lab=XLP_P}
C {lab_pin.sym} 300 230 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1000 200 0 0 {name=RBLLP_N w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l59 lab=XLP_N}
C {lab_pin.sym} 1000 230 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CCLP_P model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l61 lab=LPIN_P}
C {lab_pin.sym} 0 350 0 1 {name=l62 lab=GLP_P}
T {4 pF: five times the gate} 40 320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 320 0 0 {name=CCLP_N model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 290 0 1 {name=l63 lab=LPIN_N}
C {lab_pin.sym} 700 350 0 1 {name=l64 lab=GLP_N}
C {sg13g2_pr/rppd.sym} 200 320 0 0 {name=RGLP_P w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 290 0 1 {name=l65 lab=VB_LP}
C {lab_pin.sym} 200 350 0 1 {name=l66 lab=GLP_P}
C {sg13g2_pr/rppd.sym} 900 320 0 0 {name=RGLP_N w=1e-6 l=19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 290 0 1 {name=l67 lab=VB_LP}
C {lab_pin.sym} 900 350 0 1 {name=l68 lab=GLP_N}
C {sg13g2_pr/rppd.sym} 1300 -400 0 0 {name=RCG w=1e-6 l=7.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -430 0 1 {name=l81 lab=VPA}
C {lab_pin.sym} 1300 -370 0 1 {name=l82 lab=VCG}
T {2 kohm from VPA: the gates draw no current, so the node rests at VPA} 1340 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CCG[1:0] model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
T {2 x 20 pF, 1.1 ohm at 3.6 GHz: both drains' second harmonic meets here, and 4 pF let the node swing 0.27 V} 1340 -300 0 0 0.25 0.25 {}
C {lab_pin.sym} 1300 -330 0 1 {name=l83 lab=VCG}
C {lab_pin.sym} 1300 -270 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=RBLRHP w=0.5e-6 l=176e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l93 lab=XRHP}
C {lab_pin.sym} 1600 30 0 1 {name=l94 lab=VSS}
T {520 kohm: the bleed scaled to one quarter of a side} 1640 0 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1600 -200 0 0 {name=RFRHP w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 1 {name=l95 lab=VPA}
C {lab_pin.sym} 1600 -170 0 1 {name=l96 lab=VCGRHP}
T {100 kohm own feed, so that holding the other replica cannot pull this gate down} 1640 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=RBLRLP w=0.5e-6 l=44e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l109 lab=XRLP}
C {lab_pin.sym} 1600 330 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1600 100 0 0 {name=RFRLP w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 70 0 1 {name=l111 lab=VPA}
C {lab_pin.sym} 1600 130 0 1 {name=l112 lab=VCGRLP}
T {wire loads} 0 520 0 0 0.4 0.4 {}
C {capa.sym} 0 600 0 0 {name=CW1 m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=lw1a lab=GHP_P}
C {lab_pin.sym} 0 630 0 0 {name=lw1b lab=VSS}
T {gate bus along a 1800 um array and its feed, about 300 um of Metal2} 40 600 0 0 0.25 0.25 {}
C {capa.sym} 0 700 0 0 {name=CW2 m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 670 0 0 {name=lw2a lab=GHP_N}
C {lab_pin.sym} 0 730 0 0 {name=lw2b lab=VSS}
C {capa.sym} 0 800 0 0 {name=CW3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 770 0 0 {name=lw3a lab=GLP_P}
C {lab_pin.sym} 0 830 0 0 {name=lw3b lab=VSS}
T {gate bus of a 440 um array} 40 800 0 0 0.25 0.25 {}
C {capa.sym} 0 900 0 0 {name=CW4 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 870 0 0 {name=lw4a lab=GLP_N}
C {lab_pin.sym} 0 930 0 0 {name=lw4b lab=VSS}
C {capa.sym} 0 1000 0 0 {name=CW5 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 970 0 0 {name=lw5a lab=HPIN_P}
C {lab_pin.sym} 0 1030 0 0 {name=lw5b lab=VSS}
T {slice output line to the coupling capacitor, about 150 um} 40 1000 0 0 0.25 0.25 {}
C {capa.sym} 0 1100 0 0 {name=CW6 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1070 0 0 {name=lw6a lab=HPIN_N}
C {lab_pin.sym} 0 1130 0 0 {name=lw6b lab=VSS}
C {capa.sym} 0 1200 0 0 {name=CW7 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1170 0 0 {name=lw7a lab=LPIN_P}
C {lab_pin.sym} 0 1230 0 0 {name=lw7b lab=VSS}
C {capa.sym} 0 1300 0 0 {name=CW8 m=1 value=30f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1270 0 0 {name=lw8a lab=LPIN_N}
C {lab_pin.sym} 0 1330 0 0 {name=lw8b lab=VSS}
C {capa.sym} 0 1400 0 0 {name=CW9 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1370 0 0 {name=lw9a lab=VB_HP}
C {lab_pin.sym} 0 1430 0 0 {name=lw9b lab=VSS}
T {bias line from the dac to the feed resistors and the replica} 40 1400 0 0 0.25 0.25 {}
C {capa.sym} 0 1500 0 0 {name=CW10 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 1470 0 0 {name=lw10a lab=VB_LP}
C {lab_pin.sym} 0 1530 0 0 {name=lw10b lab=VSS}
