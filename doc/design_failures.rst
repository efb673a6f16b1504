Design failures
===============

Each failure met while the first cut was brought up is kept here with its cause and
its fix. Figures are from ``signoff sim`` runs of the schematic.

Input match lost at the slow corners
------------------------------------

With 130 fingers at 65 uA, Rf of 385 ohm and RL1 of 75 ohm, S11 reached -5.6 dB at
2.5 GHz at ss_1v62_m40 and ss_1v62_85, against -7.9 dB at typical. The input
resistance at low frequency was 70 ohm at ss, because the bias loses about 12% of its
current at 1.62 V, and the loop gain then falls further by 2.5 GHz, so the parallel
input resistance there rose to about 116 ohm against 0.7 pF of input capacitance.

The stage was resized so that its input resistance sits near 45 ohm at low
frequency, which leaves the loop enough gain at 2.5 GHz: the unit current was raised
to 84 uA (Rs from 5.5 to 4.2 um), M1 cut to 120 fingers and M2 to 80, and Rf set to
355 ohm. S11 is now -8.3 dB at ss_1v62_85 and -12 dB or better at the other corners.

Stage-1 gate settling for tens of microseconds
----------------------------------------------

With Rg1 at 19 kohm, G1 was still 6% short of its bias 10 us after a 1 us supply ramp.
Cf is multiplied by the stage gain while the bias moves, so the gate sees about
120 pF, not the 40 pF of Cin. The function bench then read 0.3 dB less than the
S-parameters, and the headroom bench read V(D1) 0.3 V too high. Rg1 is now 5 kohm,
which is 1% of the source noise, and the gate settles within the first 5 us.

Trim gain saturating at fast and cold
-------------------------------------

At ff_1v98_m40 stage 2 with L=0.15 gave its highest gain at code 4, and the gain fell
again towards code 15, so no code reached 13 dB. The device was in velocity
saturation, with gm no longer rising with current while its output resistance fell.
M3 is now at L=0.18, which keeps the gain rising over all 16 codes at every corner.
L=0.3 was tried as well and lost 3 dB of gain and a third more stage-2 noise.

Trim range too narrow for the hot corners
-----------------------------------------

With a base leg of 7 units, ff_1v98_85 picked code 15 and 6 of its 8 mismatch
samples had no code to spare. The hot corners lose about 1.5 dB against typical at
the same code. The base leg is now 5 units and RL2 was raised so that typical picks
code 4 to 5. The mismatch samples then pick codes 3 to 12, except one sample at
ss_1v62_m40 whose unit current is 20% low, which needs code 15.

Buffer sink out of headroom
---------------------------

M6 at L=1 halved its noise share but left VDS - VDSAT at -3 mV at ss_1v62_85. It is
back at L=0.5 with 45 fingers.

Stage-2 bias resistor noise
---------------------------

Rg2 at 3 kohm gave 4% of the output noise at 0.4 GHz. It is now 8 kohm, and the
stability bench still shows mu above 1 at every corner and code.

Tone gain rejected on the amplifier's own distortion
----------------------------------------------------

The function bench gave no gain at first: the sine fit left a 2.3% residual against a
3% limit, and the record showed second harmonic at -29 dBc at -35 dBm input. The fit
now takes the second and third harmonics with the tone, so only content at other
frequencies (a ring, a second tone) counts as residual.

Coupling tails taken for ringing
--------------------------------

The first kick check compared the late waveform with its final value, and the slow
recharge of the coupling capacitors after the 1 pC kick failed it on a circuit that
did not ring. A quadratic in time is now fitted to the record after the 20 ns window,
and only what it leaves counts as ringing.

Noise figure at the hot corners
-------------------------------

NF stays above its 4.5 dB limit at ss_1v62_85 and ff_1v98_85. With gm held by the
bias, every device's noise rises with absolute temperature, so the band edges must
read about 4.0 dB at typical to stay within 4.5 dB at 85 C. Three attempts are
recorded here, each run at every corner with the trim bench.

#. Stage 2 widened to 26 fingers and Rg2 raised to 8 kohm: NF at ss_1v62_85 went from
   4.92 to 4.82 dB.
#. RL1 raised to 100 ohm with Rf at 355 ohm and the unit current at 84 uA, which gives
   stage 1 about 1 dB more gain: 4.71 dB at ss_1v62_85 and 4.53 dB at ff_1v98_85.
   Widening the trim range afterwards moved the hot corners to lower codes and
   brought these to 4.78 and 4.59 dB.
#. The unit current raised by a further 17% for more gm1: the drop across RL1 then
   left M2 0.04 V below VDSAT at ss_1v62_85, NF rose to 4.92 dB and S11 to -6.8 dB.
   Rejected.

M1 is a third of the output noise at the hot corners and its share rises towards
2.5 GHz with the input capacitance, which the S11 row already holds at its limit. The
row stays open in the pending list.
