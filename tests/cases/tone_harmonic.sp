1.5 GHz tone with a 10% second harmonic
Vtone src mid dc 0 sin(0 0.2 1.5e9)
Vharmonic mid 0 dc 0 sin(0 0.02 3e9)
Rsource src in 50
R1 in 0 150.47602375
R2 in out 37.35187703
R3 out 0 150.47602375
Rload out 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 30n
wrdata tone_harmonic.txt v(src) v(out)
.endc
.end
