* Ellna input stage
.subckt ellna_lna1 IN D1 IB1 IBL VCAS VDD VSS

* input coupling
* 30 pF, corner near 55 MHz against 100 ohm. Nine stacked tiles, each an m3_1 under an m3_2
* with G1 on the met3 plate and the met5 sheet, hold it over about half the met3 plate of 16
* plain tiles: that plate's capacitance to the substrate cost 0.36 dB of NF and 2 dB of S11 at
* ss_1v62_85 when it lay on G1, and the same on IN.
XCin IN G1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9
XCin2 G1 IN sky130_fd_pr__cap_mim_m3_2 w=25.4 l=29.2 m=9

* gain device
* 140 unit fingers at about 100 uA each (IB1 is 7/6 of the unit current), about 14 mA at typical,
* since M1 sets most of the excess noise. 6/6 left NF at 4.53 dB at ss_1v62_85 on the extracted core.
XM1 S2 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=140

* cascode
* 60 fingers carry the unit current each, like the replica M2R, once the bleed takes its share
XM2 D1 VCASL S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=60

* regulated bleed
* A pmos source from VDD into S2 takes what RL1 does not of M1's current. Rdeg (about 20 ohm,
* eight legs) degenerates it, so the bleed adds little more than 4kT/Rdeg at S2. The largest
* bleed, 11.1 mA at ss, low R, 85 C and 1.62 V, leaves the gate 0.37 V above VSS with the loop
* still in control. At 40 ohm the gate reached the floor of the loop's output (0.15 V) there and
* S2 fell 21 mV below R1.
XRdeg VDD BS VSS sky130_fd_pr__res_high_po w=5.73 l=1.9 m=8
XMB S2 PG BS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58 m=120
* Gate held to VDD, so the bleed starts off and a supply step leaves VSG alone. With the
* tail below, 3.6 pF keeps the loop's crossover under 1 MHz; 1 pF with a 28 uA tail left
* loop gain at 10 MHz and the mu factor fell to -1.01 at ff_1v98_m40.
XCpg PG VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* bleed loop
* The loop holds S2 at the replica's R1, so M1 runs at the VDS of M1R and M2 near the density
* of M2R. RL1 then carries about 60 units of IB1 and the bleed the rest, whatever the supply.
* The pull-up's current offsets S2 7 to 17 mV below R1. Holding D1 against S2 instead let M2
* take the current and left M1 0.1 V over VDSAT at tt.
XRs2 S2 S2F VSS sky130_fd_pr__res_high_po w=0.35 l=36
XCs2 S2F VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* loop bias from IBL, a quarter of it in the tail
XMLN IBL IBL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMLF PB IBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=1.58 ps=1.58
* Eight fingers each, and the pair's bodies on TAIL in their own well, hold the tail out of
* triode at ss, 1.62 V and -40 C, where the pair needs most VSG. One finger each with the
* bodies on VDD left the tail 0.06 V under VDSAT at ss, low R, 85 C and 1.62 V.
XMLP PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=8
XMLT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 m=8
* pmos pair, since both inputs sit near 0.4 V
XMLA NL S2F TAIL TAIL sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=8
XMLB PG R1 TAIL TAIL sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58 m=8
XMLD NL NL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMLO PG NL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=4.58 ps=4.58
* weak pull-up, so the bleed turns off when IBL collapses in power-down
* Two L=10 devices in series, because the ss model of a single L=20 pfet has a negative PCLM.
XMPU1 PG VSS PU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1 ps=1
XMPU2 PU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1 ps=1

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
* four fingers of M1 under four of M2, so the replica sees the VDS of the array and IB1 scales
* by 35. The loop holds S2 at R1, so M2's current, and D1, follow the replica's mismatch: with
* one finger each, V(D1) spread 69 mV (sigma) over 8 samples at ss_1v62_85.
XM2R_1 IB1 VCASL R1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM2R_2 IB1 VCASL R1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM2R_3 IB1 VCASL R1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM2R_4 IB1 VCASL R1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM1R_1 R1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM1R_2 R1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM1R_3 R1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XM1R_4 R1 IB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* About 5 kohm, 1% of the noise of the 50 ohm source. Cf is multiplied by the stage gain while
* the bias settles, so a larger Rg1 leaves G1 settling for tens of microseconds after power-up.
XRg1 IB1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.5

* cascode gate filter
* about 5 kohm and 5.4 pF hold the M2 gates at AC ground and keep RF off the bias line
XRcas VCAS VCASL VSS sky130_fd_pr__res_high_po w=0.35 l=5
XCcas VCASL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

.ends ellna_lna1
