* Input stage with the regulated bleed and schematic instance names
.subckt ellna_lna1 IN D1 IB1 IBL VCAS VDD VSS
XM1 S2 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=140
XM2 D1 VCASL S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=60
XRdeg VDD BS VSS sky130_fd_pr__res_high_po w=5.73 l=1.9 m=4
XMB S2 PG BS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58 m=120
XCpg PG VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRs2 S2 S2F VSS sky130_fd_pr__res_high_po w=0.35 l=36
XMLT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMLA NL S2F TAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMLB PG R1 TAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMLO PG NL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMPU PG VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1 ps=1
XRL1 VDD D1 VSS sky130_fd_pr__res_high_po w=5.73 l=7.6 m=4
XRf FB G1 VSS sky130_fd_pr__res_high_po w=5.73 l=5.2
XCf FB D1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XM1R R1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XRg1 IB1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.5
.ends ellna_lna1
