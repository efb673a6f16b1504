scratch bias vs supply
.include fixture.spice
.param supply=1.8
Vsup vsup 0 pwl(0 0 1u {supply})
Vpd pdsrc 0 0
Rin rfin 0 50
Rout rfout 0 50
.save @m.xdut.xbias.xna1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xlna2.xm3r.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbuf.xm6r.msky130_fd_pr__nfet_01v8[id] v(xdut.vcas) i(vsup)
.control
foreach vs 1.62 1.80 1.98
  alterparam supply=$vs
  reset
  tran 10n 15u
  let last = length(time) - 1
  let u = @m.xdut.xbias.xna1.msky130_fd_pr__nfet_01v8[id]
  let r3 = @m.xdut.xlna2.xm3r.msky130_fd_pr__nfet_01v8[id]
  let r6 = @m.xdut.xbuf.xm6r.msky130_fd_pr__nfet_01v8[id]
  let idd = -i(vsup)
  let a = u[last]*1e6
  let b = r3[last]*1e6
  let c = r6[last]*1e6
  let d = idd[last]*1e3
  echo "VS $vs"
  print a b c d
end
.endc
.end
