Loop of known gain
* A transconductor of 10 mS pulls current out of PG in proportion to the probe side, through a
* unit buffer and a 1 MHz RC. PG sees 20 kohm and 1.59 nF, the probe side 20 kohm, so the loop
* gain is 100 with poles at 10 kHz and 1 MHz.
Gdrive pg 0 filtered 0 10m
Rdriver pg 0 20k
Cdriver pg 0 1.59155n
Rload loop_probe 0 20k
Ebuffer buffered 0 loop_probe 0 1
Rfilter buffered filtered 1k
Cfilter filtered 0 159.155p
@PROBE@
.control
set wr_singlescale
set wr_vecnames
@CONTROL@
.endc
.end
