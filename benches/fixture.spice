* Ellna bench fixture
.include ../spice/ellna_core.spice
.include ../spice/ellna.spice
.param code=8

* supply bond wire
Lbond vsup vwire 1n
Rbond vwire vdd 0.2

* static pins through 1 kohm
Rpd pdsrc pd 1k
Vtrim3 trim3src 0 {vdd*floor(code/8)}
Vtrim2 trim2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0src 0 {vdd*(code-2*floor(code/2))}
Rtrim3 trim3src trim3 1k
Rtrim2 trim2src trim2 1k
Rtrim1 trim1src trim1 1k
Rtrim0 trim0src trim0 1k

* pad and ESD capacitance
Cpadin rfin 0 150f
Cpadout rfout 0 150f

xdut rfin rfout pd trim3 trim2 trim1 trim0 vdd 0 ellna
