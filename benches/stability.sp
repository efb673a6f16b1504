Ellna stability
.include fixture.spice

Vsup vsup 0 {vdd}
Vpd pdsrc 0 0
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* kick sources, one switched on at a time
.param kick_d1=0 kick_d2=0 kick_g3=0
Ikickd1 0 xdut.d1 pulse(0 {kick_d1} 5n 0.1n 0.1n 1n 1)
Ikickd2 0 xdut.d2 pulse(0 {kick_d2} 5n 0.1n 0.1n 1n 1)
Ikickg3 0 xdut.xbuf.g3 pulse(0 {kick_g3} 5n 0.1n 0.1n 1n 1)

.control
set wr_singlescale
set wr_vecnames

* The bias loop has a second, unstarted DC solution that Newton's method can find from zero,
* so each operating point comes from a 20 us transient from power-up (optran).

* sweep every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  optran 0 0 0 100n 20u 0
  op
  if -i(Vsup) < 2e-3
    echo "bias never started at code $code: no S-parameters written"
  else
    sp dec 20 1e7 2e10
    wrdata sp_code$code s_1_1 s_2_1 s_1_2 s_2_2
  end
end

* kick D1, D2 and G3 with 1 mA for 1 ns
foreach code 0 8 15
  alterparam code=$code
  alterparam kick_d1=1m
  alterparam kick_d2=0
  alterparam kick_g3=0
  reset
  optran 0 0 0 100n 20u 0
  tran 10p 45n
  let v = v(xdut.d1)
  wrdata kick_d1_code$code v
  alterparam kick_d1=0
  alterparam kick_d2=1m
  reset
  optran 0 0 0 100n 20u 0
  tran 10p 45n
  let v = v(xdut.d2)
  wrdata kick_d2_code$code v
  alterparam kick_d2=0
  alterparam kick_g3=1m
  reset
  optran 0 0 0 100n 20u 0
  tran 10p 45n
  let v = v(xdut.xbuf.g3)
  wrdata kick_g3_code$code v
end
.endc
.end
