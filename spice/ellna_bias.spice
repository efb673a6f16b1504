* Ellna bias generator
.subckt ellna_bias PD TRIM3 TRIM2 TRIM1 TRIM0 IB1 IB2 IB3 IBL VCAS VDD VSS

* control inverters
* minimum-length inverters, static loads only
XPDI_P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPDI_N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XTI0_P TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTI0_N TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XTI1_P TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTI1_N TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XTI2_P TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTI2_N TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XTI3_P TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTI3_N TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08

* core 1x side
* two unit fingers of M1 at its density, each its own instance so that their offsets average
XNA1 NA VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNA2 NA VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* cascode keeps NA near the drain voltage of M1, its m= copies set no ratio
XNCA VN VNC NA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=2

* core 8x side
* sixteen unit fingers, each its own instance
XNB1 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB2 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB3 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB4 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB5 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB6 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB7 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB8 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB9 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB10 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB11 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB12 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB13 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB14 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB15 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB16 NB VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* cascode, the same device as on the 1x side
XNCB XB VNC NB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=2
* two strips in parallel set I_unit near 84 uA at tt, so gm of a unit finger scales as 1/Rs
XRS1 RS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.8
XRS2 RS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.8

* core pmos mirror
* Unit W=16 L=1 carries I_unit/6, so each side holds 12 units. The core and the IB1, IB2 and VX
* outputs are cascoded by L=0.15 devices on VP, whose lower threshold leaves the units 0.3 to 0.45 V
* of VSD without a separate cascode bias. m= is kept on the cascodes because they set no ratio.
XPA1 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA2 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA3 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA4 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA5 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA6 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA7 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA8 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA9 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA10 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA11 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPA12 PAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPCA VN VP PAS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=24
XPB1 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB2 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB3 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB4 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB5 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB6 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB7 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB8 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB9 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB10 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB11 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPB12 XB VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
* The 8x drain XB drives VP through a follower, one VGS down, so the nmos cascode keeps its
* headroom at 1.62 V. A resistor shift with a sink on VN was tried first and latched near 1.2 mA.
XNF VDD XB VP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* Bypass the follower with 0.8 pF, so XB and VP move as one diode node above the follower pole.
* Without it the loop oscillated at 67 MHz at ff_1v98_m40.
XCL XB VP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XNFS VP VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
* 20 x 20 um (0.8 pF) ties VP to VDD on top of the mirror gate capacitance, so VSG holds through supply steps
XCVP VP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* nmos cascode gate
* 3 units into a unit finger over RN put NA and NB near 0.28 V at tt
XPN1 VNC VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPN2 VNC VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPN3 VNC VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XNN VNC VNC RN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XRN RN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=33

* IB1 output, 28 units, for 7/6 of the unit current in each of the four replica fingers
XP1_1 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_2 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_3 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_4 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_5 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_6 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_7 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_8 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_9 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_10 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_11 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_12 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_13 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_14 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_15 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_16 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_17 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_18 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_19 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_20 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_21 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_22 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_23 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_24 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_25 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_26 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_27 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP1_28 A1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XC1 IB1 VP A1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=56

* IB2 base leg, 14 units, so a trim unit moves S21 by 0.3 dB or less near the codes picked,
* and the codes picked over the corners and 8 mismatch samples keep a code to spare at each end.
* With 13 units and RL2 at 59 ohm, ff_1v98_85 picked code 14 and ss, low R, 85 C and 1.62 V
* ran out of range at code 15. With 15 units and the four-finger replica, the samples picked
* codes 0 to 3 at ss_1v62_85 and 7 to 13 at ff_1v98_85.
XP2B1 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B2 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B3 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B4 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B5 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B6 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B7 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B8 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B9 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B10 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B11 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B12 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B13 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2B14 A2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
* IB2 trim bit 0, 1 unit
XP2T0_1 A2 VG0 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
* IB2 trim bit 1, 2 units
XP2T1_1 A2 VG1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T1_2 A2 VG1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
* IB2 trim bit 2, 4 units
XP2T2_1 A2 VG2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T2_2 A2 VG2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T2_3 A2 VG2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T2_4 A2 VG2 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
* IB2 trim bit 3, 8 units
XP2T3_1 A2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T3_2 A2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T3_3 A2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T3_4 A2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T3_5 A2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T3_6 A2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T3_7 A2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP2T3_8 A2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
* one cascode for all legs, sized for code 15
XC2 IB2 VP A2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=56

* trim gate switches
* transmission gate passes VP when the bit is high, the pull-up parks the leg gate at VDD otherwise
XTG0_N VG0 TRIM0 VP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTG0_P VG0 TB0 VP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTU0 VG0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTG1_N VG1 TRIM1 VP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTG1_P VG1 TB1 VP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTU1 VG1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTG2_N VG2 TRIM2 VP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTG2_P VG2 TB2 VP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTU2 VG2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTG3_N VG3 TRIM3 VP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTG3_P VG3 TB3 VP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XTU3 VG3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* IB3 output, 9 units
* Left without a cascode, because M6R sits above 1 V at ff and 85 C and leaves no room for one at 1.62 V.
XP3_1 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP3_2 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP3_3 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP3_4 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP3_5 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP3_6 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP3_7 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP3_8 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XP3_9 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58

* bleed loop tail, 2 units
* uncascoded, since the tail of the pmos pair in the input stage sits near 1.1 V
XPL_1 IBL VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPL_2 IBL VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58

* cascode gate reference
* 6 units feed a unit finger at I_unit, so VCAS sits one unit VGS above VL. No cascode fits above VCAS.
XPC1 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPC2 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPC3 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPC4 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPC5 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPC6 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XNC VCAS VCAS VL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* VL is I_unit*Rc plus a share of a diode voltage through R1. The diode share rises at ss and
* cold while I_unit*Rc falls, which holds VCAS - VGS nearly flat over the corners. 11.5 um
* leaves M1 0.14 V over VDSAT at every corner and crossing and keeps the VCAS feed out of
* triode at ss, low R, 85 C and 1.62 V, where 12.5 um left it 0.086 V over VDSAT.
XRC VL VSS VSS sky130_fd_pr__res_high_po w=1.41 l=11.5
XR1 VX VL VSS sky130_fd_pr__res_high_po w=0.69 l=28.0
* 3 units into two unit fingers keep VX near one VGS with about half the feed left in the diode at ss -40 C
XPX1 A5 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPX2 A5 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XPX3 A5 VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XCX VX VP A5 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=6
XNX VX VX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=2

* start-up
* Two long pull-ups in series, cut by PD, lift ST while the core is off. They are kept weak
* so that the two senses below, not the pull-ups, decide when the starter lets go.
XSU1 SM PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1 ps=1
XSU2 ST PD SM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1 ps=1
* Ratio sense: a unit finger at VN under a cascode at VNC sinks against a copy of two pmos units,
* so ST falls only once the 1x branch carries at least a third of what the pmos mirror predicts
* and a loop held up by the starter alone keeps it on.
XSR ST VP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=32.58 ps=32.58
XSA ST SA SC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58
XSSC SC VNC SS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSS SS VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* Level sense: one pmos unit into 150 kohm gates the ratio sense through XSA, which opens once
* the unit current passes about 4.5 uA, against 8 to 20 uA started and about 2 uA in a core whose
* cascodes starve its fingers. Such a core keeps the ratio but not the level, so the starter stays on.
XSAP SA VP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XRSA SA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150
XSI_P STB ST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XSI_N STB ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
* pull VP down and VNC up until the sense releases, the long channels limit the kick current
XSK VP ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1 ps=1
XSKN VNC STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1 ps=1
* PD holds the starter off
XSD ST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1

* power-down switches
* minimum size, they only discharge gate lines
XDP VP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XDN VN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XDNC VNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XDC VCAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
* IB1 feeds the replica through M2R, whose gate PD parks at VSS with VCAS, so IB1 has no path
* of its own to ground. Without this switch G1 floated up to 1 V and M1 drew the bleed, 8.5 mA.
XDI1 IB1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* wire loads
CWVP VP VSS 50f
CWVN VN VSS 10f
CWXB XB VSS 20f
CWVNC VNC VSS 20f
CWVCAS VCAS VSS 20f
CWIB1 IB1 VSS 30f
CWIB2 IB2 VSS 30f
CWIB3 IB3 VSS 30f
CWIBL IBL VSS 30f
CWVL VL VSS 5f
CWVX VX VSS 5f
CWST ST VSS 2f
CWSA SA VSS 5f
CWVG0 VG0 VSS 5f
CWVG1 VG1 VSS 5f
CWVG2 VG2 VSS 10f
CWVG3 VG3 VSS 15f
* bottom plates of XCVP (on VDD) and XCL (on VP), 400 um2 each
CBVP VDD VSS 5f
CBCL VP VSS 5f
.ends
