Ellna bias start-up
.include fixture.spice

* supply and power-down
* The dc values serve the operating point that gives the intended bias.
Vsup vsup 0 dc {vdd} pwl(0 0 20u {vdd})
Vpd pdsrc 0 dc 0 pulse(0 {vdd} 40u 1n 1n 5u 1)
Rin rfin 0 50
Rout rfout 0 50

* forced starts
* Each switch holds a loop node (VP, VNC or the bleed gate PG) at a rail through the supply ramp and lets go at 20 us.
.param hold=0
.model hold sw(vt=0.5 vh=0.1 ron=10 roff=1e12)
Vhold1 hold1 0 pwl(0 {hold==1} 20u {hold==1} 20.01u 0)
Vhold2 hold2 0 pwl(0 {hold==2} 20u {hold==2} 20.01u 0)
Vhold3 hold3 0 pwl(0 {hold==3} 20u {hold==3} 20.01u 0)
Vhold4 hold4 0 pwl(0 {hold==4} 20u {hold==4} 20.01u 0)
Vhold5 hold5 0 pwl(0 {hold==5} 20u {hold==5} 20.01u 0)
Vhold6 hold6 0 pwl(0 {hold==6} 20u {hold==6} 20.01u 0)
Svp_high xdut.xcore.xbias.vp vdd hold1 0 hold
Svp_low xdut.xcore.xbias.vp 0 hold2 0 hold
Svnc_high xdut.xcore.xbias.vnc vdd hold3 0 hold
Svnc_low xdut.xcore.xbias.vnc 0 hold4 0 hold
Spg_high xdut.xcore.xlna1.pg vdd hold5 0 hold
Spg_low xdut.xcore.xlna1.pg 0 hold6 0 hold

.save i(Vsup) v(xdut.xcore.xlna1.g1) v(xdut.xcore.d1) v(xdut.xcore.xbias.vp) v(xdut.xcore.xbias.vnc) v(xdut.xcore.xlna1.pg)
.save @m.xdut.xcore.xbias.xnca.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames

* intended bias from the operating point
op
let branch = @m.xdut.xcore.xbias.xnca.msky130_fd_pr__nfet_01v8[id]
let vp = v(xdut.xcore.xbias.vp)
let vnc = v(xdut.xcore.xbias.vnc)
wrdata intended.dat branch vp vnc

* supply ramp, then a PD pulse
* Steps of up to 50 ns read every settling time within 0.13 us of 10 ns steps at ss_1v62_m40
* and ff_1v98_85, in a third of the time.
tran 10n 60u 0 50n
let idd = -i(Vsup)
let branch = @m.xdut.xcore.xbias.xnca.msky130_fd_pr__nfet_01v8[id]
wrdata startup.dat idd v(xdut.xcore.xlna1.g1) v(xdut.xcore.d1) branch v(xdut.xcore.xbias.vp) v(xdut.xcore.xbias.vnc)

* starts from VP and VNC held at each rail
alterparam hold=1
reset
tran 10n 40u 0 50n
let idd = -i(Vsup)
let branch = @m.xdut.xcore.xbias.xnca.msky130_fd_pr__nfet_01v8[id]
wrdata forced_vp_high.dat idd v(xdut.xcore.xlna1.g1) v(xdut.xcore.d1) branch v(xdut.xcore.xbias.vp) v(xdut.xcore.xbias.vnc)

alterparam hold=2
reset
tran 10n 40u 0 50n
let idd = -i(Vsup)
let branch = @m.xdut.xcore.xbias.xnca.msky130_fd_pr__nfet_01v8[id]
wrdata forced_vp_low.dat idd v(xdut.xcore.xlna1.g1) v(xdut.xcore.d1) branch v(xdut.xcore.xbias.vp) v(xdut.xcore.xbias.vnc)

alterparam hold=3
reset
tran 10n 40u 0 50n
let idd = -i(Vsup)
let branch = @m.xdut.xcore.xbias.xnca.msky130_fd_pr__nfet_01v8[id]
wrdata forced_vnc_high.dat idd v(xdut.xcore.xlna1.g1) v(xdut.xcore.d1) branch v(xdut.xcore.xbias.vp) v(xdut.xcore.xbias.vnc)

alterparam hold=4
reset
tran 10n 40u 0 50n
let idd = -i(Vsup)
let branch = @m.xdut.xcore.xbias.xnca.msky130_fd_pr__nfet_01v8[id]
wrdata forced_vnc_low.dat idd v(xdut.xcore.xlna1.g1) v(xdut.xcore.d1) branch v(xdut.xcore.xbias.vp) v(xdut.xcore.xbias.vnc)

* starts from the bleed gate held at each rail
alterparam hold=5
reset
tran 10n 40u 0 50n
let idd = -i(Vsup)
let branch = @m.xdut.xcore.xbias.xnca.msky130_fd_pr__nfet_01v8[id]
wrdata forced_pg_high.dat idd v(xdut.xcore.xlna1.g1) v(xdut.xcore.d1) branch v(xdut.xcore.xbias.vp) v(xdut.xcore.xbias.vnc) v(xdut.xcore.xlna1.pg)

alterparam hold=6
reset
tran 10n 40u 0 50n
let idd = -i(Vsup)
let branch = @m.xdut.xcore.xbias.xnca.msky130_fd_pr__nfet_01v8[id]
wrdata forced_pg_low.dat idd v(xdut.xcore.xlna1.g1) v(xdut.xcore.d1) branch v(xdut.xcore.xbias.vp) v(xdut.xcore.xbias.vnc) v(xdut.xcore.xlna1.pg)
.endc
.end
