v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RFIN_P}
C {ipin.sym} -400 40 0 0 {name=p2 lab=RFIN_N}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 120 0 0 {name=p4 lab=HP_ON}
C {ipin.sym} -400 160 0 0 {name=p5 lab=LP_ON}
C {opin.sym} -400 200 0 0 {name=p6 lab=HPOUT_P}
C {opin.sym} -400 240 0 0 {name=p7 lab=HPOUT_N}
C {opin.sym} -400 280 0 0 {name=p8 lab=LPOUT_P}
C {opin.sym} -400 320 0 0 {name=p9 lab=LPOUT_N}
C {iopin.sym} -400 360 0 0 {name=p10 lab=V12}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTP w=10u l=1.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p12 lab=RFIN_P}
C {lab_pin.sym} 0 30 0 1 {name=p13 lab=term}
T {50 ohm per side, 100 ohm differential} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=RTN w=10u l=1.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -30 0 1 {name=p14 lab=RFIN_N}
C {lab_pin.sym} 150 30 0 1 {name=p15 lab=term}
T {50 ohm per side} 90 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CTERM model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=p16 lab=term}
C {lab_pin.sym} 300 30 0 1 {name=p17 lab=VSS}
T {common-mode AC ground of the termination} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MREF l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=p18 lab=IREF}
C {lab_pin.sym} 430 0 0 0 {name=p19 lab=IREF}
C {lab_pin.sym} 470 30 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 470 0 0 1 {name=p21 lab=VSS}
T {master IREF diode, eight 8/4 um units of 6.25 uA, long so that the comparator copy matches it} 390 45 0 0 0.2 0.2 {}
T {the off slice rests with its header open and its outputs at VSS, because a drain at V12 against the} -400 480 0 0 0.2 0.2 {}
T {full input swing on the off gate would put 1.77 V from gate to drain at 1.32 V and +6 dBm} -400 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MINVP_HP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p22 lab=V12}
C {lab_pin.sym} -20 300 0 0 {name=p23 lab=HP_ON}
C {lab_pin.sym} 20 330 0 1 {name=p24 lab=hp_off}
C {lab_pin.sym} 20 300 0 1 {name=p25 lab=V12}
T {enable inverter, drives the header gate} -60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=MINVN_HP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=p26 lab=hp_off}
C {lab_pin.sym} 130 300 0 0 {name=p27 lab=HP_ON}
C {lab_pin.sym} 170 330 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 170 300 0 1 {name=p29 lab=VSS}
T {enable inverter} 90 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 300 0 0 {name=MHEAD_HP l=0.13u w=1600u ng=160 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 270 0 1 {name=p30 lab=V12}
C {lab_pin.sym} 1330 300 0 0 {name=p31 lab=hp_head}
C {lab_pin.sym} 1370 330 0 1 {name=p32 lab=hp_supply}
C {lab_pin.sym} 1370 300 0 1 {name=p33 lab=V12}
T {header shared by both sides, about 2 ohm at ss_hot} 1290 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MCOPY_HP l=4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=p34 lab=hp_copy}
C {lab_pin.sym} 280 300 0 0 {name=p35 lab=IREF}
C {lab_pin.sym} 320 330 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=p37 lab=VSS}
T {8 units from IREF} 240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MCUT_HP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 1 {name=p38 lab=hp_mirror}
C {lab_pin.sym} 430 300 0 0 {name=p39 lab=HP_ON}
C {lab_pin.sym} 470 330 0 1 {name=p40 lab=hp_copy}
C {lab_pin.sym} 470 300 0 1 {name=p41 lab=VSS}
T {cuts the mirror when off} 390 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPDIODE_HP l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p42 lab=V12}
C {lab_pin.sym} 580 300 0 0 {name=p43 lab=hp_mirror}
C {lab_pin.sym} 620 330 0 1 {name=p44 lab=hp_mirror}
C {lab_pin.sym} 620 300 0 1 {name=p45 lab=V12}
T {pmos diode} 540 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MPOUT_HP l=0.5u w=70u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 270 0 1 {name=p46 lab=V12}
C {lab_pin.sym} 730 300 0 0 {name=p47 lab=hp_mirror}
C {lab_pin.sym} 770 330 0 1 {name=p48 lab=hp_bias}
C {lab_pin.sym} 770 300 0 1 {name=p49 lab=V12}
T {3.5 times the diode, 175 uA} 690 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPUP_HP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p50 lab=V12}
C {lab_pin.sym} 880 300 0 0 {name=p51 lab=HP_ON}
C {lab_pin.sym} 920 330 0 1 {name=p52 lab=hp_mirror}
C {lab_pin.sym} 920 300 0 1 {name=p53 lab=V12}
T {turns the pmos mirror off} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 300 0 0 {name=MREP_HP l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 270 0 1 {name=p54 lab=hp_bias}
C {lab_pin.sym} 1030 300 0 0 {name=p55 lab=hp_bias}
C {lab_pin.sym} 1070 330 0 1 {name=p56 lab=VSS}
C {lab_pin.sym} 1070 300 0 1 {name=p57 lab=VSS}
T {one 1.8 um finger, 1/144 of a side} 990 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MOFF_HP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p58 lab=hp_bias}
C {lab_pin.sym} 1180 300 0 0 {name=p59 lab=hp_off}
C {lab_pin.sym} 1220 330 0 1 {name=p60 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=p61 lab=VSS}
T {holds the bias node at VSS when off} 1140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RB_HP_P w=1u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=p62 lab=hp_bias}
C {lab_pin.sym} 0 530 0 1 {name=p63 lab=hp_gate_p}
T {gate bias feed} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 500 0 0 {name=CIN_HP_P model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 150 470 0 1 {name=p64 lab=RFIN_P}
C {lab_pin.sym} 150 530 0 1 {name=p65 lab=hp_gate_p}
T {8 pF, large against the gate} 90 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MHP_P l=0.13u w=260u ng=108 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=p66 lab=HPOUT_P}
C {lab_pin.sym} 280 500 0 0 {name=p67 lab=hp_gate_p}
C {lab_pin.sym} 320 530 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=p69 lab=VSS}
T {260 um per side, about 25 mA: the slice runs into its load line on the peaks, which gave the hp gate 2 dB more drive than a linear slice} 240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 500 0 0 {name=RL_HP_P w=20u l=2.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 470 0 1 {name=p70 lab=hp_supply}
C {lab_pin.sym} 450 530 0 1 {name=p71 lab=HPOUT_P}
T {38 ohm load} 390 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MDOWN_HP_P l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=p72 lab=HPOUT_P}
C {lab_pin.sym} 580 500 0 0 {name=p73 lab=hp_off}
C {lab_pin.sym} 620 530 0 1 {name=p74 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=p75 lab=VSS}
T {holds the idle output at VSS} 540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 500 0 0 {name=RB_HP_N w=1u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 470 0 1 {name=p76 lab=hp_bias}
C {lab_pin.sym} 750 530 0 1 {name=p77 lab=hp_gate_n}
T {gate bias feed} 690 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=CIN_HP_N model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=p78 lab=RFIN_N}
C {lab_pin.sym} 900 530 0 1 {name=p79 lab=hp_gate_n}
T {8 pF, large against the gate} 840 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 500 0 0 {name=MHP_N l=0.13u w=260u ng=108 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 470 0 1 {name=p80 lab=HPOUT_N}
C {lab_pin.sym} 1030 500 0 0 {name=p81 lab=hp_gate_n}
C {lab_pin.sym} 1070 530 0 1 {name=p82 lab=VSS}
C {lab_pin.sym} 1070 500 0 1 {name=p83 lab=VSS}
T {260 um per side, about 25 mA: the slice runs into its load line on the peaks, which gave the hp gate 2 dB more drive than a linear slice} 990 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RL_HP_N w=20u l=2.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 1 {name=p84 lab=hp_supply}
C {lab_pin.sym} 1200 530 0 1 {name=p85 lab=HPOUT_N}
T {38 ohm load} 1140 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 500 0 0 {name=MDOWN_HP_N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 470 0 1 {name=p86 lab=HPOUT_N}
C {lab_pin.sym} 1330 500 0 0 {name=p87 lab=hp_off}
C {lab_pin.sym} 1370 530 0 1 {name=p88 lab=VSS}
C {lab_pin.sym} 1370 500 0 1 {name=p89 lab=VSS}
T {holds the idle output at VSS} 1290 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MINVP_LP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=p90 lab=V12}
C {lab_pin.sym} -20 800 0 0 {name=p91 lab=LP_ON}
C {lab_pin.sym} 20 830 0 1 {name=p92 lab=lp_off}
C {lab_pin.sym} 20 800 0 1 {name=p93 lab=V12}
T {enable inverter, drives the header gate} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 800 0 0 {name=MINVN_LP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 770 0 1 {name=p94 lab=lp_off}
C {lab_pin.sym} 130 800 0 0 {name=p95 lab=LP_ON}
C {lab_pin.sym} 170 830 0 1 {name=p96 lab=VSS}
C {lab_pin.sym} 170 800 0 1 {name=p97 lab=VSS}
T {enable inverter} 90 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 800 0 0 {name=MHEAD_LP l=0.13u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 770 0 1 {name=p98 lab=V12}
C {lab_pin.sym} 1330 800 0 0 {name=p99 lab=lp_head}
C {lab_pin.sym} 1370 830 0 1 {name=p100 lab=lp_supply}
C {lab_pin.sym} 1370 800 0 1 {name=p101 lab=V12}
T {header shared by both sides, about 7 ohm at ss_hot} 1290 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MCOPY_LP l=4u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=p102 lab=lp_copy}
C {lab_pin.sym} 280 800 0 0 {name=p103 lab=IREF}
C {lab_pin.sym} 320 830 0 1 {name=p104 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=p105 lab=VSS}
T {4 units from IREF} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 800 0 0 {name=MCUT_LP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 770 0 1 {name=p106 lab=lp_mirror}
C {lab_pin.sym} 430 800 0 0 {name=p107 lab=LP_ON}
C {lab_pin.sym} 470 830 0 1 {name=p108 lab=lp_copy}
C {lab_pin.sym} 470 800 0 1 {name=p109 lab=VSS}
T {cuts the mirror when off} 390 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MPDIODE_LP l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=p110 lab=V12}
C {lab_pin.sym} 580 800 0 0 {name=p111 lab=lp_mirror}
C {lab_pin.sym} 620 830 0 1 {name=p112 lab=lp_mirror}
C {lab_pin.sym} 620 800 0 1 {name=p113 lab=V12}
T {pmos diode} 540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 800 0 0 {name=MPOUT_LP l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 770 0 1 {name=p114 lab=V12}
C {lab_pin.sym} 730 800 0 0 {name=p115 lab=lp_mirror}
C {lab_pin.sym} 770 830 0 1 {name=p116 lab=lp_bias}
C {lab_pin.sym} 770 800 0 1 {name=p117 lab=V12}
T {twice the diode, 50 uA} 690 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MPUP_LP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=p118 lab=V12}
C {lab_pin.sym} 880 800 0 0 {name=p119 lab=LP_ON}
C {lab_pin.sym} 920 830 0 1 {name=p120 lab=lp_mirror}
C {lab_pin.sym} 920 800 0 1 {name=p121 lab=V12}
T {turns the pmos mirror off} 840 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 800 0 0 {name=MREP_LP l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 770 0 1 {name=p122 lab=lp_bias}
C {lab_pin.sym} 1030 800 0 0 {name=p123 lab=lp_bias}
C {lab_pin.sym} 1070 830 0 1 {name=p124 lab=VSS}
C {lab_pin.sym} 1070 800 0 1 {name=p125 lab=VSS}
T {one 3.2 um finger, 1/80 of a side} 990 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MOFF_LP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=p126 lab=lp_bias}
C {lab_pin.sym} 1180 800 0 0 {name=p127 lab=lp_off}
C {lab_pin.sym} 1220 830 0 1 {name=p128 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=p129 lab=VSS}
T {holds the bias node at VSS when off} 1140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RB_LP_P w=1u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=p130 lab=lp_bias}
C {lab_pin.sym} 0 1030 0 1 {name=p131 lab=lp_gate_p}
T {gate bias feed} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 1000 0 0 {name=CIN_LP_P model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 150 970 0 1 {name=p132 lab=RFIN_P}
C {lab_pin.sym} 150 1030 0 1 {name=p133 lab=lp_gate_p}
T {2.4 pF} 90 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MLP_P l=0.13u w=256u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=p134 lab=LPOUT_P}
C {lab_pin.sym} 280 1000 0 0 {name=p135 lab=lp_gate_p}
C {lab_pin.sym} 320 1030 0 1 {name=p136 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=p137 lab=VSS}
T {256 um per side, 4 mA idle near threshold} 240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 1000 0 0 {name=RL_LP_P w=10u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 970 0 1 {name=p138 lab=lp_supply}
C {lab_pin.sym} 450 1030 0 1 {name=p139 lab=LPOUT_P}
T {80 ohm load} 390 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MDOWN_LP_P l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=p140 lab=LPOUT_P}
C {lab_pin.sym} 580 1000 0 0 {name=p141 lab=lp_off}
C {lab_pin.sym} 620 1030 0 1 {name=p142 lab=VSS}
C {lab_pin.sym} 620 1000 0 1 {name=p143 lab=VSS}
T {holds the idle output at VSS} 540 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 1000 0 0 {name=RB_LP_N w=1u l=11u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 970 0 1 {name=p144 lab=lp_bias}
C {lab_pin.sym} 750 1030 0 1 {name=p145 lab=lp_gate_n}
T {gate bias feed} 690 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CIN_LP_N model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=p146 lab=RFIN_N}
C {lab_pin.sym} 900 1030 0 1 {name=p147 lab=lp_gate_n}
T {2.4 pF} 840 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1000 0 0 {name=MLP_N l=0.13u w=256u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 970 0 1 {name=p148 lab=LPOUT_N}
C {lab_pin.sym} 1030 1000 0 0 {name=p149 lab=lp_gate_n}
C {lab_pin.sym} 1070 1030 0 1 {name=p150 lab=VSS}
C {lab_pin.sym} 1070 1000 0 1 {name=p151 lab=VSS}
T {256 um per side, 4 mA idle near threshold} 990 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RL_LP_N w=10u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 1 {name=p152 lab=lp_supply}
C {lab_pin.sym} 1200 1030 0 1 {name=p153 lab=LPOUT_N}
T {80 ohm load} 1140 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1000 0 0 {name=MDOWN_LP_N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 970 0 1 {name=p154 lab=LPOUT_N}
C {lab_pin.sym} 1330 1000 0 0 {name=p155 lab=lp_off}
C {lab_pin.sym} 1370 1030 0 1 {name=p156 lab=VSS}
C {lab_pin.sym} 1370 1000 0 1 {name=p157 lab=VSS}
T {holds the idle output at VSS} 1290 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1250 220 0 0 {name=RHEAD_HP w=0.5e-6 l=16e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 190 0 1 {name=p300 lab=hp_off}
C {lab_pin.sym} 1250 250 0 1 {name=p301 lab=hp_head}
T {44 kohm into the 3 pF header gate, so the outputs rise to their rest level over about 100 ns} 1290 200 0 0 0.2 0.2 {}
T {after the bias is up and the 20 pF coupling pushes no more than the held gate switch can sink} 1290 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1250 720 0 0 {name=RHEAD_LP w=0.5e-6 l=54e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 690 0 1 {name=p302 lab=lp_off}
C {lab_pin.sym} 1250 750 0 1 {name=p303 lab=lp_head}
T {150 kohm into the 1 pF header gate, the same ramp as the HP slice} 1290 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 220 0 0 {name=MHEADOFF_HP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 190 0 1 {name=p304 lab=V12}
C {lab_pin.sym} 1130 220 0 0 {name=p305 lab=HP_ON}
C {lab_pin.sym} 1170 250 0 1 {name=p306 lab=hp_head}
C {lab_pin.sym} 1170 220 0 1 {name=p307 lab=V12}
T {turns the header off at once, because a slow turn-off with the bias already cut lifts the outputs into the gate} 1290 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 720 0 0 {name=MHEADOFF_LP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 690 0 1 {name=p308 lab=V12}
C {lab_pin.sym} 1130 720 0 0 {name=p309 lab=LP_ON}
C {lab_pin.sym} 1170 750 0 1 {name=p310 lab=lp_head}
C {lab_pin.sym} 1170 720 0 1 {name=p311 lab=V12}
