v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=CLR}
C {opin.sym} -300 -320 0 0 {name=p3 lab=Q}
C {opin.sym} -300 -280 0 0 {name=p4 lab=QB}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
T {CLOCK} -40 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=p8 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=ckb}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=p11 lab=ckb}
C {lab_pin.sym} 260 0 0 0 {name=p12 lab=CK}
C {lab_pin.sym} 300 30 0 1 {name=p13 lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=p14 lab=VSS}
T {MASTER, TRANSPARENT WHILE CK LOW} -40 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p15 lab=master_in}
C {lab_pin.sym} -20 260 0 0 {name=p16 lab=ckb}
C {lab_pin.sym} 20 290 0 1 {name=p17 lab=Q}
C {lab_pin.sym} 20 260 0 1 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 260 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 230 0 1 {name=p19 lab=Q}
C {lab_pin.sym} 260 260 0 0 {name=p20 lab=CK}
C {lab_pin.sym} 300 290 0 1 {name=p21 lab=master_in}
C {lab_pin.sym} 300 260 0 1 {name=p22 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 260 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=p23 lab=VDD}
C {lab_pin.sym} 540 260 0 0 {name=p24 lab=CLR}
C {lab_pin.sym} 580 290 0 1 {name=p25 lab=master_nor}
C {lab_pin.sym} 580 260 0 1 {name=p26 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p27 lab=master_nor}
C {lab_pin.sym} 820 260 0 0 {name=p28 lab=master_in}
C {lab_pin.sym} 860 290 0 1 {name=p29 lab=master_out}
C {lab_pin.sym} 860 260 0 1 {name=p30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 260 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 230 0 1 {name=p31 lab=master_out}
C {lab_pin.sym} 1100 260 0 0 {name=p32 lab=master_in}
C {lab_pin.sym} 1140 290 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 1140 260 0 1 {name=p34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=p35 lab=master_out}
C {lab_pin.sym} 1380 260 0 0 {name=p36 lab=CLR}
C {lab_pin.sym} 1420 290 0 1 {name=p37 lab=VSS}
C {lab_pin.sym} 1420 260 0 1 {name=p38 lab=VSS}
T {MASTER KEEPER} -40 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p39 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=p40 lab=master_out}
C {lab_pin.sym} 20 550 0 1 {name=p41 lab=master_fb}
C {lab_pin.sym} 20 520 0 1 {name=p42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 520 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 490 0 1 {name=p43 lab=master_fb}
C {lab_pin.sym} 260 520 0 0 {name=p44 lab=master_out}
C {lab_pin.sym} 300 550 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 300 520 0 1 {name=p46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 490 0 1 {name=p47 lab=master_in}
C {lab_pin.sym} 540 520 0 0 {name=p48 lab=CK}
C {lab_pin.sym} 580 550 0 1 {name=p49 lab=master_fb}
C {lab_pin.sym} 580 520 0 1 {name=p50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=p51 lab=master_fb}
C {lab_pin.sym} 820 520 0 0 {name=p52 lab=ckb}
C {lab_pin.sym} 860 550 0 1 {name=p53 lab=master_in}
C {lab_pin.sym} 860 520 0 1 {name=p54 lab=VDD}
T {SLAVE, TRANSPARENT WHILE CK HIGH} -40 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p55 lab=slave_in}
C {lab_pin.sym} -20 780 0 0 {name=p56 lab=CK}
C {lab_pin.sym} 20 810 0 1 {name=p57 lab=master_out}
C {lab_pin.sym} 20 780 0 1 {name=p58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 780 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 750 0 1 {name=p59 lab=master_out}
C {lab_pin.sym} 260 780 0 0 {name=p60 lab=ckb}
C {lab_pin.sym} 300 810 0 1 {name=p61 lab=slave_in}
C {lab_pin.sym} 300 780 0 1 {name=p62 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 780 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 750 0 1 {name=p63 lab=VDD}
C {lab_pin.sym} 540 780 0 0 {name=p64 lab=slave_in}
C {lab_pin.sym} 580 810 0 1 {name=p65 lab=QB}
C {lab_pin.sym} 580 780 0 1 {name=p66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M16 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=p67 lab=QB}
C {lab_pin.sym} 820 780 0 0 {name=p68 lab=slave_in}
C {lab_pin.sym} 860 810 0 1 {name=p69 lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=p70 lab=VSS}
T {SLAVE KEEPER AND CLEAR} -40 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=p71 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=p72 lab=CLR}
C {lab_pin.sym} 20 1070 0 1 {name=p73 lab=slave_nor}
C {lab_pin.sym} 20 1040 0 1 {name=p74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1040 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1010 0 1 {name=p75 lab=slave_nor}
C {lab_pin.sym} 260 1040 0 0 {name=p76 lab=QB}
C {lab_pin.sym} 300 1070 0 1 {name=p77 lab=Q}
C {lab_pin.sym} 300 1040 0 1 {name=p78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1040 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1010 0 1 {name=p79 lab=Q}
C {lab_pin.sym} 540 1040 0 0 {name=p80 lab=QB}
C {lab_pin.sym} 580 1070 0 1 {name=p81 lab=VSS}
C {lab_pin.sym} 580 1040 0 1 {name=p82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=p83 lab=Q}
C {lab_pin.sym} 820 1040 0 0 {name=p84 lab=CLR}
C {lab_pin.sym} 860 1070 0 1 {name=p85 lab=VSS}
C {lab_pin.sym} 860 1040 0 1 {name=p86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1040 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1010 0 1 {name=p87 lab=slave_in}
C {lab_pin.sym} 1100 1040 0 0 {name=p88 lab=ckb}
C {lab_pin.sym} 1140 1070 0 1 {name=p89 lab=Q}
C {lab_pin.sym} 1140 1040 0 1 {name=p90 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 1 {name=p91 lab=Q}
C {lab_pin.sym} 1380 1040 0 0 {name=p92 lab=CK}
C {lab_pin.sym} 1420 1070 0 1 {name=p93 lab=slave_in}
C {lab_pin.sym} 1420 1040 0 1 {name=p94 lab=VDD}
