Ellna input stage gain
.include fixture.spice

Vsup vsup 0 {vdd}
Vpd pdsrc 0 0
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
Rout rfout 0 50

.control
* operating point from a 20 us transient start, as the bias loop has an unstarted DC solution
optran 0 0 0 100n 20u 0
op
if -i(Vsup) < 2e-3
  echo "bias never started: no gain printed"
else
  ac lin 1 1.5e9 1.5e9
  let gain_db = db(v(xdut.xcore.d1)/v(rfin))
  print gain_db
  ac lin 1 2.5e9 2.5e9
  let gain_2g5_db = db(v(xdut.xcore.d1)/v(rfin))
  print gain_2g5_db
end
.endc
.end
