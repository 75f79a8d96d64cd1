* ==========================================================================
* led_bias_dec4.spice : bias generator for VSOURCE and VCASC, supply droop variant
* ==========================================================================
* Written by study/supply_droop/variants.py from cells/led_bias.spice. Study
* variant, do not edit.

.subckt led_bias VDDA VCORE VSS EN IREF VSOURCE VCASC

* reference mirror
Xmnref IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2.0 m=4 mult=4
Xmnout SINK IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2.0 m=96 mult=96

* decoupling of the mirror gate
Xdeci VSS IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=10.0 m=96 mult=96

* replica of t1 and t2, diode through the cascode
Xrep1 RA VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7.8 l=0.5 m=288 mult=288
Xrep2 VSOURCE VCASC RA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=11.25 l=0.5 m=432 mult=432

* cascode bias
Xmncasc CSINK IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=2.0 m=8 mult=8
Xmpcasc VCASC VCASC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10.75 l=4.0 m=32 mult=32

* decoupling to VDDA
Xdecs VDDA VSOURCE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=10.0 m=64 mult=64
Xdecc VDDA VCASC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=10.0 m=64 mult=64

* level shifter to VDDA, ratioed so that it has no undefined state: the
* load keeps HOLD at VDDA until EN and VCORE turn the input stack on
Xshin HOLD EN SHIFT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5
Xshcore SHIFT VCORE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5
Xshload HOLD VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=2.0
Xshp EN_HV HOLD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=2.0
Xshn EN_HV HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.0 l=0.5

* hold: the sinks are cut and both lines pulled to VDDA while EN_HV is low
Xgates VSOURCE EN_HV SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=0.5 m=24 mult=24
Xgatec VCASC EN_HV CSINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.0 l=0.5 m=2 mult=2
Xholds VSOURCE EN_HV VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=0.5 m=2 mult=2
Xholdc VCASC EN_HV VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=0.5

.ends led_bias
