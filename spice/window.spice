.subckt window W CLR ARM OPEN CLOSED STOP VDD VSS

* W INVERTED
XWB W w_b VDD VSS window_inv

* ARM FLOP
* Sticky: its inverted data input is NOR(ARM, OPEN), so OPEN holds until CLR.
* It opens on a falling W edge.
XARMNOR ARM open_int arm_dn VDD VSS window_nor2
XARM w_b arm_dn CLR open_int open_b VDD VSS window_flop

* DIVIDER CLOCK
* Counts falling W edges. The gate opens while W is low, just after the
* opening edge, so that edge is the first count, and the 128th count comes on
* the 127th falling edge after it. The closing flop samples on the next one,
* which gives the ripple a whole W period. With half a period the eight
* stages in their logic view missed it at slow_cold, where the five-stage W
* is low for about 3.2 ns.
XGATE W open_b closed_int div_ck VDD VSS window_nor3

* DIVIDER
XDIV1 div_ck CLR div1 div1_b VDD VSS tff
XDIV2 div1_b CLR div2 div2_b VDD VSS tff
XDIV3 div2_b CLR div3 div3_b VDD VSS tff
XDIV4 div3_b CLR div4 div4_b VDD VSS tff
XDIV5 div4_b CLR div5 div5_b VDD VSS tff
XDIV6 div5_b CLR div6 div6_b VDD VSS tff
XDIV7 div6_b CLR div7 div7_b VDD VSS tff
XDONE div7_b CLR done done_b VDD VSS tff

* CLOSING FLOP
* Clocked by the same W edge type as the arm flop, so OPEN to CLOSED is
* exactly 128 periods with matched clock-to-output delays.
XCLOSE w_b done_b CLR closed_int closed_b VDD VSS window_flop

* OUTPUTS
XBOPEN open_b OPEN VDD VSS window_inv
XBCLOSED closed_b CLOSED VDD VSS window_inv
XBSTOP closed_b STOP VDD VSS window_inv
.ends

* D FLOP WITH CLEAR, INVERTED DATA
* The tff's circuit with its master fed from DN instead of Q, so Q follows
* NOT DN on the rising clock edge.
.subckt window_flop CK DN CLR Q QB VDD VSS
XM1 ckb CK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XM2 ckb CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 master_in ckb DN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM4 master_in CK DN VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM5 master_nor CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM6 master_out master_in master_nor VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM7 master_out master_in VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM8 master_out CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM9 master_fb master_out VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM10 master_fb master_out VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM11 master_in CK master_fb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM12 master_in ckb master_fb VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM13 slave_in CK master_out VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM14 slave_in ckb master_out VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM15 QB slave_in VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM16 QB slave_in VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM17 slave_nor CLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM18 Q QB slave_nor VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM19 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM20 Q CLR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM21 slave_in ckb Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM22 slave_in CK Q VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends

* GATES
.subckt window_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt window_nor2 A B Y VDD VSS
XPA mid A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XPB Y B mid VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt window_nor3 A B C Y VDD VSS
XPA mid1 A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XPB mid2 B mid1 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XPC Y C mid2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XNC Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
