* Ellna bias generator
.subckt ellna_bias PD TRIM3 TRIM2 TRIM1 TRIM0 IB1 IB2 IB3 VCAS VDD VSS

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
* one unit finger, the same device and density as M1
XNA VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* 8x side, 8 unit fingers over Rs put I*Rs near 0.1 V, so a VGS offset moves I_unit less
XNB1 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB2 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB3 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB4 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB5 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB6 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB7 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XNB8 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* Rs sets gm of the unit finger, 4.2 um long for 84 uA at tt
XRS RS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.2

* core pmos mirror
* unit W=8 L=1 carries I_unit/6; long L for output resistance, wide for low VSG at 1.62 V
XPB1 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPB2 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPB3 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPB4 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPB5 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPB6 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPA1 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPA2 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPA3 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPA4 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPA5 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPA6 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
* 20 x 20 um (0.8 pF) ties VP to VDD on top of the mirror gate capacitance, so VSG holds through supply steps
XCVP VP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* IB1 output, 6 units
XP1_1 IB1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP1_2 IB1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP1_3 IB1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP1_4 IB1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP1_5 IB1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP1_6 IB1 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58

* IB2 base leg, 5 units, sized from the untrimmed spread with mismatch
XP2B1 IB2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2B2 IB2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2B3 IB2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2B4 IB2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2B5 IB2 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
* IB2 trim bit 0, 1 unit
XP2T0_1 IB2 VG0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
* IB2 trim bit 1, 2 units
XP2T1_1 IB2 VG1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T1_2 IB2 VG1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
* IB2 trim bit 2, 4 units
XP2T2_1 IB2 VG2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T2_2 IB2 VG2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T2_3 IB2 VG2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T2_4 IB2 VG2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
* IB2 trim bit 3, 8 units
XP2T3_1 IB2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T3_2 IB2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T3_3 IB2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T3_4 IB2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T3_5 IB2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T3_6 IB2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T3_7 IB2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP2T3_8 IB2 VG3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58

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
XP3_1 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP3_2 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP3_3 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP3_4 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP3_5 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP3_6 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP3_7 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP3_8 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XP3_9 IB3 VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58

* cascode gate reference
* 6 units feed a unit finger at I_unit, so VCAS sits one unit VGS above VL
XPC1 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPC2 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPC3 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPC4 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPC5 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPC6 VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XNC VCAS VCAS VL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* VL is I_unit*Rc plus a share of a diode voltage through R1. The diode share rises at ss and
* cold while I_unit*Rc falls, which holds VCAS - VGS within 0.27 to 0.43 V over the corners.
XRC VL VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14.5
XR1 VX VL VSS sky130_fd_pr__res_high_po w=0.69 l=28.0
* 3 units into two unit fingers keep VX near one VGS with about half the feed left in the diode at ss -40 C
XPX1 VX VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPX2 VX VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XPX3 VX VP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XNX VX VX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=2

* start-up
* two long pull-ups in series keep the static draw under 1 uA and are cut by PD
* L=20 in one device falls in a model bin that fails the parameter check at ss, so two L=10 are used
XSU1 SM PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1 ps=1
XSU2 ST PD SM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1 ps=1
* sense pulls ST low once VN carries loop current
XSS ST VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58
* starter pull-down on VP, the long channel limits the kick current
XSK VP ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1 ps=1
* PD holds the starter off
XSD ST PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1

* power-down switches
* minimum size, they only discharge gate lines
XDP VP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XDN VN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XDC VCAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* wire loads
CWVP VP VSS 50f
CWVN VN VSS 10f
CWVCAS VCAS VSS 20f
CWIB1 IB1 VSS 30f
CWIB2 IB2 VSS 30f
CWIB3 IB3 VSS 30f
CWVL VL VSS 5f
CWVX VX VSS 5f
CWST ST VSS 2f
CWVG0 VG0 VSS 5f
CWVG1 VG1 VSS 5f
CWVG2 VG2 VSS 10f
CWVG3 VG3 VSS 15f
* bottom plate of XCVP, 400 um2
CBVP VDD VSS 5f
.ends
