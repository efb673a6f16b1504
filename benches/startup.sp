Ellna bias start-up
.include fixture.spice

* 20 us supply ramp, then a 5 us PD pulse
Vsup vsup 0 pwl(0 0 20u {vdd})
Vpd pdsrc 0 pulse(0 {vdd} 40u 1n 1n 5u 1)
Rin rfin 0 50
Rout rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save i(Vsup)
tran 10n 60u 0 10n
let idd = -i(Vsup)
wrdata startup.dat idd
.endc
.end
