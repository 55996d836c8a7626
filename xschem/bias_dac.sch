v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 0 0 0 {name=p1 lab=V12}
C {iopin.sym} -800 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} -800 120 0 0 {name=p4 lab=D5}
C {ipin.sym} -800 160 0 0 {name=p5 lab=D4}
C {ipin.sym} -800 200 0 0 {name=p6 lab=D3}
C {ipin.sym} -800 240 0 0 {name=p7 lab=D2}
C {ipin.sym} -800 280 0 0 {name=p8 lab=D1}
C {ipin.sym} -800 320 0 0 {name=p9 lab=D0}
C {ipin.sym} -800 360 0 0 {name=p10 lab=HALF}
C {opin.sym} -800 400 0 0 {name=p11 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCOPY l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p12 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=p13 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=p14 lab=IREF}
C {lab_pin.sym} 20 0 0 1 {name=p15 lab=VSS}
T {two IREF units, 12.5 uA} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MDIODE l=4u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p16 lab=V12}
C {lab_pin.sym} 420 30 0 1 {name=p17 lab=PG}
C {lab_pin.sym} 380 0 0 0 {name=p18 lab=PG}
C {lab_pin.sym} 420 0 0 1 {name=p19 lab=V12}
T {12 units, so one DAC unit carries 1.04 uA} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MFIX l=4u w=14u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p20 lab=V12}
C {lab_pin.sym} 820 30 0 1 {name=p21 lab=PED}
C {lab_pin.sym} 780 0 0 0 {name=p22 lab=PG}
C {lab_pin.sym} 820 0 0 1 {name=p23 lab=V12}
T {14 units always into the pedestal, so the diode carries 77.5 units at every code} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MU5 l=4u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p24 lab=V12}
C {lab_pin.sym} 1220 30 0 1 {name=p25 lab=X5}
C {lab_pin.sym} 1180 0 0 0 {name=p26 lab=PG}
C {lab_pin.sym} 1220 0 0 1 {name=p27 lab=V12}
T {bit 5, 32 units as one device of 32 fingers, w/l 1u/4u a unit for about 0.8% sigma, saturated at full code and 1.08 V} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MSO5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p28 lab=X5}
C {lab_pin.sym} 1620 30 0 1 {name=p29 lab=VOUT}
C {lab_pin.sym} 1580 0 0 0 {name=p30 lab=D5B}
C {lab_pin.sym} 1620 0 0 1 {name=p31 lab=V12}
T {switch width scaled with bit current} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MSP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p32 lab=X5}
C {lab_pin.sym} 2020 30 0 1 {name=p33 lab=PED}
C {lab_pin.sym} 1980 0 0 0 {name=p34 lab=D5}
C {lab_pin.sym} 2020 0 0 1 {name=p35 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p36 lab=V12}
C {lab_pin.sym} 2420 30 0 1 {name=p37 lab=D5B}
C {lab_pin.sym} 2380 0 0 0 {name=p38 lab=D5}
C {lab_pin.sym} 2420 0 0 1 {name=p39 lab=V12}
T {complement for the output switch} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=p40 lab=D5B}
C {lab_pin.sym} 2820 30 0 1 {name=p41 lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=p42 lab=D5}
C {lab_pin.sym} 2820 0 0 1 {name=p43 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MU4 l=4u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p44 lab=V12}
C {lab_pin.sym} 20 330 0 1 {name=p45 lab=X4}
C {lab_pin.sym} -20 300 0 0 {name=p46 lab=PG}
C {lab_pin.sym} 20 300 0 1 {name=p47 lab=V12}
T {bit 4, 16 units} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MSO4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p48 lab=X4}
C {lab_pin.sym} 420 330 0 1 {name=p49 lab=VOUT}
C {lab_pin.sym} 380 300 0 0 {name=p50 lab=D4B}
C {lab_pin.sym} 420 300 0 1 {name=p51 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MSP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p52 lab=X4}
C {lab_pin.sym} 820 330 0 1 {name=p53 lab=PED}
C {lab_pin.sym} 780 300 0 0 {name=p54 lab=D4}
C {lab_pin.sym} 820 300 0 1 {name=p55 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p56 lab=V12}
C {lab_pin.sym} 1220 330 0 1 {name=p57 lab=D4B}
C {lab_pin.sym} 1180 300 0 0 {name=p58 lab=D4}
C {lab_pin.sym} 1220 300 0 1 {name=p59 lab=V12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p60 lab=D4B}
C {lab_pin.sym} 1620 330 0 1 {name=p61 lab=VSS}
C {lab_pin.sym} 1580 300 0 0 {name=p62 lab=D4}
C {lab_pin.sym} 1620 300 0 1 {name=p63 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MU3 l=4u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p64 lab=V12}
C {lab_pin.sym} 2020 330 0 1 {name=p65 lab=X3}
C {lab_pin.sym} 1980 300 0 0 {name=p66 lab=PG}
C {lab_pin.sym} 2020 300 0 1 {name=p67 lab=V12}
T {bit 3, 8 units} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MSO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=p68 lab=X3}
C {lab_pin.sym} 2420 330 0 1 {name=p69 lab=VOUT}
C {lab_pin.sym} 2380 300 0 0 {name=p70 lab=D3B}
C {lab_pin.sym} 2420 300 0 1 {name=p71 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=p72 lab=X3}
C {lab_pin.sym} 2820 330 0 1 {name=p73 lab=PED}
C {lab_pin.sym} 2780 300 0 0 {name=p74 lab=D3}
C {lab_pin.sym} 2820 300 0 1 {name=p75 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p76 lab=V12}
C {lab_pin.sym} 20 630 0 1 {name=p77 lab=D3B}
C {lab_pin.sym} -20 600 0 0 {name=p78 lab=D3}
C {lab_pin.sym} 20 600 0 1 {name=p79 lab=V12}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p80 lab=D3B}
C {lab_pin.sym} 420 630 0 1 {name=p81 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=p82 lab=D3}
C {lab_pin.sym} 420 600 0 1 {name=p83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MU2 l=4u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p84 lab=V12}
C {lab_pin.sym} 820 630 0 1 {name=p85 lab=X2}
C {lab_pin.sym} 780 600 0 0 {name=p86 lab=PG}
C {lab_pin.sym} 820 600 0 1 {name=p87 lab=V12}
T {bit 2, 4 units} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MSO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p88 lab=X2}
C {lab_pin.sym} 1220 630 0 1 {name=p89 lab=VOUT}
C {lab_pin.sym} 1180 600 0 0 {name=p90 lab=D2B}
C {lab_pin.sym} 1220 600 0 1 {name=p91 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MSP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=p92 lab=X2}
C {lab_pin.sym} 1620 630 0 1 {name=p93 lab=PED}
C {lab_pin.sym} 1580 600 0 0 {name=p94 lab=D2}
C {lab_pin.sym} 1620 600 0 1 {name=p95 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=p96 lab=V12}
C {lab_pin.sym} 2020 630 0 1 {name=p97 lab=D2B}
C {lab_pin.sym} 1980 600 0 0 {name=p98 lab=D2}
C {lab_pin.sym} 2020 600 0 1 {name=p99 lab=V12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=p100 lab=D2B}
C {lab_pin.sym} 2420 630 0 1 {name=p101 lab=VSS}
C {lab_pin.sym} 2380 600 0 0 {name=p102 lab=D2}
C {lab_pin.sym} 2420 600 0 1 {name=p103 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MU1 l=4u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=p104 lab=V12}
C {lab_pin.sym} 2820 630 0 1 {name=p105 lab=X1}
C {lab_pin.sym} 2780 600 0 0 {name=p106 lab=PG}
C {lab_pin.sym} 2820 600 0 1 {name=p107 lab=V12}
T {bit 1, 2 units} 2740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MSO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p108 lab=X1}
C {lab_pin.sym} 20 930 0 1 {name=p109 lab=VOUT}
C {lab_pin.sym} -20 900 0 0 {name=p110 lab=D1B}
C {lab_pin.sym} 20 900 0 1 {name=p111 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=p112 lab=X1}
C {lab_pin.sym} 420 930 0 1 {name=p113 lab=PED}
C {lab_pin.sym} 380 900 0 0 {name=p114 lab=D1}
C {lab_pin.sym} 420 900 0 1 {name=p115 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=p116 lab=V12}
C {lab_pin.sym} 820 930 0 1 {name=p117 lab=D1B}
C {lab_pin.sym} 780 900 0 0 {name=p118 lab=D1}
C {lab_pin.sym} 820 900 0 1 {name=p119 lab=V12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=p120 lab=D1B}
C {lab_pin.sym} 1220 930 0 1 {name=p121 lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=p122 lab=D1}
C {lab_pin.sym} 1220 900 0 1 {name=p123 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MU0 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=p124 lab=V12}
C {lab_pin.sym} 1620 930 0 1 {name=p125 lab=X0}
C {lab_pin.sym} 1580 900 0 0 {name=p126 lab=PG}
C {lab_pin.sym} 1620 900 0 1 {name=p127 lab=V12}
T {bit 0} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MSO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=p128 lab=X0}
C {lab_pin.sym} 2020 930 0 1 {name=p129 lab=VOUT}
C {lab_pin.sym} 1980 900 0 0 {name=p130 lab=D0B}
C {lab_pin.sym} 2020 900 0 1 {name=p131 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MSP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=p132 lab=X0}
C {lab_pin.sym} 2420 930 0 1 {name=p133 lab=PED}
C {lab_pin.sym} 2380 900 0 0 {name=p134 lab=D0}
C {lab_pin.sym} 2420 900 0 1 {name=p135 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=p136 lab=V12}
C {lab_pin.sym} 2820 930 0 1 {name=p137 lab=D0B}
C {lab_pin.sym} 2780 900 0 0 {name=p138 lab=D0}
C {lab_pin.sym} 2820 900 0 1 {name=p139 lab=V12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=p140 lab=D0B}
C {lab_pin.sym} 20 1230 0 1 {name=p141 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=p142 lab=D0}
C {lab_pin.sym} 20 1200 0 1 {name=p143 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MHALF l=4u w=0.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=p144 lab=V12}
C {lab_pin.sym} 420 1230 0 1 {name=p145 lab=XH}
C {lab_pin.sym} 380 1200 0 0 {name=p146 lab=PG}
C {lab_pin.sym} 420 1200 0 1 {name=p147 lab=V12}
T {half width, measured 0.52 LSB} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MSOH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=p148 lab=XH}
C {lab_pin.sym} 820 1230 0 1 {name=p149 lab=VOUT}
C {lab_pin.sym} 780 1200 0 0 {name=p150 lab=HALFB}
C {lab_pin.sym} 820 1200 0 1 {name=p151 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSPH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=p152 lab=XH}
C {lab_pin.sym} 1220 1230 0 1 {name=p153 lab=PED}
C {lab_pin.sym} 1180 1200 0 0 {name=p154 lab=HALF}
C {lab_pin.sym} 1220 1200 0 1 {name=p155 lab=V12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MIPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=p156 lab=V12}
C {lab_pin.sym} 1620 1230 0 1 {name=p157 lab=HALFB}
C {lab_pin.sym} 1580 1200 0 0 {name=p158 lab=HALF}
C {lab_pin.sym} 1620 1200 0 1 {name=p159 lab=V12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MINH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=p160 lab=HALFB}
C {lab_pin.sym} 2020 1230 0 1 {name=p161 lab=VSS}
C {lab_pin.sym} 1980 1200 0 0 {name=p162 lab=HALF}
C {lab_pin.sym} 2020 1200 0 1 {name=p163 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MPED[9:0] l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=p164 lab=PED}
C {lab_pin.sym} 2420 1230 0 1 {name=p165 lab=VSS}
C {lab_pin.sym} 2380 1200 0 0 {name=p166 lab=PED}
C {lab_pin.sym} 2420 1200 0 1 {name=p167 lab=VSS}
T {0.4 uA/um, 1/10 of the cells' density, puts the pedestal about 80 mV below the target, 5 um fingers as in the cells} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 1200 0 0 {name=R1 w=1u l=8.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 1 {name=p168 lab=VOUT}
C {lab_pin.sym} 2800 1230 0 1 {name=p169 lab=PED}
T {2.4 kohm for 2.5 mV per unit} 2740 1250 0 0 0.2 0.2 {}
