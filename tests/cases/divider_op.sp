Unequal divider in a subcircuit, written as an ascii operating point
* 3 V across 1k over 2k inside x1: v(in) = 3 V, x1.mid = 2 V, the source carries -1 mA.
.subckt divider top
R1 top mid 1k
R2 mid 0 2k
.ends
V1 in 0 dc 3
x1 in divider
.control
set num_threads=1
set filetype=ascii
op
write divider_op.raw
.endc
.end
