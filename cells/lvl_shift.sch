v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 200 0 0 {name=p1 lab=INP}
C {ipin.sym} -440 -100 0 0 {name=p2 lab=INN}
C {opin.sym} 800 -40 0 0 {name=p3 lab=OUT}
C {iopin.sym} -440 -300 0 1 {name=p4 lab=VDD}
C {iopin.sym} -440 100 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -200 0 1 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP3, MP4 0.15u/0.13u, current limit
An input high at the ring rail leaves
these only slightly on, which weakens
the pull-up that the input pair must
overcome.} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -100 0 1 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP1, MP2 0.3u/0.13u
cross-coupled load} 110 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 1 {name=MN1 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MN1, MN2 0.35u/0.13u, input pair
With the limiter, 0.5 um of gate
on each ring tap, as on the dummy
loads of the other stages} 70 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -100 0 0 {name=MP5 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MN5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MP5 0.42u, MN5 0.2u, L 0.13u
output inverter into the
window or the counter} 630 -200 0 0 0.2 0.2 {}
N -440 -300 600 -300 {}
N 20 -230 20 -300 {}
N 340 -230 340 -300 {}
N 600 -130 600 -300 {}
N 20 -200 20 -230 {}
N 340 -200 340 -230 {}
N 600 -100 600 -130 {}
N -440 100 600 100 {}
N 20 30 20 100 {}
N 340 30 340 100 {}
N 600 30 600 100 {}
N 20 0 20 30 {}
N 340 0 340 30 {}
N 600 0 600 30 {}
N -440 -100 -60 -100 {}
N -20 -200 -60 -200 {}
N -60 -200 -60 -100 {}
N -60 -100 -60 0 {}
N -60 0 -20 0 {}
N 20 -170 20 -130 {}
C {lab_wire.sym} 20 -150 0 1 {name=l1 sig_type=std_logic lab=limp}
N 340 -170 340 -130 {}
C {lab_wire.sym} 340 -150 0 0 {name=l2 sig_type=std_logic lab=limn}
N 20 -70 20 -40 {}
N 20 -40 20 -30 {}
N 20 -40 100 -40 {}
N 100 -40 240 -100 {}
N 240 -100 300 -100 {}
C {lab_wire.sym} 80 -40 0 0 {name=l3 sig_type=std_logic lab=outp}
N 340 -70 340 -40 {}
N 340 -40 340 -30 {}
N 340 -40 260 -40 {}
N 260 -40 120 -100 {}
N 120 -100 60 -100 {}
N 340 -40 540 -40 {}
C {lab_wire.sym} 480 -40 0 0 {name=l4 sig_type=std_logic lab=outn}
N 560 -100 540 -100 {}
N 540 -100 540 -40 {}
N 540 -40 540 0 {}
N 540 0 560 0 {}
N 600 -70 600 -40 {}
N 600 -40 600 -30 {}
N 600 -40 800 -40 {}
C {lab_pin.sym} 20 -100 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -100 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -200 0 1 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=INP}
