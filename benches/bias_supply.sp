Ellna unit current against supply
* Outside CI: runs/diagnostics.toml. A 15 us transient from a 1 us supply ramp at each supply.
.include fixture.spice

.param supply=1.8
Vsup vsup 0 pwl(0 0 1u {supply})
Vpd pdsrc 0 0
Rin rfin 0 50
Rout rfout 0 50

.save @m.xdut.xcore.xbias.xna1.msky130_fd_pr__nfet_01v8[id] i(vsup)

.control
let unit = vector(3)
let index = 0
foreach vs 1.62 1.80 1.98
  alterparam supply=$vs
  reset
  tran 10n 15u
  let last = length(time) - 1
  let finger = @m.xdut.xcore.xbias.xna1.msky130_fd_pr__nfet_01v8[id]
  let unit[index] = finger[last] * 1e6
  let index = index + 1
end
let unit_1v62_ua = unit[0]
let unit_1v80_ua = unit[1]
let unit_1v98_ua = unit[2]
let unit_change_pct = 100 * (unit[2] - unit[0]) / unit[1]
print unit_1v62_ua unit_1v80_ua unit_1v98_ua unit_change_pct
.endc
.end
