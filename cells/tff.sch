v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -720 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -720 -240 0 0 {name=p2 lab=CLR}
C {opin.sym} 1100 0 0 0 {name=p3 lab=Q}
C {opin.sym} 1100 -220 0 0 {name=p4 lab=QB}
C {iopin.sym} -720 -180 0 1 {name=p5 lab=VDD}
C {iopin.sym} -720 150 0 1 {name=p6 lab=VSS}
T {CLOCK} -600 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -60 0 0 {name=M1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 60 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {M1 0.42u, M2 0.3u, L 0.13u
drives ckb into four
transmission gates} -700 190 0 0 0.2 0.2 {}
T {MASTER, TRANSPARENT WHILE CK LOW} -300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -60 1 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 60 3 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {M3, M4 0.15u/0.13u
input gate, minimum size} -290 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -140 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -60 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 60 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {M5, M6 0.3u/0.13u, two PMOS
in series, M7, M8 0.15u/0.13u
NOR with CLR} 150 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 300 0 1 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 420 0 1 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 420 3 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 300 1 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {M9 to M12 0.15u/0.13u
keeper, closed while CK is high} -80 470 0 0 0.2 0.2 {}
T {SLAVE, TRANSPARENT WHILE CK HIGH} 330 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -60 1 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 60 3 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {M13, M14 0.15u/0.13u
input gate, minimum size} 330 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M16 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {M15 0.3u, M16 0.2u, L 0.13u
drives QB, the clock
of the next stage} 540 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -140 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 60 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {M17, M18 0.3u/0.13u, two PMOS
in series, M19, M20 0.15u/0.13u
NOR with CLR} 870 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 420 3 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 300 1 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {M21, M22 0.15u/0.13u
keeper, closed while CK is low} 500 470 0 0 0.2 0.2 {}
N -720 -180 -500 -180 {}
N -500 -180 -500 -90 {}
N -500 -60 -500 -90 {}
N -720 150 -500 150 {}
N -500 150 -500 90 {}
N -500 60 -500 90 {}
N -720 0 -560 0 {}
N -540 -60 -560 -60 {}
N -560 -60 -560 0 {}
N -560 0 -560 60 {}
N -560 60 -540 60 {}
N -500 -30 -500 0 {}
N -500 0 -500 30 {}
N -500 0 -440 0 {}
N -230 -40 -260 -40 {}
N -260 -40 -260 0 {}
N -260 0 -260 40 {}
N -260 40 -230 40 {}
N -170 -40 -140 -40 {}
N -140 -40 -140 0 {}
N -140 0 -140 40 {}
N -140 40 -170 40 {}
N -200 -40 -200 -25 {}
N -200 40 -200 25 {}
N -140 0 -80 0 {}
N -80 0 40 0 {}
C {lab_wire.sym} -10 0 0 0 {name=l1 sig_type=std_logic lab=master_in}
N -720 -240 20 -240 {}
N 20 -240 20 -140 {}
N 20 -140 60 -140 {}
N 100 -140 100 -170 {}
N 100 -110 100 -90 {}
C {lab_wire.sym} 100 -100 0 1 {name=l2 sig_type=std_logic lab=master_nor}
N 60 -60 40 -60 {}
N 40 -60 40 0 {}
N 40 0 40 60 {}
N 40 60 60 60 {}
N 100 -30 100 0 {}
N 100 0 100 30 {}
N 100 30 200 30 {}
N 100 60 100 90 {}
N 200 60 200 90 {}
N 100 0 260 0 {}
N 260 0 320 0 {}
C {lab_wire.sym} 250 0 0 0 {name=l3 sig_type=std_logic lab=master_out}
N 260 0 260 300 {}
N 240 300 260 300 {}
N 260 300 260 420 {}
N 260 420 240 420 {}
N 200 300 200 270 {}
N 200 420 200 450 {}
N 200 330 200 360 {}
N 200 360 200 390 {}
N 40 360 200 360 {}
C {lab_wire.sym} 160 360 0 0 {name=l4 sig_type=std_logic lab=master_fb}
N -50 320 -80 320 {}
N -80 320 -80 360 {}
N -80 360 -80 400 {}
N -80 400 -50 400 {}
N 10 320 40 320 {}
N 40 320 40 360 {}
N 40 360 40 400 {}
N 40 400 10 400 {}
N -20 320 -20 335 {}
N -20 400 -20 385 {}
N -80 0 -80 320 {}
N 350 -40 320 -40 {}
N 320 -40 320 0 {}
N 320 0 320 40 {}
N 320 40 350 40 {}
N 410 -40 440 -40 {}
N 440 -40 440 0 {}
N 440 0 440 40 {}
N 440 40 410 40 {}
N 380 -40 380 -25 {}
N 380 40 380 25 {}
N 440 0 500 0 {}
N 500 0 560 0 {}
C {lab_wire.sym} 500 240 0 1 {name=l5 sig_type=std_logic lab=slave_in}
N 580 -60 560 -60 {}
N 560 -60 560 0 {}
N 560 0 560 60 {}
N 560 60 580 60 {}
N 620 -60 620 -90 {}
N 620 60 620 90 {}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 620 0 700 0 {}
N 700 0 760 0 {}
N 700 0 700 -220 {}
N 700 -220 1100 -220 {}
N 820 -140 820 -170 {}
N 820 -110 820 -90 {}
C {lab_wire.sym} 820 -100 0 1 {name=l6 sig_type=std_logic lab=slave_nor}
N 780 -60 760 -60 {}
N 760 -60 760 0 {}
N 760 0 760 60 {}
N 760 60 780 60 {}
N 820 -30 820 0 {}
N 820 0 820 30 {}
N 820 30 920 30 {}
N 820 60 820 90 {}
N 920 60 920 90 {}
N 820 0 980 0 {}
N 980 0 1100 0 {}
N 980 0 980 360 {}
N 980 360 980 580 {}
N 620 360 980 360 {}
N 530 320 500 320 {}
N 500 320 500 360 {}
N 500 360 500 400 {}
N 500 400 530 400 {}
N 590 320 620 320 {}
N 620 320 620 360 {}
N 620 360 620 400 {}
N 620 400 590 400 {}
N 560 320 560 335 {}
N 560 400 560 385 {}
N 500 0 500 320 {}
N 980 580 -320 580 {}
N -320 580 -320 0 {}
N -320 0 -260 0 {}
C {lab_pin.sym} -440 0 0 1 {name=l7 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -200 -80 0 1 {name=l8 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -200 80 0 1 {name=l9 sig_type=std_logic lab=CK}
C {lab_pin.sym} -200 -25 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 25 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -170 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -60 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 90 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 90 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 60 0 0 {name=l16 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 200 270 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 450 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 280 0 1 {name=l19 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 440 0 1 {name=l20 sig_type=std_logic lab=CK}
C {lab_pin.sym} -20 335 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 385 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -80 0 1 {name=l23 sig_type=std_logic lab=CK}
C {lab_pin.sym} 380 80 0 1 {name=l24 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 380 -25 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 25 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -90 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 90 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -170 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -140 0 0 {name=l31 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 820 90 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 90 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 60 0 0 {name=l34 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 560 280 0 1 {name=l35 sig_type=std_logic lab=CK}
C {lab_pin.sym} 560 440 0 1 {name=l36 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 560 335 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 385 0 1 {name=l38 sig_type=std_logic lab=VSS}
