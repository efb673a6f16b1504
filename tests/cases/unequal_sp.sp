Unequal resistive two-port S-parameters
* 50 ohm shunt at port 1, 100 ohm in series to port 2.
* Expected S11 = -1/7, S22 = 3/7, S21 = S12 = 2/7.
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
Rshunt in 0 50
Rseries in out 100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 8 0.3e9 2.7e9
wrdata unequal_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
