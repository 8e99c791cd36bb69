v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 -100 0 0 {name=pINP lab=INP}
C {ipin.sym} 800 -100 0 1 {name=pINN lab=INN}
C {opin.sym} 800 -160 0 0 {name=pOUT lab=OUT}
C {iopin.sym} -440 -10 0 1 {name=pIBIAS lab=IBIAS}
C {ipin.sym} -440 -260 0 0 {name=pEN lab=EN}
C {iopin.sym} -440 -360 0 1 {name=pVDD lab=VDD}
C {iopin.sym} -440 240 0 1 {name=pVSS lab=VSS}
T {MPM 0.5u/0.13u
holds the mirror at VDD
while EN is low} -180 -340 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -260 0 0 {name=MPM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -260 0 1 {name=M3 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -260 0 0 {name=M4 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {M3, M4 16u/4u
wide mirror in weak inversion, which
lifts the mirror node to 0.67 to
0.97 V (with 2u/2u the OTA latched
at ss and 125 C)} 110 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -260 0 0 {name=MPO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MPO 0.5u/0.13u
pulls OUT to VDD while
EN is low, so the pass
device is off} 530 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -100 0 0 {name=M1 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -100 0 1 {name=M2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {M1, M2 2u/16u
long narrow pair, gm near 10 uS
at 2 uA a side, so the crossover
stays below the pass stage's
pole at every load} 110 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 40 0 0 {name=MT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MT 2u/2u
tail, 2 x IBIAS} 250 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 140 0 0 {name=MTS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MTS 2u/0.13u
opens the tail while EN is low} 250 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 40 0 0 {name=MB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MB 1u/2u
IBIAS diode of the tail mirror} -240 20 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 140 0 0 {name=MBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MBS 1u/0.13u, always on
copies MTS, so that MB and MT
see the same source} -240 110 0 1 0.2 0.2 {}
N -440 -360 500 -360 {}
N -120 -290 -120 -360 {}
N 60 -290 60 -360 {}
N 340 -290 340 -360 {}
N 500 -290 500 -360 {}
N -120 -260 -120 -290 {}
N 60 -260 60 -290 {}
N 340 -260 340 -290 {}
N 500 -260 500 -290 {}
N -440 -260 -160 -260 {}
N -120 -230 -120 -200 {}
N -120 -200 60 -200 {}
N 60 -230 60 -200 {}
N 60 -200 60 -130 {}
N 60 -200 200 -200 {}
N 200 -200 200 -260 {}
N 100 -260 200 -260 {}
N 200 -260 300 -260 {}
C {lab_wire.sym} 30 -200 0 0 {name=l1 sig_type=std_logic lab=mirror}
N 340 -230 340 -160 {}
N 340 -160 340 -130 {}
N 500 -230 500 -160 {}
N 340 -160 500 -160 {}
N 500 -160 800 -160 {}
N 380 -100 800 -100 {}
N -440 -100 20 -100 {}
N 60 -70 60 -40 {}
N 340 -70 340 -40 {}
N 60 -40 200 -40 {}
N 200 -40 340 -40 {}
N 200 -40 200 10 {}
C {lab_wire.sym} 300 -40 0 0 {name=l2 sig_type=std_logic lab=tail}
N 200 70 200 110 {}
C {lab_wire.sym} 200 90 0 0 {name=l3 sig_type=std_logic lab=tail_foot}
N 200 140 200 170 {}
N 200 170 200 240 {}
N -440 -10 -220 -10 {}
N -220 -10 -160 -10 {}
N -160 -10 140 -10 {}
N -160 -10 -160 10 {}
N -200 40 -220 40 {}
N -220 40 -220 -10 {}
N 140 -10 140 40 {}
N 140 40 160 40 {}
N -160 70 -160 110 {}
C {lab_wire.sym} -160 90 0 0 {name=l4 sig_type=std_logic lab=bias_foot}
N -160 140 -160 170 {}
N -160 170 -160 240 {}
N -440 240 200 240 {}
C {lab_pin.sym} -200 140 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 140 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 460 -260 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 60 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -100 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 40 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 40 0 1 {name=l11 sig_type=std_logic lab=VSS}
