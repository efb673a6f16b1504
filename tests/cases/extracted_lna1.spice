* Input stage with extracted-style instance names
.subckt ellna_lna1 IN D1 IB1 VCAS VDD VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.52 pd=8.76 as=1.52 ps=8.76 w=4 l=0.15
X1 VSS g1 s2 VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X7 s2 g1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X9 D1 vcasl s2 VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X12 r1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X4 fb D1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X34 D1 VDD VSS sky130_fd_pr__res_high_po_5p73 l=7.6
X58 D1 VDD VSS sky130_fd_pr__res_high_po_5p73 l=7.6
X102 s2 VDD VSS sky130_fd_pr__res_high_po_5p73 l=2.4
X177 fb g1 VSS sky130_fd_pr__res_high_po_5p73 l=5.2
X234 IB1 g1 VSS sky130_fd_pr__res_high_po_0p35 l=4.5
C0 g1 VSS 0.25p
.ends
