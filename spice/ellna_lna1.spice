* Ellna input stage
.subckt ellna_lna1 IN D1 IB1 VCAS VDD VSS

* input coupling
* 29 pF (16 units of 30 x 30 um), corner near 55 MHz against 100 ohm. More would add bottom-plate
* capacitance at G1, which S11 pays for at 2.5 GHz.
XCin IN G1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

* gain device
* 140 unit fingers at about 100 uA each (IB1 is 7/6 of the unit current), about 14 mA at typical,
* since M1 sets most of the excess noise. 6/6 left NF at 4.53 dB at ss_1v62_85 on the extracted core.
XM1 S2 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=140

* cascode
* 60 fingers carry the unit current each, like the replica M2R, once the bleed takes its share
XM2 D1 VCASL S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=60

* bleed
* About 160 ohm from VDD carries about 9 mA of M1's current past RL1 at typical.
* A resistor adds 4kT/R at S2, a twentieth of M1's drain noise, and almost no capacitance.
* It follows VDD and 1/R rather than the bias, so M2 runs short of current at 1.98 V, -40 C
* and low R, and RL1 keeps its full share at slow, hot and low R. That leaves RL1 0.70 V at typical.
XRB VDD S2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.9

* load
* four 495 ohm legs in parallel, about 124 ohm, for the loop gain that holds S11 at 2.5 GHz
XRL1 VDD D1 VSS sky130_fd_pr__res_high_po w=5.73 l=7.6 m=4

* shunt feedback
* Rf near 360 ohm holds Rin near 42 ohm at low frequency, so high R still matches at 2.5 GHz
XRf FB G1 VSS sky130_fd_pr__res_high_po w=5.73 l=5.2
* Cf 7.2 pF only blocks DC, its reactance at 0.4 GHz is 15% of Rf. 12.6 pF multiplied by the
* stage gain held G1 and D1 settling for 11 us at ss_1v62_m40; 7.2 pF settles in 7 us.
XCf FB D1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* replica bias
* one finger of M1 under one finger of M2, so the replica sees the VDS of the array and IB1 scales by 140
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
