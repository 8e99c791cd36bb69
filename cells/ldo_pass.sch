v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -300 0 1 {name=pGATE lab=GATE}
C {iopin.sym} 1000 -200 0 0 {name=pVRING lab=VRING}
C {iopin.sym} -440 280 0 1 {name=pIBIAS lab=IBIAS}
C {ipin.sym} -440 50 0 0 {name=pRING_EN lab=RING_EN}
C {ipin.sym} -440 180 0 0 {name=pLDO_EN lab=LDO_EN}
C {iopin.sym} -440 -400 0 1 {name=pVDD lab=VDD}
C {iopin.sym} -440 340 0 1 {name=pVSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
T {MP 40u/0.5u, ng=8
0.25 V of drop at full ring current with
the gate no lower than about 0.5 V
(20u left saturation at 1.14 V and 30 uA)} 260 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -350 0 0 {name=CG model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X hide_texts=true}
T {CG 60u x 60u MIM, about 5.4 pF
several times CC, so that the gate
follows VDD above the loop bandwidth} -30 -385 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 -250 0 0 {name=RZ w=0.5e-6 l=40u model=rppd body=VSS spiceprefix=X b=1 m=1 hide_texts=true}
T {RZ rppd 0.5u, two 40u legs (b=1)
about 41 kOhm, puts the Miller zero in
the left half plane near the crossover
and dominates the CC branch at 10 MHz
body on VSS} 50 -285 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 -160 0 0 {name=CC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X hide_texts=true}
T {CC 40u x 40u MIM, about 2.4 pF
Miller capacitor} 50 -175 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CO model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X hide_texts=true}
T {CO 115u x 115u MIM
about 20 pF rail decap} 830 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 0 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 100 0 0 {name=MIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MIP 0.3u, MIN 0.15u, L 0.13u
ring_off is high while
the rings are stopped} -230 -30 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MDS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MDS1 4u/0.13u
on while the rings are stopped, wide
so that MD sets the current} 270 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=MDS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MDS2 4u/0.13u
off while LDO_EN is low} 270 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MD l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {MD 10u/2u, ng=5
10 x IBIAS, about the ring current, so
that the output pole stays above twice
the crossover with the rings stopped} 270 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=ML l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
T {ML 1.5u/2u
1.5 x IBIAS, the 3 uA bleed
always on, holds the rail at VSS
while the pass device is off} 730 215 0 0 0.2 0.2 {}
N -440 -400 220 -400 {}
N 220 -330 220 -400 {}
N 220 -300 220 -330 {}
N 0 -380 0 -400 {}
N -440 -300 0 -300 {}
N 0 -300 80 -300 {}
N 80 -300 180 -300 {}
N 0 -320 0 -300 {}
N 80 -300 80 -280 {}
N 80 -220 80 -190 {}
C {lab_wire.sym} 80 -205 0 1 {name=l1 sig_type=std_logic lab=miller}
N 80 -130 80 -100 {}
N 80 -100 220 -100 {}
N 220 -270 220 -200 {}
N 220 -200 220 -100 {}
N 220 -100 220 10 {}
N 220 -200 700 -200 {}
N 700 -200 800 -200 {}
N 800 -200 1000 -200 {}
N 800 -200 800 -130 {}
N 800 -70 800 340 {}
N 700 -200 700 210 {}
N 700 240 700 270 {}
N 700 270 700 340 {}
N 220 70 220 110 {}
C {lab_wire.sym} 220 90 0 1 {name=l2 sig_type=std_logic lab=dummy_mid}
N 220 170 220 210 {}
C {lab_wire.sym} 220 190 0 1 {name=l3 sig_type=std_logic lab=dummy_foot}
N 220 240 220 270 {}
N 220 270 220 340 {}
N -140 0 -140 -30 {}
N -140 100 -140 130 {}
N -140 30 -140 40 {}
N -140 40 -140 70 {}
N -140 40 180 40 {}
C {lab_wire.sym} 100 40 0 0 {name=l4 sig_type=std_logic lab=ring_off}
N -180 0 -200 0 {}
N -200 0 -200 50 {}
N -200 50 -200 100 {}
N -200 100 -180 100 {}
N -440 50 -200 50 {}
N -440 180 160 180 {}
N 160 180 160 140 {}
N 160 140 180 140 {}
N -440 280 160 280 {}
N 160 280 160 240 {}
N 160 240 180 240 {}
N -440 340 800 340 {}
C {lab_pin.sym} -140 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 240 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
