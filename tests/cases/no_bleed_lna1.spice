* Input stage without its bleed resistor
.subckt ellna_lna1 IN D1 IB1 VCAS VDD VSS
X1 VSS g1 s2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X34 D1 VDD VSS sky130_fd_pr__res_high_po_5p73 l=7.6
X177 fb g1 VSS sky130_fd_pr__res_high_po_5p73 l=5.2
.ends
