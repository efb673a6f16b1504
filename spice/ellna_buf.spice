* Ellna output buffer
.subckt ellna_buf IN OUT IB3 VDD VSS

* input coupling and gate bias
* 1 pF (22 x 22 um) against about 30 fF at G3, bottom plate on G3
XCc23 IN G3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* about 21 kOhm to VDD, coupling corner near 8 MHz
XRg3 VDD G3 VSS sky130_fd_pr__res_high_po w=0.35 l=20

* follower
* 18 low-threshold fingers, 1/(gm + gmb) near 40 ohm at 5.5 mA. The low threshold lowers VGS
* by about 0.13 V, so M6 stays 0.1 V over VDSAT at ss, low R, 85 C and 1.62 V, where 16
* standard fingers left it 6 mV under. Tying the body to S3 in an isolated p-well gained
* only 0.05 V there and raised NF by 0.15 dB.
XM5 VDD G3 S3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=18

* sink mirror
* one finger at IB3, L=0.7 for output resistance and a lower gm in the sink
XM6R IB3 IB3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.7 ad=1.16 as=1.16 pd=4.58 ps=4.58
* Filter the mirror gate (21 kOhm and 1.8 pF, 4 MHz), so the noise of M6R is not
* multiplied by the 45:1 ratio in the band.
XRf6 IB3 G6 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCf6 G6 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 45 fingers at L=0.7, 5.5 mA at typical from an I_unit of 84 uA. L=1 would halve its noise
* against L=0.5 but leaves it under VDSAT + 0.1 V at ss_1v62_85.
XM6 S3 G6 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.7 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=45

* output coupling
* 22 units of 30 x 30 um, 40 pF for a 40 MHz corner against 100 Ohm, bottom plate on OUT
XCout S3 OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* wire loads
* Cc23 bottom plate and gate wiring
CwG3 G3 VSS 9f
CwS3 S3 VSS 20f
* Cout bottom plate, 19800 um2
CwOUT OUT VSS 250f
CwG6 G6 VSS 11f
CwIB3 IB3 VSS 3f
.ends ellna_buf
