scratch per-stage gain at 1.5 GHz, code 8
.include fixture.spice
Vsup vsup 0 {vdd}
Vpd pdsrc 0 0
Vs rfsrc 0 dc 0 ac 1
Rin rfsrc rfin 50
Rout rfout 0 50
.control
optran 0 0 0 100n 20u 0
op
print v(xdut.d1) v(xdut.xlna1.s2) v(xdut.xlna1.g1) v(xdut.d2) v(xdut.xbuf.s3) v(xdut.vcas) v(xdut.ib2) v(xdut.xlna2.s4) v(xdut.pk) v(xdut.xbuf.g3) i(vsup)
print @m.xdut.xlna2.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xm6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xna1.msky130_fd_pr__nfet_01v8[id]
ac lin 1 1.5e9 1.5e9
let a1 = db(v(xdut.d1)/v(rfin))
let a2 = db(v(xdut.d2)/v(xdut.d1))
let a3 = db(v(rfout)/v(xdut.d2))
let a4 = db(v(rfout)/v(rfin))
print a1 a2 a3 a4
.endc
.end
