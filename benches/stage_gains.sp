Ellna stage gains at 1.5 GHz, code 8
* Outside CI: runs/diagnostics.toml. Gains from RFIN to D1, D1 to D2 and D2 to RFOUT.
.include fixture.spice

Vsup vsup 0 {vdd}
Vpd pdsrc 0 0
Vs rfsrc 0 dc 0 ac 1
Rin rfsrc rfin 50
Rout rfout 0 50

.control
* operating point from a 20 us transient start, as the bias loop has an unstarted DC solution
optran 0 0 0 100n 20u 0
op
if -i(Vsup) < 2e-3
  echo "bias never started: no gains printed"
  quit 1
end
let v_d1 = v(xdut.xcore.d1)
let v_s2 = v(xdut.xcore.xlna1.s2)
print v_d1 v_s2
ac lin 1 1.5e9 1.5e9
let stage1_db = db(v(xdut.xcore.d1)/v(rfin))
let stage2_db = db(v(xdut.xcore.d2)/v(xdut.xcore.d1))
let buffer_db = db(v(rfout)/v(xdut.xcore.d2))
let total_db = db(v(rfout)/v(rfin))
print stage1_db stage2_db buffer_db total_db
.endc
.end
