* Known two-port for the model fit
* The element values are the answers that the fit must recover. Only Rvn and Rgate make noise.
.param c3=-180

.subckt known_twoport rfin rfout
* input network: coupling, gate shunt, shunt feedback across a stage of gain -9 with a 3.5 GHz pole
Ccc rfin gate 60p
Cgate gate 0 1p
Rgate gate 0 2k
Rfb gate fb 380 noisy=0
Cfb fb drain 4p
Eav dpole 0 gate 0 -9
Rpole dpole dcap 1k noisy=0
Cpole dcap 0 45.473f
Edrain drain 0 dcap 0 1

* series noise, then the cubic on the gate voltage
Rvn gate gnoisy 100
Bcubic y 0 V = v(gnoisy) + c3 * v(gnoisy) * v(gnoisy) * v(gnoisy)

* high-pass at 25 MHz
Chp y hp 6.3662p
Rhp hp 0 1k noisy=0

* complex poles at 6 GHz, Q 0.8
Ea a1 0 hp 0 1
Ra a1 a2 33.157 noisy=0
La a2 a3 0.70362n
Ca a3 0 1p

* lead network, zero at 150 MHz and pole at 450 MHz, then a real pole at 4 GHz
Eb b1 0 a3 0 1
Rlead b1 b2 1k noisy=0
Clead b1 b2 1.061p
Rshunt b2 0 500 noisy=0
Ec c1 0 b2 0 1
Rc c1 c2 1k noisy=0
Cc c2 0 39.789f

* Thevenin output behind 12 ohm, 20 ohm || 1 pF and 40 pF
Eth th 0 c2 0 9
Rinf th o1 12 noisy=0
Rx o1 o2 20 noisy=0
Cx o1 o2 1p
Co o2 rfout 40p
.ends known_twoport
