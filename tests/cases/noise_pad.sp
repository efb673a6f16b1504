6 dB pi pad noise figure
* @TEMP@ and @DTEMP@ are replaced before the run, with DTEMP = 16.85 - TEMP.
* The source resistor is held at 290 K with dtemp, because the instance
* parameter temp=16.85 does not give 290 K in .noise.
.temp @TEMP@
Vin src 0 dc 0 ac 1
Rsource src in 50 dtemp=@DTEMP@
R1 in 0 150.47602375
R2 in out 37.35187703
R3 out 0 150.47602375
Rload out 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) Vin lin 25 0.3e9 2.7e9
setplot noise1
wrdata noise_pad.txt inoise_spectrum onoise_spectrum
.endc
.end
