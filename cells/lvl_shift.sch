v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -320 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VSS}
T {INPUT PAIR} -40 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MN2 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {CURRENT LIMIT} -40 150 0 0 0.3 0.3 {}
T {An input high at the ring rail leaves these only slightly on, which weakens the pull-up that the input pair must overcome.} -40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 290 0 0 {name=l11 sig_type=std_logic lab=limn}
C {lab_pin.sym} 20 260 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 260 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 260 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 290 0 0 {name=l15 sig_type=std_logic lab=limp}
C {lab_pin.sym} 300 260 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {CROSS-COUPLED LOAD} -40 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l17 sig_type=std_logic lab=limn}
C {lab_pin.sym} -20 520 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 550 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 520 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 520 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l21 sig_type=std_logic lab=limp}
C {lab_pin.sym} 260 520 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 550 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 520 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {OUTPUT INVERTER} -40 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP5 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 810 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 780 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 780 0 0 {name=MN5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 260 780 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 810 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 780 0 0 {name=l32 sig_type=std_logic lab=VSS}
