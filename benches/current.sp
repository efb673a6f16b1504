Ellna supply current
.include fixture.spice

Vsup vsup 0 {vdd}
Vpd pdsrc 0 pwl(0 0 5u 0 5.001u {vdd})
Rin rfin 0 50
Rout rfout 0 50

.control
save i(Vsup)
tran 1n 10u
meas tran iavg avg i(Vsup) from=4.9u to=5u
meas tran ipdavg avg i(Vsup) from=9.9u to=10u
let idd_ma = -iavg*1e3
let ipd_ua = abs(ipdavg)*1e6
if idd_ma > 1
  print idd_ma
else
  echo "bias never started: no idd printed"
end
print ipd_ua
.endc
.end
