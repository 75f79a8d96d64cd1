* ==========================================================================
* found.spice : synthetic rc extraction of t5 in two fingers
* ==========================================================================

.subckt led_pixel VDDA VCORE VSS VOFF VSOURCE VCASC ROW ROW_PREV COL ANODE
X0 VCORE__label2xt8 ctrl__label0xt10 b__w_200_4710t6 VCORE__label2xt7 sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15
X1 VCORE__label2xt9 ctrl__label0xt9 b VCORE__label2xt7 sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58
+ w=5 l=0.15
X2 b__w_200_4710t5 ctrl__label0xt11 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
X3 ctrl__label0xt1 ROW VCORE__label2xt1 VCORE__label2xt0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Rw0 VCORE VCORE__label2xn41 13.2
Rw1 VCORE__label2xn41 VCORE__label2xt8 196.257
Rw2 VCORE__label2xn41 VCORE__label2xt9 225.029
Rw3 VCORE VCORE__label2xt9 1603.33
Rw4 VCORE__label2xt8 VCORE__label2xt9 374123
Rw5 VCORE VCORE__label2xt1 192.69
Rw6 b b__w_200_4710n460 202.414
Rw7 b__w_200_4710n460 b__w_200_4710t6 202.088
Rw8 b b__w_200_4710t6 43114.4
Rw9 b__w_200_4710n460 b__w_200_4710t5 95.9711
C0 b VSS 1.2f
.ends led_pixel
