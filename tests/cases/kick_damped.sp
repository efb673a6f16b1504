Damped tank current kick
* Parallel RLC near 1.6 GHz, envelope time constant 2RC = 1 ns.
Ikick 0 tank pulse(0 1m 5n 10p 10p 100p 1)
Rtank tank 0 500
Ltank tank 0 10n
Ctank tank 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 100n
wrdata kick_damped.txt v(tank)
.endc
.end
