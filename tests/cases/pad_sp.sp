6 dB pi pad S-parameters
* Matched 50 ohm pi pad, L = 10^(6/10).
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in 0 150.47602375
R2 in out 37.35187703
R3 out 0 150.47602375
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 23 0.3e9 2.5e9
wrdata pad_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
