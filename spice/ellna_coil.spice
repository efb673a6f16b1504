* Ellna stage 2 peaking coil
.subckt ellna_coil A B VSS

* inductance and loss
* 2 nH peaks the top of the band against about 0.15 pF at D2 and PK
Lcoil A N1 2n
* Q of 8 at 1.5 GHz
Rcoil N1 B 2.36

* winding and substrate capacitance
* Estimated for a 2 nH spiral of about 150 um on the top metal, 2.5 turns.
Cwind A B 15f
CsubA A VSS 40f
CsubB B VSS 40f
.ends ellna_coil
