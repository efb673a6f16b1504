* Ellna hard macro
.subckt ellna_core RFIN RFOUT PD TRIM3 TRIM2 TRIM1 TRIM0 COIL VDD VSS
xlna1 RFIN D1 IB1 IBL VCAS VDD VSS ellna_lna1
xlna2 D1 D2 COIL IB2 VCAS VSS ellna_lna2
xbuf D2 RFOUT IB3 VDD VSS ellna_buf
xbias PD TRIM3 TRIM2 TRIM1 TRIM0 IB1 IB2 IB3 IBL VCAS VDD VSS ellna_bias
xdecap VDD VSS ellna_decap
.ends ellna_core
