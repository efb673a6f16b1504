Ellna headroom
* Written by benches/headroom_deck.py, edit that script instead.
.include fixture.spice

Vsup vsup 0 {vdd}
Vpd pdsrc 0 0
Rin rfin 0 50
Rout rfout 0 50

* probe fingers of M1, M2, the loop tail source and the bleed pfet
Em1d m1d 0 xdut.xcore.xlna1.s2 0 1
Em1g m1g 0 xdut.xcore.xlna1.g1 0 1
Em1s m1s 0 0 0 1
Xprobe_m1 m1d m1g m1s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
Em2d m2d 0 xdut.xcore.d1 0 1
Em2g m2g 0 xdut.xcore.xlna1.vcasl 0 1
Em2s m2s 0 xdut.xcore.xlna1.s2 0 1
Xprobe_m2 m2d m2g m2s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
Emltd mltd 0 xdut.xcore.xlna1.tail 0 1
Emltg mltg 0 xdut.xcore.xlna1.pb 0 1
Emlts mlts 0 vdd 0 1
Xprobe_mlt mltd mltg mlts vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
Embd mbd 0 xdut.xcore.xlna1.s2 0 1
Embg mbg 0 xdut.xcore.xlna1.pg 0 1
Embs mbs 0 xdut.xcore.xlna1.bs 0 1
Xprobe_mb mbd mbg mbs vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58

* stack devices and mirror outputs
.save @m.xprobe_m1.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_m1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xprobe_m2.msky130_fd_pr__nfet_01v8[vds] @m.xprobe_m2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xprobe_mlt.msky130_fd_pr__pfet_01v8[vds] @m.xprobe_mlt.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xlna2.xm3_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xlna2.xm3_1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xlna2.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xlna2.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xbuf.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xbuf.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xdut.xcore.xbuf.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbuf.xm6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xpa1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xpa1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xpca.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xpca.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xpb1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xpb1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xp1_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xp1_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xc1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xc1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xp2b1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xp2b1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xp2t3_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xp2t3_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xc2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xc2.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xp3_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xp3_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xpc1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xpc1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xpx1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xpx1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xcx.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xcx.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xpn1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xpn1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xcore.xbias.xpl_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbias.xpl_1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xprobe_mb.msky130_fd_pr__pfet_01v8[vds] @m.xprobe_mb.msky130_fd_pr__pfet_01v8[vdsat]
.save v(xdut.xcore.d1) v(xdut.xcore.d2) v(xdut.xcore.xlna1.pg) i(Vsup)

.control
let margin_min_v = 10
let v_d1 = 10
let v_d2 = 10
let bleed_gate_v = 10
let bleed_margin_v = 10
let loop_tail_margin_v = 10
let started = 1
optran 0 0 0 100n 20u 0

* started operating point at codes 8 and 15
foreach code 8 15
  alterparam code=$code
  reset
  op

  let supply = -i(Vsup)
  if supply < 2e-3
    echo "bias never started at code $code"
    let started = 0
  end
  let node = v(xdut.xcore.d1)
  let v_d1 = min(v_d1, node)
  let node = v(xdut.xcore.d2)
  let v_d2 = min(v_d2, node)

  * least VDS - VDSAT
  let vds = @m.xprobe_m1.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xprobe_m1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xprobe_m1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xprobe_m2.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xprobe_m2.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xprobe_m2 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xprobe_mlt.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xprobe_mlt.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xprobe_mlt margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xlna2.xm3_1.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xlna2.xm3_1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xlna2.xm3_1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xlna2.xm4.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xlna2.xm4.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xlna2.xm4 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbuf.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @m.xdut.xcore.xbuf.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbuf.xm5 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbuf.xm6.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbuf.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbuf.xm6 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xpa1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xpa1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xpa1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xpca.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xpca.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xpca margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xpb1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xpb1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xpb1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xp1_1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xp1_1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xp1_1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xc1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xc1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xc1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xp2b1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xp2b1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xp2b1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xp2t3_1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xp2t3_1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xp2t3_1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xc2.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xc2.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xc2 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xp3_1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xp3_1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xp3_1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xpc1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xpc1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xpc1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xpx1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xpx1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xpx1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xcx.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xcx.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xcx margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xpn1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xpn1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xpn1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
  let vds = @m.xdut.xcore.xbias.xpl_1.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xcore.xbias.xpl_1.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code xdut.xcore.xbias.xpl_1 margin $&margin"
  let margin_min_v = min(margin_min_v, margin)

  * bleed gate and bleed pfet
  let node = v(xdut.xcore.xlna1.pg)
  let gate = node
  let bleed_gate_v = min(bleed_gate_v, gate)
  let vds = @m.xprobe_mb.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xprobe_mb.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code bleed gate $&gate V, margin $&margin"
  let bleed_margin_v = min(bleed_margin_v, margin)

  * loop tail source, also in margin_min_v
  let vds = @m.xprobe_mlt.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xprobe_mlt.msky130_fd_pr__pfet_01v8[vdsat]
  let margin = abs(vds) - abs(vdsat)
  let loop_tail_margin_v = min(loop_tail_margin_v, margin)
end

if started
  print margin_min_v v_d1 v_d2 bleed_gate_v bleed_margin_v loop_tail_margin_v
end
.endc
.end
