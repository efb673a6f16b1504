* Ellna input stage
.subckt ellna_lna1 IN D1 IB1 VCAS VDD VSS

* input coupling
* 40 pF (22 units of 30 x 30 um) puts the corner near 40 MHz against 100 ohm, so S11 holds at 0.4 GHz
XCin IN G1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* gain device
* 120 unit fingers at about 82 uA each give gm1 near 106 mS for 9.8 mA
XM1 S2 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=120

* cascode
* 80 fingers, two thirds of M1, to take drain capacitance off D1 while M1 keeps VDS above VDSAT + 0.1 V
XM2 D1 VCASL S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=80

* load
* four 400 ohm legs in parallel, about 100 ohm, the most drop that leaves M2 0.1 V above VDSAT at ss_1v62_85
XRL1 VDD D1 VSS sky130_fd_pr__res_high_po w=5.73 l=5.8 m=4

* shunt feedback
* Rf near 355 ohm holds Rin near 45 ohm at low frequency, so the loop still matches at 2.5 GHz
XRf FB G1 VSS sky130_fd_pr__res_high_po w=5.73 l=5.0
* Cf 12.6 pF only blocks DC, its reactance at 0.4 GHz is under 10% of Rf
XCf FB D1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=7

* replica bias
* one finger of M1 under one finger of M2, so the replica sees the VDS of the array and IB1 scales by 120
XM2R IB1 VCASL R1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM1R R1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* About 5 kohm, 1% of the noise of the 50 ohm source. Cf is multiplied by the stage gain while
* the bias settles, so a larger Rg1 leaves G1 settling for tens of microseconds after power-up.
XRg1 IB1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.5

* cascode gate filter
* about 5 kohm and 5.4 pF hold the M2 gates at AC ground and keep RF off the bias line
XRcas VCAS VCASL VSS sky130_fd_pr__res_high_po w=0.35 l=5
XCcas VCASL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

.ends ellna_lna1
