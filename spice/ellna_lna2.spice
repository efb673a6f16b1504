* Ellna stage 2 amplifier
.subckt ellna_lna2 IN D2 PK IB2 VSS

* input coupling
* 1 pF (22 x 22 um) against about 80 fF at G2, bottom plate on G2 to keep IN light
XCc12 IN G2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias
* two fingers of M3, so I(M3) is 13 times IB2 plus channel-length modulation
XM3R IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=2
* About 8 kOhm. At 3 kOhm its noise was 4% of the output noise at 0.4 GHz.
XRg2 IB2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=8

* amplifier
* 26 fingers at about 2.4 mA at code 8 for gm3, because stage 2 sets a fifth of the excess noise.
* L=0.18 keeps gain rising with the trim current at ff_1v98_m40, where L=0.15 saturates.
XM3 D2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=26
* about 90 Ohm, two wide strips in parallel for up to 8 mA at ff and code 15
XRL2 D2 PK VSS sky130_fd_pr__res_high_po w=5.73 l=1.95 m=2

* wire loads
CwIB2 IB2 VSS 3f
* Cc12 bottom plate and gate wiring
CwG2 G2 VSS 9f
CwD2 D2 VSS 10f
CwPK PK VSS 5f
.ends ellna_lna2
