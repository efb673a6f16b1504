"""Headroom deck writer"""

from pathlib import Path

# Stack devices of the signal path and every mirror output of the bias block
# The beta multiplier's own nmos pair is no mirror output: its cascode holds NA and NB near
# 0.28 V on purpose, like the drain of M1, and it is left out.
# The follower M5 is a low-threshold device, whose model name differs.
NFETS = [("xdut.xcore.xlna2.xm3_1", "n"), ("xdut.xcore.xlna2.xm4", "n"), ("xdut.xcore.xbuf.xm5", "nlvt"), ("xdut.xcore.xbuf.xm6", "n")]
PFETS = ["xdut.xcore.xbias.xpa1", "xdut.xcore.xbias.xpca", "xdut.xcore.xbias.xpb1",
         "xdut.xcore.xbias.xp1_1", "xdut.xcore.xbias.xc1", "xdut.xcore.xbias.xp2b1", "xdut.xcore.xbias.xp2t3_1", "xdut.xcore.xbias.xc2",
         "xdut.xcore.xbias.xp3_1", "xdut.xcore.xbias.xpc1", "xdut.xcore.xbias.xpx1", "xdut.xcore.xbias.xcx", "xdut.xcore.xbias.xpn1",
         "xdut.xcore.xbias.xpl_1"]
# The drawn input stage is simulated from its extraction, whose fingers carry Magic's names.
# A probe finger of the same size copies each device's terminal voltages through unit-gain
# VCVS, so it loads nothing and its VDSAT is that of one finger of the array.
# Each probe is (kind, drain, gate, source, size) and its body is the rail of its kind.
NMOS_SIZE = "w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58"
PROBES = {
    "m1": ("n", "xdut.xcore.xlna1.s2", "xdut.xcore.xlna1.g1", "0", NMOS_SIZE),
    "m2": ("n", "xdut.xcore.d1", "xdut.xcore.xlna1.vcasl", "xdut.xcore.xlna1.s2", NMOS_SIZE),
    "mlt": ("p", "xdut.xcore.xlna1.tail", "xdut.xcore.xlna1.pb", "vdd", "w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58"),
}
# The bleed pfet is judged alone, at the conditions of largest bleed. Where the loop rests with
# the bleed off (fast, high R, cold) it is cut off and its VSD - VDSAT means nothing.
BLEED = ("p", "xdut.xcore.xlna1.s2", "xdut.xcore.xlna1.pg", "xdut.xcore.xlna1.bs", "w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58")
BODY = {"n": "0", "p": "vdd"}
MODEL = {"n": "msky130_fd_pr__nfet_01v8", "nlvt": "msky130_fd_pr__nfet_01v8_lvt", "p": "msky130_fd_pr__pfet_01v8"}

# The bias loop has a second, unstarted DC solution that Newton's method can find from zero, so
# each operating point is reached by a 20 us transient from power-up (optran), as the tester's
# are, and then solved by Newton's method to its DC values. The 15 us transient that was read
# directly before took 7,500 steps a code and had to be shown settled at G1 and D1; a DC
# solution has nothing left to settle.
STARTED_OP = "optran 0 0 0 100n 20u 0"


def device(path, kind):
    return f"@m.{path}.{MODEL[kind]}"


def probe(name, kind, drain, gate, source, size):
    return f"""E{name}d {name}d 0 {drain} 0 1
E{name}g {name}g 0 {gate} 0 1
E{name}s {name}s 0 {source} 0 1
Xprobe_{name} {name}d {name}g {name}s {BODY[kind]} sky130_fd_pr__{kind}fet_01v8 {size}"""


def deck():
    fets = [(f"xprobe_{name}", kind) for name, (kind, *_) in PROBES.items()]
    fets += NFETS + [(path, "p") for path in PFETS]
    probes = "\n".join(probe(name, *terminals) for name, terminals in [*PROBES.items(), ("mb", BLEED)])
    bleed = device("xprobe_mb", BLEED[0])
    tail = device("xprobe_mlt", PROBES["mlt"][0])
    saves = "\n".join(f".save {device(path, kind)}[vds] {device(path, kind)}[vdsat]" for path, kind in [*fets, ("xprobe_mb", "p")])
    checks = "".join(f"""  let vds = {device(path, kind)}[vds]
  let vdsat = {device(path, kind)}[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code {path} margin $&margin"
  let margin_min_v = min(margin_min_v, margin)
""" for path, kind in fets)
    return f"""Ellna headroom
* Written by benches/headroom_deck.py, edit that script instead.
.include fixture.spice

Vsup vsup 0 {{vdd}}
Vpd pdsrc 0 0
Rin rfin 0 50
Rout rfout 0 50

* probe fingers of M1, M2, the loop tail source and the bleed pfet
{probes}

* stack devices and mirror outputs
{saves}
.save v(xdut.xcore.d1) v(xdut.xcore.d2) v(xdut.xcore.xlna1.pg) i(Vsup)

.control
let margin_min_v = 10
let v_d1 = 10
let v_d2 = 10
let bleed_gate_v = 10
let bleed_margin_v = 10
let loop_tail_margin_v = 10
let started = 1
{STARTED_OP}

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
{checks}
  * bleed gate and bleed pfet
  let node = v(xdut.xcore.xlna1.pg)
  let gate = node
  let bleed_gate_v = min(bleed_gate_v, gate)
  let vds = {bleed}[vds]
  let vdsat = {bleed}[vdsat]
  let margin = abs(vds) - abs(vdsat)
  echo "code $code bleed gate $&gate V, margin $&margin"
  let bleed_margin_v = min(bleed_margin_v, margin)

  * loop tail source, also in margin_min_v
  let vds = {tail}[vds]
  let vdsat = {tail}[vdsat]
  let margin = abs(vds) - abs(vdsat)
  let loop_tail_margin_v = min(loop_tail_margin_v, margin)
end

if started
  print margin_min_v v_d1 v_d2 bleed_gate_v bleed_margin_v loop_tail_margin_v
end
.endc
.end
"""


if __name__ == "__main__":
    target = Path(__file__).with_name("headroom.sp")
    target.write_text(deck())
    print(f"wrote {target}")
