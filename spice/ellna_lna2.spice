* Ellna stage 2 amplifier
.subckt ellna_lna2 IN D2 PK IB2 VCAS VSS

* input coupling
* 1 pF (22 x 22 um) against about 80 fF at G2, bottom plate on G2 to keep IN light
XCc12 IN G2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias
* five fingers of M3, so I(M3) is 8 times IB2. The ratio places the code that meets 13 dB near
* mid-scale, 5 to 10 over the corners. Each finger is its own instance, so their offsets average.
XM3R1 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3R2 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3R3 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3R4 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3R5 IB2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
* About 8 kOhm. At 3 kOhm its noise was 4% of the output noise at 0.4 GHz.
XRg2 IB2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=8

* amplifier
* 40 fingers at about 2.2 mA at code 8 bring M3 towards moderate inversion, so gm follows IB2
* more closely and the trim spans more gain. L=0.18, because L=0.15 saturates at ff_1v98_m40.
* Its gate loads D1, and 52 fingers cost 0.6 dB of S11 at 2.5 GHz on the extracted core.
* Each finger is its own instance, so mismatch draws them apart and the array's offset averages
* against the replica. With m=40, one draw for the array, the 8 samples at ff_1v98_m40 picked
* codes 4 to 15; with an instance a finger they picked 7 to 12.
XM3_1 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_2 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_3 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_4 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_5 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_6 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_7 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_8 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_9 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_10 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_11 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_12 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_13 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_14 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_15 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_16 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_17 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_18 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_19 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_20 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_21 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_22 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_23 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_24 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_25 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_26 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_27 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_28 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_29 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_30 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_31 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_32 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_33 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_34 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_35 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_36 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_37 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_38 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_39 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM3_40 S4 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=4.58 ps=4.58

* cascode
* holds the M3 drain off VDD, so I(M3) keeps to its mirror ratio over the supply range.
* L=0.3 with 52 fingers moved S21 0.08 dB less over the supply, but its capacitance at S4
* let M4's noise in at 2.5 GHz, and NF at ss_1v62_85 was 0.11 dB higher.
XM4 D2 VCASL S4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=26
* about 5 kohm and 3.6 pF keep RF off the shared VCAS line
XRcas VCAS VCASL VSS sky130_fd_pr__res_high_po w=0.35 l=5
XCcas VCASL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* about 59 ohm, two wide strips in parallel for up to 6 mA at ff and code 15. The low-threshold
* follower gives 0.7 dB more than 16 standard fingers, and taking it from RL2 rather than from IB2 keeps
* M3's current, and its gm, up at ss_1v62_85: NF there fell 0.11 dB against RL2 at 68 ohm.
XRL2 D2 PK VSS sky130_fd_pr__res_high_po w=5.73 l=0.8 m=2

* wire loads
CwIB2 IB2 VSS 3f
* Cc12 bottom plate and gate wiring
CwG2 G2 VSS 9f
CwD2 D2 VSS 10f
CwS4 S4 VSS 10f
CwVCASL VCASL VSS 5f
CwPK PK VSS 5f
.ends ellna_lna2
