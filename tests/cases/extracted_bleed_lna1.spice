* Input stage with the regulated bleed and extracted-style instance names
.subckt ellna_lna1 IN D1 IB1 IBL VCAS VDD VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.52 pd=8.76 as=1.52 ps=8.76 w=4 l=0.15
X1 VSS g1 s2 VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X7 s2 g1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X9 D1 vcasl s2 VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X12 r1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X4 fb D1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X34 D1 VDD VSS sky130_fd_pr__res_high_po_5p73 l=7.6
X58 D1 VDD VSS sky130_fd_pr__res_high_po_5p73 l=7.6
X61 bs VDD VSS sky130_fd_pr__res_high_po_5p73 l=1.9
X62 VDD bs VSS sky130_fd_pr__res_high_po_5p73 l=1.9
X80 bs pg s2 VDD sky130_fd_pr__pfet_01v8 ad=0.8 pd=5.64 as=0.8 ps=5.64 w=5 l=0.15
X81 s2 pg bs VDD sky130_fd_pr__pfet_01v8 ad=0.8 pd=5.64 as=0.8 ps=5.64
+ w=5 l=0.15
X85 VDD VSS pg VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1 as=0.12 ps=1 w=0.42 l=20
X86 pg r1 tail VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=8.58 as=2.32 ps=8.58 w=8 l=1
X87 nl s2f tail VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=8.58 as=2.32 ps=8.58 w=8 l=1
X88 pg nl VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=4.58 as=1.16 ps=4.58 w=4 l=4
X90 VDD pg VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=4.58 as=1.16 ps=4.58 w=4 l=4
X91 tail pg VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=4.58 as=1.16 ps=4.58 w=4 l=1
X177 fb g1 VSS sky130_fd_pr__res_high_po_5p73 l=5.2
X178 s2 s2f VSS sky130_fd_pr__res_high_po_0p35 l=36
X234 IB1 g1 VSS sky130_fd_pr__res_high_po_0p35 l=4.5
C0 g1 VSS 0.25p
C1 pg VSS 0.04p
.ends
