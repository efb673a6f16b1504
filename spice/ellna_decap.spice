* Ellna supply decoupling
.subckt ellna_decap VDD VSS

* MIM layer, undamped
* 12 tiles of 28 x 28 um at 1.58 pF, 19 pF in all, left undamped to keep the supply impedance low in band
XMIM VDD VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=12

* MOS layer under the MIM tiles, damped
* 16 fingers of W=6 L=6 fill a 24 x 24 um patch under each tile, 4.55 pF a tile and 55 pF in all, gate on VDD for inversion
XMOS VSS DG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=6.58 ps=6.58 m=192
* three 118 ohm strips a tile give 3.3 ohm in series with 55 pF, which holds the Q of the 1 nH bond wire near 1.7
XRD VDD DG VSS sky130_fd_pr__res_high_po w=5.73 l=0.8 m=36

* wire loads
* MIM bottom plates are on VSS, so they load nothing
CWVDD VDD VSS 200f
CWDG DG VSS 100f
.ends
