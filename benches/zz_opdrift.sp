scratch op sequence of the drift run
.include fixture.spice
.param code=6
Vsup vsup 0 {vdd}
Vpd pdsrc 0 0
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
foreach supply 1.62 1.80 1.98
  alterparam vdd=$supply
  reset
  optran 0 0 0 100n 20u 0
  op
  echo "SUPPLY $supply"
  print -i(Vsup) v(vdd) @m.xdut.xbias.xna1.msky130_fd_pr__nfet_01v8[id] v(xdut.xbias.vp) v(xdut.xbias.vn) v(xdut.xbias.vnc) v(xdut.xbias.xb) v(xdut.xbias.na) v(xdut.xbias.nb) v(xdut.xbias.rs) v(xdut.xbias.pas) v(xdut.xbias.st) v(xdut.xbias.stb)
  print @m.xdut.xbias.xpn1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xpa1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xpb1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xnf.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xnfs.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xskn.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xnb1.msky130_fd_pr__nfet_01v8[id]
end
.endc
.end
