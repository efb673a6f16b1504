* Ellna top cell
* The coil lies outside the macro, from its COIL pin to VDD.
.subckt ellna RFIN RFOUT PD TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xcore RFIN RFOUT PD TRIM3 TRIM2 TRIM1 TRIM0 COIL VDD VSS ellna_core
xcoil COIL VDD VSS ellna_coil
.ends ellna
