* Ellna output buffer
.subckt ellna_buf IN OUT IB3 VDD VSS

* input coupling and gate bias
* 1 pF (22 x 22 um) against about 30 fF at G3, bottom plate on G3
XCc23 IN G3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* about 21 kOhm to VDD, coupling corner near 8 MHz
XRg3 VDD G3 VSS sky130_fd_pr__res_high_po w=0.35 l=20

* follower
* M5 sits in its own p-well over deep n-well with the body on S3, so no body effect
* raises VGS5 or loads the output. 14 unit fingers put 1/gm5 at 40 to 47 ohm and leave
* M6 its margin at ss_lowrc_1v62_85. 12 fingers left M6 under VDSAT + 0.1 V there.
XM5 VDD G3 S3 S3 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=14

* sink mirror
* two fingers at IB3, L=0.7 for output resistance and a lower gm in the sink
XM6R1 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.7 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM6R2 IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.7 ad=1.16 as=1.16 pd=4.58 ps=4.58
* Filter the mirror gate (21 kOhm and 1.8 pF, 4 MHz), so the noise of M6R is not
* multiplied by the 45:1 ratio in the band.
XRf6 IB3 G6 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCf6 G6 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 90 fingers against the two of M6R keep the 45:1 ratio, 5.5 mA at typical. The halved current
* a finger lowers VDSAT by about 0.1 V, so M6 stays out of triode at 1.62 V and its current
* moves less as S3 follows VDD.
XM6 S3 G6 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.7 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=90

* output coupling
* 22 units of 30 x 30 um, 40 pF for a 40 MHz corner against 100 Ohm, bottom plate on OUT
XCout S3 OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* wire loads
* Cc23 bottom plate and gate wiring
CwG3 G3 VSS 9f
CwS3 S3 VSS 20f
* M5 p-well to deep n-well, about 160 um2 and 52 um of edge at 1 V reverse bias
CjPW S3 VDD 60f
* deep n-well and its n-well ring to substrate, about 280 um2 and 68 um of edge at 1.8 V
CjDNW VDD VSS 60f
* Cout bottom plate, 19800 um2
CwOUT OUT VSS 250f
CwG6 G6 VSS 11f
CwIB3 IB3 VSS 3f
.ends ellna_buf
