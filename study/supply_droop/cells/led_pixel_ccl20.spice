* ==========================================================================
* led_pixel_ccl20.spice : micro-LED pixel, schematic netlist, supply droop variant
* ==========================================================================
* Written by study/supply_droop/variants.py from cells/led_pixel.spice. Study
* variant, do not edit.

.subckt led_pixel VDDA VCORE VSS VOFF VSOURCE VCASC ROW ROW_PREV COL ANODE

* current source, cascode and anode isolation
Xt1_0 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_1 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_2 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_3 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_4 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_5 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_6 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_7 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_8 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_9 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_10 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt1_11 A VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5
Xt2_0 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_1 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_2 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_3 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_4 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_5 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_6 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_7 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_8 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_9 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_10 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_11 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_12 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_13 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_14 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_15 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_16 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt2_17 D CL A VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5
Xt3_0 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_1 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_2 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_3 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_4 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_5 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_6 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_7 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_8 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_9 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_10 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_11 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_12 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5
Xt3_13 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8.55 l=0.5

* local cascode gate: series resistor from the line, hold capacitor to VSS,
* and a capacitor from CTRL that cancels the drain step of t2
Xrc_0 VCASC CL VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.71
Xccl_0 CL VSS sky130_fd_pr__cap_mim_m3_1 w=8.79 l=8.79
Xccl_1 CL VDDA sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
Xcn_0 CL CTRL sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66

* pull-downs
Xt4_0 ANODE CTRL VOFF VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5
Xt4_1 ANODE CTRL VOFF VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5
Xt7_0 D CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5
Xt7_1 D CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5

* kick inverter
Xt5_0 B CTRL VCORE VCORE sky130_fd_pr__pfet_01v8 w=5.0 l=0.15
Xt5_1 B CTRL VCORE VCORE sky130_fd_pr__pfet_01v8 w=5.0 l=0.15
Xt6_0 B CTRL VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15

* compensation capacitor, accumulation on node B
Xcc_0 B A B B sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=11.5
Xcc_1 B A B B sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=11.5

* CTRL = ROW + ROW_PREV.COL
XU1 ROW_PREV COL ROW VSS VSS VCORE VCORE CTRL sky130_fd_sc_hd__a21o_2

.ends led_pixel
