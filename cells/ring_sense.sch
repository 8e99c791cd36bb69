v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 240 0 0 {name=pEN lab=EN}
C {opin.sym} 2400 -40 0 0 {name=pOUTP lab=OUTP}
C {opin.sym} 2400 40 0 0 {name=pOUTN lab=OUTN}
C {iopin.sym} -400 -240 0 1 {name=pVRING lab=VRING}
C {iopin.sym} -400 320 0 1 {name=pVSS lab=VSS}
N -400 -240 2260 -240 {}
N -400 320 2260 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MP0a l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP0a 0.6u/0.35u
two-high 0.35u stack,
delay follows mobility} 30 -132 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP0b l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP0b 0.6u/0.35u
two-high 0.35u stack,
delay follows mobility} 30 -52 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN0b l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN0b 0.3u/0.35u
two-high 0.35u stack} 30 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN0a l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN0a 0.3u/0.35u
two-high 0.35u stack} 30 148 0 0 0.18 0.18 {}
N 20 -140 20 -170 {}
N 20 -170 20 -240 {}
N 20 -110 20 -90 {}
C {lab_wire.sym} 20 -100 0 1 {name=l1 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 90 20 110 {}
C {lab_wire.sym} 20 100 0 1 {name=l4 sig_type=std_logic lab=n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN0e l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN0e 2u/0.13u
wide and short, adds
little to stage 0} 30 248 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=MP0e l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP0e 0.6u/0.13u
holds s1 high with EN low} 190 -52 0 0 0.18 0.18 {}
N 180 -60 180 -90 {}
N 180 -90 180 -240 {}
N 180 -30 180 0 {}
C {lab_pin.sym} 140 -60 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 140 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 20 170 20 210 {}
C {lab_wire.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=en_mid}
N 20 240 20 270 {}
N 20 270 20 320 {}
N -400 240 -20 240 {}
N -20 -140 -40 -140 {}
N -20 -60 -40 -60 {}
N -20 60 -40 60 {}
N -20 140 -40 140 {}
N -40 -140 -40 -60 {}
N -40 -60 -40 0 {}
N -40 0 -40 60 {}
N -40 60 -40 140 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -80 0 -40 0 {}
C {lab_pin.sym} -80 0 0 0 {name=l8 sig_type=std_logic lab=s0}
N 20 0 440 0 {}
C {lab_wire.sym} 110 0 0 0 {name=l9 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MD0 0.5u/0.13u
as the shifter's input pair} 350 68 0 0 0.18 0.18 {}
N 300 60 300 0 {}
N 340 30 340 90 {}
N 340 90 340 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -140 0 0 {name=MP1a l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP1a 0.6u/0.35u
two-high 0.35u stack,
delay follows mobility} 510 -132 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=MP1b l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP1b 0.6u/0.35u
two-high 0.35u stack,
delay follows mobility} 510 -52 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MN1b l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN1b 0.3u/0.35u
two-high 0.35u stack} 510 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 140 0 0 {name=MN1a l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN1a 0.3u/0.35u
two-high 0.35u stack} 510 148 0 0 0.18 0.18 {}
N 500 -140 500 -170 {}
N 500 -170 500 -240 {}
N 500 -110 500 -90 {}
C {lab_wire.sym} 500 -100 0 1 {name=l10 sig_type=std_logic lab=p1}
C {lab_pin.sym} 500 -60 0 1 {name=l11 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 500 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 500 90 500 110 {}
C {lab_wire.sym} 500 100 0 1 {name=l13 sig_type=std_logic lab=n1}
N 500 140 500 170 {}
N 500 170 500 320 {}
N 460 -140 440 -140 {}
N 460 -60 440 -60 {}
N 460 60 440 60 {}
N 460 140 440 140 {}
N 440 -140 440 -60 {}
N 440 -60 440 0 {}
N 440 0 440 60 {}
N 440 60 440 140 {}
N 500 -30 500 0 {}
N 500 0 500 30 {}
N 500 0 920 0 {}
C {lab_wire.sym} 590 0 0 0 {name=l14 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -140 0 0 {name=MP2a l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP2a 0.6u/0.35u
two-high 0.35u stack,
delay follows mobility} 990 -132 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -60 0 0 {name=MP2b l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP2b 0.6u/0.35u
two-high 0.35u stack,
delay follows mobility} 990 -52 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=MN2b l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN2b 0.3u/0.35u
two-high 0.35u stack} 990 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 140 0 0 {name=MN2a l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN2a 0.3u/0.35u
two-high 0.35u stack} 990 148 0 0 0.18 0.18 {}
N 980 -140 980 -170 {}
N 980 -170 980 -240 {}
N 980 -110 980 -90 {}
C {lab_wire.sym} 980 -100 0 1 {name=l15 sig_type=std_logic lab=p2}
C {lab_pin.sym} 980 -60 0 1 {name=l16 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 980 60 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 980 90 980 110 {}
C {lab_wire.sym} 980 100 0 1 {name=l18 sig_type=std_logic lab=n2}
N 980 140 980 170 {}
N 980 170 980 320 {}
N 940 -140 920 -140 {}
N 940 -60 920 -60 {}
N 940 60 920 60 {}
N 940 140 920 140 {}
N 920 -140 920 -60 {}
N 920 -60 920 0 {}
N 920 0 920 60 {}
N 920 60 920 140 {}
N 980 -30 980 0 {}
N 980 0 980 30 {}
N 980 0 1400 0 {}
C {lab_wire.sym} 1070 0 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -140 0 0 {name=MP3a l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP3a 0.6u/0.35u
two-high 0.35u stack,
delay follows mobility} 1470 -132 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -60 0 0 {name=MP3b l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP3b 0.6u/0.35u
two-high 0.35u stack,
delay follows mobility} 1470 -52 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 60 0 0 {name=MN3b l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN3b 0.3u/0.35u
two-high 0.35u stack} 1470 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 140 0 0 {name=MN3a l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN3a 0.3u/0.35u
two-high 0.35u stack} 1470 148 0 0 0.18 0.18 {}
N 1460 -140 1460 -170 {}
N 1460 -170 1460 -240 {}
N 1460 -110 1460 -90 {}
C {lab_wire.sym} 1460 -100 0 1 {name=l20 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1460 -60 0 1 {name=l21 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1460 60 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1460 90 1460 110 {}
C {lab_wire.sym} 1460 100 0 1 {name=l23 sig_type=std_logic lab=n3}
N 1460 140 1460 170 {}
N 1460 170 1460 320 {}
N 1420 -140 1400 -140 {}
N 1420 -60 1400 -60 {}
N 1420 60 1400 60 {}
N 1420 140 1400 140 {}
N 1400 -140 1400 -60 {}
N 1400 -60 1400 0 {}
N 1400 0 1400 60 {}
N 1400 60 1400 140 {}
N 1460 -30 1460 0 {}
N 1460 0 1460 30 {}
N 1460 0 1880 0 {}
C {lab_wire.sym} 1550 0 0 0 {name=l24 sig_type=std_logic lab=s4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 60 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MD3 0.5u/0.13u
as the shifter's input pair} 1790 68 0 0 0.18 0.18 {}
N 1740 60 1740 0 {}
N 1780 30 1780 90 {}
N 1780 90 1780 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -140 0 0 {name=MP4a l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP4a 0.6u/0.35u
two-high 0.35u stack,
delay follows mobility} 1950 -132 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -60 0 0 {name=MP4b l=0.35u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP4b 0.6u/0.35u
two-high 0.35u stack,
delay follows mobility} 1950 -52 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 60 0 0 {name=MN4b l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN4b 0.3u/0.35u
two-high 0.35u stack} 1950 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 140 0 0 {name=MN4a l=0.35u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN4a 0.3u/0.35u
two-high 0.35u stack} 1950 148 0 0 0.18 0.18 {}
N 1940 -140 1940 -170 {}
N 1940 -170 1940 -240 {}
N 1940 -110 1940 -90 {}
C {lab_wire.sym} 1940 -100 0 1 {name=l25 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1940 -60 0 1 {name=l26 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1940 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1940 90 1940 110 {}
C {lab_wire.sym} 1940 100 0 1 {name=l28 sig_type=std_logic lab=n4}
N 1940 140 1940 170 {}
N 1940 170 1940 320 {}
N 1900 -140 1880 -140 {}
N 1900 -60 1880 -60 {}
N 1900 60 1880 60 {}
N 1900 140 1880 140 {}
N 1880 -140 1880 -60 {}
N 1880 -60 1880 0 {}
N 1880 0 1880 60 {}
N 1880 60 1880 140 {}
N 1940 -30 1940 0 {}
N 1940 0 1940 30 {}
N 1940 0 2340 0 {}
C {lab_pin.sym} 2340 0 0 1 {name=l29 sig_type=std_logic lab=s0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 60 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MD4 0.5u/0.13u
as the shifter's input pair} 2270 68 0 0 0.18 0.18 {}
N 2220 60 2220 0 {}
N 2260 30 2260 90 {}
N 2260 90 2260 320 {}
