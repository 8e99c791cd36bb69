v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 160 0 0 {name=pEN lab=EN}
C {opin.sym} 2400 -40 0 0 {name=pOUTP lab=OUTP}
C {opin.sym} 2400 40 0 0 {name=pOUTN lab=OUTN}
C {iopin.sym} -400 -200 0 1 {name=pVRING lab=VRING}
C {iopin.sym} -400 260 0 1 {name=pVSS lab=VSS}
N -400 -200 2260 -200 {}
N -400 260 2260 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP0a 0.3u/0.13u
NAND pull-ups, as MP1} 30 -52 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=MP0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP0b 0.3u/0.13u
NAND pull-ups, as MP1} 190 -52 0 0 0.18 0.18 {}
N 180 -60 180 -90 {}
N 180 -90 180 -200 {}
N 180 -30 180 0 {}
C {lab_pin.sym} 140 -60 0 0 {name=l1 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN0a 0.3u/0.13u
twice MN1, so the stack
keeps the stage delay} 30 68 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN0b 0.3u/0.13u
twice MN1, so the stack
keeps the stage delay} 30 168 0 0 0.18 0.18 {}
N 20 -60 20 -90 {}
N 20 -90 20 -200 {}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 20 90 20 130 {}
C {lab_wire.sym} 20 110 0 1 {name=l3 sig_type=std_logic lab=en_mid}
N 20 160 20 190 {}
N 20 190 20 260 {}
N -400 160 -20 160 {}
N -20 -60 -40 -60 {}
N -20 60 -40 60 {}
N -40 -60 -40 0 {}
N -40 0 -40 60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N -80 0 -40 0 {}
C {lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=c0}
N 20 0 440 0 {}
C {lab_wire.sym} 110 0 0 0 {name=l5 sig_type=std_logic lab=c1}
C {sg13g2_pr/cap_cmim.sym} 240 60 2 0 {name=C0 model=cap_cmim w=1.54e-6 l=1.54e-6 m=1 spiceprefix=X hide_texts=true}
T {C0 MIM 1.54u x 1.54u
sets T_C with no gate-C tempco
top plate on VSS} 230 100 0 1 0.18 0.18 {}
N 240 30 240 0 {}
N 240 90 240 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MD0 0.5u/0.13u
as the shifter's input pair} 350 68 0 0 0.18 0.18 {}
N 300 60 300 0 {}
N 340 30 340 90 {}
N 340 90 340 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP1 0.3u/0.13u
twice MN for mobility} 510 -52 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN1 0.15u/0.13u
minimum L, delay
follows threshold} 510 68 0 0 0.18 0.18 {}
N 500 -60 500 -90 {}
N 500 -90 500 -200 {}
N 500 60 500 90 {}
N 500 90 500 260 {}
N 460 -60 440 -60 {}
N 460 60 440 60 {}
N 440 -60 440 0 {}
N 440 0 440 60 {}
N 500 -30 500 0 {}
N 500 0 500 30 {}
N 500 0 920 0 {}
C {lab_wire.sym} 590 0 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 720 60 2 0 {name=C1 model=cap_cmim w=1.54e-6 l=1.54e-6 m=1 spiceprefix=X hide_texts=true}
T {C1 MIM 1.54u x 1.54u
sets T_C with no gate-C tempco
top plate on VSS} 710 100 0 1 0.18 0.18 {}
N 720 30 720 0 {}
N 720 90 720 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -60 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP2 0.3u/0.13u
twice MN for mobility} 990 -52 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN2 0.15u/0.13u
minimum L, delay
follows threshold} 990 68 0 0 0.18 0.18 {}
N 980 -60 980 -90 {}
N 980 -90 980 -200 {}
N 980 60 980 90 {}
N 980 90 980 260 {}
N 940 -60 920 -60 {}
N 940 60 920 60 {}
N 920 -60 920 0 {}
N 920 0 920 60 {}
N 980 -30 980 0 {}
N 980 0 980 30 {}
N 980 0 1400 0 {}
C {lab_wire.sym} 1070 0 0 0 {name=l7 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1200 60 2 0 {name=C2 model=cap_cmim w=1.54e-6 l=1.54e-6 m=1 spiceprefix=X hide_texts=true}
T {C2 MIM 1.54u x 1.54u
sets T_C with no gate-C tempco
top plate on VSS} 1190 100 0 1 0.18 0.18 {}
N 1200 30 1200 0 {}
N 1200 90 1200 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -60 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP3 0.3u/0.13u
twice MN for mobility} 1470 -52 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 60 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN3 0.15u/0.13u
minimum L, delay
follows threshold} 1470 68 0 0 0.18 0.18 {}
N 1460 -60 1460 -90 {}
N 1460 -90 1460 -200 {}
N 1460 60 1460 90 {}
N 1460 90 1460 260 {}
N 1420 -60 1400 -60 {}
N 1420 60 1400 60 {}
N 1400 -60 1400 0 {}
N 1400 0 1400 60 {}
N 1460 -30 1460 0 {}
N 1460 0 1460 30 {}
N 1460 0 1880 0 {}
C {lab_wire.sym} 1550 0 0 0 {name=l8 sig_type=std_logic lab=c4}
C {sg13g2_pr/cap_cmim.sym} 1680 60 2 0 {name=C3 model=cap_cmim w=1.54e-6 l=1.54e-6 m=1 spiceprefix=X hide_texts=true}
T {C3 MIM 1.54u x 1.54u
sets T_C with no gate-C tempco
top plate on VSS} 1670 100 0 1 0.18 0.18 {}
N 1680 30 1680 0 {}
N 1680 90 1680 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 60 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MD3 0.5u/0.13u
as the shifter's input pair} 1790 68 0 0 0.18 0.18 {}
N 1740 60 1740 0 {}
N 1780 30 1780 90 {}
N 1780 90 1780 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -60 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP4 0.3u/0.13u
twice MN for mobility} 1950 -52 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 60 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN4 0.15u/0.13u
minimum L, delay
follows threshold} 1950 68 0 0 0.18 0.18 {}
N 1940 -60 1940 -90 {}
N 1940 -90 1940 -200 {}
N 1940 60 1940 90 {}
N 1940 90 1940 260 {}
N 1900 -60 1880 -60 {}
N 1900 60 1880 60 {}
N 1880 -60 1880 0 {}
N 1880 0 1880 60 {}
N 1940 -30 1940 0 {}
N 1940 0 1940 30 {}
N 1940 0 2340 0 {}
C {lab_pin.sym} 2340 0 0 1 {name=l9 sig_type=std_logic lab=c0}
C {sg13g2_pr/cap_cmim.sym} 2160 60 2 0 {name=C4 model=cap_cmim w=1.54e-6 l=1.54e-6 m=1 spiceprefix=X hide_texts=true}
T {C4 MIM 1.54u x 1.54u
sets T_C with no gate-C tempco
top plate on VSS} 2150 100 0 1 0.18 0.18 {}
N 2160 30 2160 0 {}
N 2160 90 2160 260 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 60 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MD4 0.5u/0.13u
as the shifter's input pair} 2270 68 0 0 0.18 0.18 {}
N 2220 60 2220 0 {}
N 2260 30 2260 90 {}
N 2260 90 2260 260 {}
