Design failures
===============

Each failure met while the circuit was brought up and drawn is kept here with its
cause and its fix. Figures are from ``signoff sim`` runs: of the schematic up to the
section Bleed past RL1, and from there on with ellna_lna1 from its extraction unless a
section says otherwise.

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

Later attempts on the noise figure
----------------------------------

With the bleed past RL1, stage 2 at 40 fingers and the supply-flat bias, NF was
4.54 dB at ss_1v62_85 on the extracted core. Two more attempts, each run with the trim
bench at the hot corners:

#. Rg1 from 5 to 3.3 kohm, to settle faster: NF rose by 0.015 dB. Rejected.
#. IB1 from 6 to 7 units (7/6 of the unit current in each finger of M1) with the
   bleed from 200 to 160 ohm, so the extra current bypasses RL1: NF 4.40 dB at
   ss_1v62_85 and 4.25 dB at ff_1v98_85, idd 22.3 mA at typical. Kept, and the nf row
   is met. It cost supply drift (1.35 dB at ff_1v98_85, from 1.05 dB).

Bleed past RL1
--------------

A resistor from VDD to S2 takes part of M1's current past RL1 and adds 4kT/R at S2,
about a twentieth of M1's drain noise. It follows VDD and 1/R rather than the bias,
so its share grows at 1.98 V, -40 C and low R, where M2 is left with the least current,
and shrinks at slow, hot and low R, where M1's current is 40% above typical and RL1
takes all of the excess. The first limits the bleed, and the second leaves the
crossing of ss, low R, 85 C and 1.62 V with M2 in triode (see the pending list). A
bleed of 136 ohm (1.6 um) was tried as a fourth attempt on the supply drift: drift
fell to 0.87 dB at ss_1v62_85 and 1.17 dB at ff_1v98_85, but the crossing of ff, low R,
85 C and 1.62 V then reached only 12.63 dB at code 15. Not kept.

Supply drift at the hot and fast corners
----------------------------------------

With the supply-flat bias (unit current within 1.8% over 1.62 to 1.98 V at typical)
S21 at 1.5 GHz still moves 0.8 to 1.3 dB over the supply at ss_1v62_85, ff_1v98_m40
and ff_1v98_85. At ff_1v98_85 the 1.39 dB between 1.98 and 1.62 V splits as 0.80 dB in
stage 1, 0.28 dB in stage 2 and 0.32 dB in the buffer: D1 falls by more than the supply,
because the bleed's current falls with VDD and RL1 takes it. Three attempts were made on
a copy with its bias held at 1.8 V, before the new bias was built, and are recorded
in full:

#. M5 wider: 1.45 to 1.16 dB at the worst corner.
#. VCAS lower: no change.
#. M2 at L=0.25: 0.95 dB, but S11 reached -8.3 dB. Rejected.

A fourth attempt, the stronger bleed above, is recorded in Bleed past RL1. The row
stays in the pending list with its best figures.

Regulated bleed set point
-------------------------

The resistor bleed gave way to a pmos source into S2, degenerated by Rdeg and driven by a
slow loop. Three set points were run with the trim, headroom and stage-gain benches on
the schematic of the input stage, at tt_1v80_27 and at the crossings of ss and ff with
low R at 85 C and 1.62 V and of ff with high R at -40 C and 1.98 V.

#. D1 held against S2, the set point a share of IBL across a 37 kohm sense resistor.
   With 0.3 V the loop let M2 take 10.2 mA at tt, S2 fell to 0.23 V and M1 kept 0.10 V
   over VDSAT. With 0.65 V the stage drifted least over the supply (0.14 dB from 1.62
   to 1.98 V, against 0.33 dB for the set point kept), but the set point tracks VDSAT
   upwards at hot and low R, and the loop asked for 12 to 14 mA at the low-R crossings
   and saturated with the gate at 0.04 to 0.07 V. Rejected.
#. S2 held at the replica node R1. M1 then runs at the VDS of M1R and the bleed is
   about 80 of M1's 140 unit currents. The loop regulates at tt with the gate at 0.58 V
   and at ss, low R, 85 C and 1.62 V with 10.3 mA and the gate at 0.15 V, and rests at
   ff, high R, -40 C and 1.98 V with 1.7 mA left. Kept.
#. The drop across RL1 held at a share of IBL through a second resistor from VDD, less
   the sense shift, so that M2's current is fixed. The pmos pair's inputs then follow
   VDD, sat at 0.63 V at tt and left the tail source in triode. A pair that spans the
   range needs a second stage and its compensation, which was not built.

The loop senses S2, not D1, through 37 kohm and a capacitor, since S2 is what it holds.

Bleed loop at 10 MHz
--------------------

The first loop ran a 28 uA tail into 1 pF on the bleed gate. The stability bench then
read a mu factor of -1.01 at ff_1v98_m40 at every code, at 10 MHz, where S11 reached
1.001 in magnitude. With 36 pF on the gate the mu factor was back at 1.012. The tail is
now 7 uA with 3.6 pF, which also reads 1.012, and the crossover sits under 1 MHz.

Isolated-body follower
----------------------

M5 was moved into an isolated p-well with its body on S3. Magic's extraction keeps such
a well as the device's own body net, so the drawing could carry it through LVS. The tie
raised S3 by only 0.05 to 0.09 V. With M5 at 14 fingers and the sink at 90 fingers of
half the current, M6 gained 0.12 V of margin at ss, low R, 85 C and 1.62 V and the
supply drift fell from 0.71 to 0.51 dB at ss_1v62_85 and from 0.84 to 0.55 dB at
ff_1v98_85, but NF rose to 4.31 dB at ss_1v62_85 and 4.41 dB at ff_1v98_85 on the
schematic, from 4.07 and 4.29 dB. The tie removes gmb5 from the output conductance,
so the sink's noise reaches RFOUT through 1/gm5 alone. The sink at 45 fingers gave
4.22 and 4.33 dB, and M5 at 20 fingers 4.27 and 4.35 dB with code 0 at ss_1v62_85.
The NF limit is binding and the drift row is the project's, so the follower keeps its
substrate body.

M6's margin came instead from a low-threshold follower. With M5 as 18 fingers of
nfet_01v8_lvt, VGS5 is about 0.13 V lower and M6 keeps 0.12 V over VDSAT at ss, low R,
85 C and 1.62 V, where 16 standard fingers left it 6 mV under (op runs of the schematic).
The buffer is not drawn yet, so the low-threshold implant has not been through DRC,
LVS and extraction.

Bleed loop at the largest-bleed crossing
----------------------------------------

The loop-gain bench at the nine crossings, on the schematic, read 0.3 dB of loop gain at
ss, low R, 85 C and 1.62 V. The bleed gate sat at 0.15 V, the floor of the loop's
output, with 10.3 mA through the bleed, and S2 was 21 mV below R1, so the loop had let
go. The headroom bench there also put the loop's tail source 0.06 V under VDSAT, since
one pair finger at 3.5 uA needs 1.06 V of VSG. The op runs of the schematic at thirteen
corners and crossings gave these steps:

#. Rdeg from 40 to 20 ohm (eight legs instead of four). The gate sits at 0.37 V at the
   largest bleed (11.1 mA) and S2 is held 7 mV below R1. The bleed's share of the
   noise rose from 1.5 to 2.3% at tt_1v80_27. Kept.
#. The tail and its diode at four fingers, the pair at four. The tail kept 0.07 V at
   ss, low R, -40 C and 1.62 V. Not enough.
#. The tail, its diode and the pair at eight fingers each, with the pair's bodies on
   TAIL in their own well. The tail keeps 0.16 V or more at every case run. Kept.
#. A low-threshold pair, tried on the way, lowered VSG so far that the tail sat below
   the bleed gate at ff and 1.98 V, and the loop could no longer raise the gate there.
   S2 rose 32 to 57 mV above R1. Rejected.

Pull-up on a bad model bin
--------------------------

The single pull-up pfet at W=0.42 and L=20 falls in a bin whose ss parameters give a
negative PCLM. ngspice stops on it when its model check is on. The runs of signoff
went on past it, so the device was simulated with that parameter at every ss corner. The pull-up is now two L=10 devices in series, which no corner flags.

VCAS feed at low R
------------------

At ss, low R, 85 C and 1.62 V the unit current is 40% above typical, VCAS rises to
1.33 V and the six-unit VCAS feed kept 0.086 V over VDSAT. Rc at 11.5 um rather than
12.5 um lowers VCAS by about 20 mV, so the feed keeps 0.11 V and M1 0.14 V or more at
every case run.

Supply drift with the regulated bleed
-------------------------------------

With the bleed regulated, the stage gains on the schematic at tt_1v80_27 and code 8
move 0.33 dB in stage 1, 0.21 dB in stage 2 and 0.24 dB in the buffer from 1.62 to 1.98 V. With the
bias block held at 1.8 V they move 0.23, 0.06 and 0.23 dB, so the unit current's 1.8%
accounts for about a third. In stage 1 M2's current rises from 6.2 to 7.2 mA as D1
follows VDD, through drain-induced barrier lowering, while S2 is held. These were run:

#. M2 and M2R at L=0.18 and L=0.25: stage 1 still moved 0.32 and 0.33 dB. Rejected.
#. The bias core's nmos cascodes at L=1, a cascode on the VNC feed and the VP sink at
   L=1: the unit current moved 1.5% rather than 1.8%. Not kept.
#. The stage-2 cascode M4 at L=0.3 with 52 fingers: stage 2 moved 0.13 dB rather than
   0.21 dB, with no loss of noise figure at tt_1v80_27. Kept at first, and later returned
   to L=0.15 for the noise figure at ss_1v62_85 (see Noise figure with the regulated bleed).
#. The low-threshold follower, kept for M6's margin, leaves the buffer's move over the
   supply at 0.22 dB at ff_1v98_85.

With the bleed regulated, S2 held and M2's current following D1, stage 1 still moves
0.35 to 0.46 dB at the hot corners (stage-gain bench on the schematic at code 8, before
RL2 and M4 last changed).
The row stays in the pending list with the figures of the trim bench.

Noise figure with the regulated bleed
-------------------------------------

With the loop sized for the crossings and the low-threshold follower, the trim bench on
the extracted input stage read NF 4.68 dB at ss_1v62_85, against the specification's
4.5 dB, at code 1. The worst point is 2.5 GHz. The follower's 0.7 dB of extra gain had
moved the picked codes down, so stage 2 ran at less current, and the stage-2 cascode at
L=0.3 let its noise in at 2.5 GHz through the capacitance at S4. These were run with
the trim bench at ss_1v62_85 on the schematic, whose NF was 4.30 dB:

#. The bleed pfet at 80 fingers rather than 120: 4.28 dB. Not kept.
#. Rdeg back at 40 ohm: 4.24 dB, but the loop lets go at the largest bleed. Rejected.
#. The follower back at 16 standard fingers: 4.21 dB, but M6 loses its margin. Rejected.
#. RL2 from 68 to 59 ohm, so the trim picks three codes higher: 4.19 dB. Kept.
#. With that, M4 back at L=0.15 and 26 fingers: 4.08 dB. Kept, and the supply drift at
   ss_1v62_85 rose from 0.54 to 0.62 dB on the schematic.
#. With those, Rdeg at 27 ohm (4.09 dB) and the sink M6 at L=1 (4.06 dB). Not kept.

On the extracted stage NF is now 4.46 dB at ss_1v62_85. The design review's aim of
4.3 dB is not met and stays in the pending list.

Trim centre after the changes
-----------------------------

With RL2 at 59 ohm and the IB2 base leg at 13 units, the extracted stage picked code 14
at ff_1v98_85 and 5 at ss_1v62_85, and ss, low R, 85 C and 1.62 V read 12.22 dB at
code 15, outside the window. The base leg is now 15 units, which moves every pick down
by about two codes at the same stage-2 current, and raises the top of the range. The
picks without mismatch are then 3 at ss_1v62_85, 4 at tt_1v80_27, 10 at ff_1v98_m40 and
12 at ff_1v98_85, and ss, low R, 85 C and 1.62 V reads 12.40 dB at code 15.

The replica of stage 1 was then drawn as four fingers of M1R under four of M2R rather
than one, which cut the spread of the stage-1 gain over the mismatch samples from
0.35 to 0.25 dB and that of V(D1) from 74 to 50 mV (sigma, 8 samples). With the base
leg at 15 units the 8 samples picked codes 0 to 3 at ss_1v62_85 and 7 to 13 at
ff_1v98_85, against the project's reach of 1 to 14. The base leg is now 14 units.
``signoff sim signoff/ellna.toml trim --corner ss_1v62_85,ff_1v98_85`` (8 samples,
extracted input stage) then picks 4 at ss_1v62_85 and 13 at ff_1v98_85 without
mismatch, and 0 to 4 and 8 to 14 over the samples. S21 at 1.5 GHz after trim reads
12.89 to 13.15 dB over the samples, and after the test trim 12.67 to 13.15 dB, with
S21 minimum 12.24 dB or more. One sample, the fourth, reads 1.25 dB above the
others at code 0 at both corners, and at ss_1v62_85 it still needs code 0
(12.97 dB). ``make datasheet`` on commit 3950972 finds the same sample at code 0 at
ss_1v62_m40, and the samples at the five corners pick codes 0 to 14. The codes of one corner's samples spread over five to seven codes, and
the two hot corners together over fifteen, while the trim steps fall from 0.36 dB at
code 0 to 0.11 dB at code 15 at ff_1v98_85, since the stage-2 gain follows the square
root of a current that the code raises in equal units. This was the third attempt at
the centre (13, 15 and 14 units). A fourth base leg cannot hold a code to spare at
both ends, so the row ``trim_reach`` stays in the pending list with this run's figure;
closing it needs a change of the trim law (steps equal in dB rather than in current)
or a smaller spread of the untrimmed gain, not another base leg.

Power-down left stage 1 drawing 8.5 mA
--------------------------------------

With PD high the current bench read 8.46 mA. IB1 reaches ground only through the
replica M2R, whose gate PD parks at VSS with VCAS, so IB1 and G1 floated up to 1.0 V
and M1 drew the bleed's current. A minimum switch from IB1 to VSS, gated by PD, now
parks the gate: 1.1 to 2.0 uA over the corners.

Second operating point of the bias loop
---------------------------------------

At ff, -40 C and 1.62 V the supply-drift run's .op, reached from the previous
supply's solution through gmin stepping, found the bias with 7.7 uA in the 1x branch,
VNC at 0.68 V and the starter on but too weak to leave that state, and read S21 as
-26 dB. A nodeset on the starter node moved the fault to 1.8 V. Transient starts, from
the supply ramp and with VP or VNC held at either rail, all end in the started state.
The tester, the stability bench and the stage bench now take their operating point from
a 20 us transient start (ngspice's optran); a 2 us one was not yet settled and read
0.8 mA less supply current.

Gain-multiplied Cf slowing the settling
---------------------------------------

With Cf at 12.6 pF the startup bench read 11.3 us at ss_1v62_m40: the bias core settles
within 1 us, but D1 is G1's error times the stage gain, and G1 settles through Rg1
against Cin plus Cf times the stage gain. Cf at 7.2 pF settles in 7.3 us there and also
improved S11 at ss_1v62_85 from -9.1 to -9.7 dB; its reactance at 0.4 GHz is 15% of Rf.

Headroom bench on the extracted core
------------------------------------

Once ellna_lna1 came from its extraction, the headroom bench failed: its fingers carry
Magic's names, so xm1 and xm2 no longer exist. The bench now copies the terminal
voltages of M1 and M2 through unit-gain VCVS onto probe fingers of the same size,
which load nothing.

One mismatch draw for an array
------------------------------

With M3 written as m=40 and its replica as m=4, each array took one mismatch draw,
the offset of a single finger, and the 8 samples at ff_1v98_m40 picked codes 4 to 15.
With an instance a finger they pick 7 to 12.

Bias loop details
-----------------

The comments of the bias netlist record two failures met while the cascoded core was
brought up: a resistor level shift with a sink on VN latched near 1.2 mA, and the
follower that drives VP oscillated at 67 MHz at ff_1v98_m40 until a 0.8 pF capacitor
joined XB to VP. The starter's failures are in section Starved start with mismatch.

Stage 2 wider for the trim slope
--------------------------------

Stage 2 at 52 fingers cost 0.6 dB of S11 at 2.5 GHz on the extracted core through its
gate capacitance on D1; it is at 40 fingers.

Buffer sink at L=0.7
--------------------

M6 had been taken to L=1 for half the drain noise of L=0.5. Once the headroom bench read
a settled operating point, L=1 left the sink under VDSAT + 0.1 V at ss_1v62_85. It is at
L=0.7 with 45 fingers, and the headroom bench reads 0.14 V of margin for it there.

Drawing the input stage
-----------------------

The first drawings of ellna_lna1 failed DRC or LVS on: the VCAS filter capacitor's
plates in the wrong order, vias off the manufacturing grid, the resistor implant
window narrower than the rules ask, the bleed resistor left open at one end, and M1
and M2 rows of unequal length. Each was mended in the script; the rows now hold 50
fingers each (M1 and M2 together, 200). The planted layout fault was first a short
Rf, then aimed at the bleed resistor, whose length sets M2's share of the current;
with the bleed at 1.9 um, half its length left the stage gain at 16.5 dB and was not
caught, so the fault is a decimal slip to 0.19 um.

Tester log
----------

The trim picker first accepted numbers in forms that Python's int and float take but a
tester never writes, digits outside ASCII, a sweep that did not move with the code and
a log cut inside its last number, and crashed on undecodable bytes. The log now has one
number grammar, ASCII only, a closing count, and a sweep that must be monotonic in code,
and each refusal has its case in ``tests/cases/``.

Model sections lost in AC
-------------------------

The first Verilog-A model chained its forward path through real variables (the cubic's
output, the high-pass output and each biquad's output fed the next contribution), and
each biquad's slope node took the time derivative of the other state node. Compiled by
OpenVAF and run in ngspice 45, the AC response then ignored one biquad outright, and
which one it ignored moved when a noise node was added. S21 at 1.5 GHz of the model
was 8.7 dB under the equations at ss_1v62_85. With a state node's equation holding only
its own ddt, the sections came back, but a feed-through term still read the wrong
variable (0.15 dB at 0.1 GHz). Every stage of the forward path is now a node of its
own, each node's equation holds only its own ddt, and the drain of the input network
is a voltage contribution. A test compiles the model and holds its S-parameters and
noise to the fit's equations within 1e-4 and 0.02 dB.

Model output network after the low-threshold follower
-----------------------------------------------------

With the low-threshold follower and the four-finger replica, the model bench
(``signoff sim signoff/ellna.toml model``, run by ``make iip3`` on commit 967051f) failed
at four of the five corners: the output network of rinf, rx || cx and co missed S22 by
0.030 to 0.036, against 0.03, worst near 0.55 GHz at each corner, from every start tried.
The follower's output shows the resonance near 0.62 GHz of its gate network (RL2 and
the coil through Cc23, with Rg3). A tank rz || lz || cz in series with the output
network brought the S22 misfit to 0.011 to 0.018, but the forward path, divided by the
new output transfer, then missed S21 by 0.19 to 0.29 dB against 0.2 dB, since its two
biquads could not follow the same resonance; a joint fit of both networks traded one
misfit against the other. A third biquad in the forward path, started neutral at the
tank's frequency and polished on S21, gives S21 misfits of 0.005 to 0.057 dB (Python
fit of the same records). ``make iip3`` on commit c8f62ad then fitted all five corners,
with the model's S21 within 0.009 dB of the transistors at 1.5 GHz.

Compression against intermodulation
-----------------------------------

The cubic term was first to come from the gain compression of one 1.5 GHz tone on
transistors. At tt_1v80_27 that compression (0.06 dB at -30 dBm, 0.49 dB at -22 dBm)
gives an intercept near -8.5 dBm, while the two-tone reads -10.6 dBm at 20 MHz spacing,
because a tone spacing puts second-order products through the bias and coupling
networks, which a single tone does not. The two-tone intercept at tt_1v80_27 and
-35 dBm a tone also falls as the tones spread: -10.2 dBm at 10 MHz, -10.6 dBm at
20 MHz, -11.2 dBm at 50 MHz, -11.5 dBm at 100 MHz and -11.8 dBm at 200 MHz. These runs
were hand-written decks on the netlists of commit 54daa9d at code 4, outside CI. The
cubic term is therefore fitted to the IM3 products of the transistor two-tone at 1.500
and 1.520 GHz, the tone plan of the design review, so at typical the model's intercept
at 1.500 and 1.510 GHz lies about 0.4 dB under that of the transistors at that closer
spacing, and above it for tones more than 20 MHz apart.

Low-resistor crossings at 1.62 V
--------------------------------

At ss transistors with low resistors, 85 C and 1.62 V, M1 carries about 40% more than
at typical and RL1 takes the excess, so M2 falls into triode and the trim reaches only
10.3 dB at code 15. At ff with low resistors, 85 C and 1.62 V the trim needs code 15.
Three attempts were run on a copy, each with the trim bench at the five corners and
at four crossings, the headroom bench at the corners and at ss_lowrc_1v62_85, and the
current bench at typical (``signoff sim``, without mismatch unless noted; the input
stage redrawn and checked with ``signoff run signoff/ellna_lna1.toml``).

#. A bias-tracking share of the bleed: XRB lengthened from 1.9 to 3.8 um, and a second
   resistor from a new node VB to S2, fed from a pmos bank in ellna_bias that carries
   52 unit currents (4.4 mA at typical) with 10.8 pF on VB. M2 left triode at
   ss_lowrc_1v62_85, which then read 11.64 dB at code 15, and the RL1 drop at typical
   fell from 0.70 to 0.59 V. With 8 mismatch samples at ff_1v98_85 the codes ran
   from 8 to 15, past the trim's reach. Rejected.
#. The same with the follower M5 at 22 fingers rather than 16, since the sink M6 was
   then the device in triode at that crossing: ss_lowrc_1v62_85 reached 12.89 dB at
   code 15 and ff_lowrc_1v62_85 took code 13, but S22 rose to -7.0 dB at ff_1v98_m40
   and -8.2 dB at ff_1v98_85, and NF at ss_1v62_85 reached 4.49 dB. Rejected.
#. The first attempt with a 14th unit in the IB2 base leg: every locked row of the
   trim, headroom and current benches was met, with codes 1 to 14 over the samples at
   ss_1v62_85 and ff_1v98_85 and supply drift down to 1.05 dB at ff_1v98_85. It still
   left ss_lowrc_1v62_85 at 11.74 dB and ff_lowrc_1v62_85 at code 15, the untrimmed
   spread at 4.1 dB over the corners and four crossings, raised NF at ss_1v62_85 from
   4.41 to 4.46 dB and at ff_highrc_1v62_85 from 4.52 to 4.57 dB, and moved S11 at
   ss_1v62_85 from -9.9 to -9.6 dB. It adds a port to ellna_lna1 and a bias branch
   that the startup, stability, function and model benches have not run, and the
   planted bleed fault no longer applies to its drawing. Not kept, since it closes
   none of the rows and spends the noise margin.

The crossings, the untrimmed spread and the RL1 drop stay in the pending list.

Operating points held to the default tolerance
----------------------------------------------

Each operating point of the tester was Newton's method run from the end of a 20 us
transient. Newton's method stops once a step is under reltol of the node voltage, and
with ngspice's default of 1e-3 it accepted the transient's end, about 1 mV from the DC
solution on D1, as converged. S21 at 1.5 GHz then depended on how far the transient had
come: at ss_1v62_m40, code 5 and 1.98 V it read 13.785 dB from a 20 us start, 13.659 dB
from a 200 us start, and 13.687 dB from the nodesets below; with reltol at 1e-7 all
three read 13.6865 dB (ngspice on the trim bench's netlist of that corner, input stage
extracted, commit 912b55d with the tester of the next commit). Figures of the trim bench
before that commit carry this error, up to about 0.1 dB.

The tester now starts the bias once at each supply and temperature by the same 20 us
transient, keeps the started node voltages as nodesets, and solves every code there with
reltol at 1e-6, refusing a solution whose VP or VNC lies more than 3% from the started
one. The nodes that the code switches (the trim switches and their inverters) get no
nodeset: nodesets on them at the wrong rail made Newton's method fall back to gmin
stepping at ss_1v62_m40. A code sweep steps the trim pins' sources without a reset. The
trim bench at ss_1v62_m40 went from about 190 s to 53 s of one core.

Intercept read at the transient's tolerance
-------------------------------------------

At ss_1v62_m40 the worse IM3 product rose 2.88 dB per dB from -40 to -35 dBm a tone,
and the lower and upper products lay 3.8 dB apart at -40 dBm, so the intercept depended
on the power it was read at and the model's cubic was fitted where the slope was not 3.
``signoff sim runs/twotone.toml tolerance --corner ss_1v62_m40`` on commit 2358aea
(ellna_lna1 from its extraction, the other blocks from their schematics, code 5) ran the
same two-tone at the tolerance used until then (reltol 1e-5, ngspice's vntol of 1 uV
and abstol of 1 pA), at reltol 1e-6, vntol 1 nV and abstol 1 fA, at half the time step,
and through a linear two-port of about the amplifier's gain:

.. list-table::
   :header-rows: 1

   * - Run
     - Power a tone (dBm)
     - Lower IM3 (dBc)
     - Upper IM3 (dBc)
     - Slope of the worse product
     - IIP3 (dBm)
   * - reltol 1e-5, 5 ps
     - -45 / -40 / -35
     - -71.08 / -61.85 / -49.90
     - -66.88 / -58.06 / -48.62
     - 2.76 / 2.89
     - -11.56 / -10.97 / -10.70
   * - reltol 1e-6, vntol 1e-9, abstol 1e-15, 5 ps
     - -45 / -40 / -35
     - -70.90 / -60.75 / -50.13
     - -68.70 / -58.71 / -48.60
     - 3.00 / 3.02
     - -10.65 / -10.65 / -10.71
   * - the same at 2.5 ps
     - -40
     - -60.75
     - -58.72
     -
     - -10.65
   * - linear two-port, either tolerance
     - -40
     - -168.6 and -196.0
     - -164.0 and -190.2
     -
     -

The cause is the transient's tolerance. At reltol 1e-5 Newton's method stops each time
point within about 10 uV on a 1 V node, and the error that this leaves at the IM3
frequencies is comparable with a product 60 dB under a -27 dBm output tone (about 22 uV),
so the products read up to 1.8 dB off, in opposite directions for the two, and their
slope fell below 3. Held to reltol 1e-6, vntol 1 nV and abstol 1 fA, both products rise
3.0 to 3.1 dB per dB from -45 to -35 dBm, and halving the step moves them by 0.003 dB or
less. The linear two-port shows the floor of the fit and of the integration itself more
than 100 dB under the products. The 2.0 dB that remains between the lower and upper
products is the circuit's own, and since both rise 3 dB per dB it scales as a cubic;
a memoryless cubic cannot show it, and its mechanism was not isolated here. In
the Third-order intercept record (``signoff sim runs/twotone.toml twotone`` on the same
commit, held tolerance) the worse product rises 3.21 dB per dB from -35 to -30 dBm at
ss_1v62_m40, where the gain begins to compress, and 2.98 dB per dB from -45 to -40 dBm at
tt_1v80_27.

The tester's two-tone and the model's now run at the held tolerance, and the intercept is
read, and the model's cubic fitted, at -40 dBm a tone, where the worse product's slope is
3.00 from -45 dBm and 3.02 to -35 dBm at ss_1v62_m40. There the transistors' intercept is
-10.65 dBm, and -11.82 dBm at tt_1v80_27; the model's is -10.67 and -11.83 dBm, and
-12.30 dBm at ss_1v62_85, the lowest of the five corners (``signoff sim
signoff/ellna.toml model`` at each corner). A two-tone costs about 180 s of one core
against 150 s before.

Two shorter records were tried for the cost of CI, each on the model bench's two-tone at
-40 dBm at all five corners. A 10 ps step (``signoff sim signoff/ellna.toml model`` at
each corner, on the working tree after fc682be) read the transistors' intercept 0.016 dB
above the 5 ps record of the CI run of fc682be at tt_1v80_27, 0.035 dB at ss_1v62_85,
0.006 dB at ff_1v98_85, 0.000 dB at ff_1v98_m40 and 0.11 dB at ss_1v62_m40, so the step
stays at 5 ps. The record itself shows how soon the tones' switch-on dies away: read from
those 5 ps records of the same CI run, two windows of 50 ns after a 25 ns lead differ by at
most 0.043 dB (ss_1v62_m40, lower product), against 0.1 dB allowed, and the later one lies
within 0.004 dB of the window from 100 to 150 ns at every corner. The two-tone now runs
for the 25 ns lead and two windows, 125 ns instead of 150 ns.

Bottom plate of Cin at G1
-------------------------

The drawn input stage read NF 4.45 dB and S11 -10.41 dB at ss_1v62_85 against 4.07 dB and
-13.97 dB on its schematic. To find where, the extracted wiring capacitance of the stage
(``signoff sim signoff/ellna.toml trim --corner ss_1v62_85 --samples 0`` on commit 62cfa66)
was added net by net to the schematic, and the trim bench was rerun at ss_1v62_85 with
``--schematic`` on a copy of the project:

.. list-table::
   :header-rows: 1

   * - Added to the schematic
     - Capacitance (fF)
     - NF max (dB)
     - S11 max (dB)
     - S21 min (dB)
   * - nothing
     - 0
     - 4.073
     - -13.97
     - 12.69
   * - every extracted capacitor
     - 3235
     - 4.519
     - -9.55
     - 12.39
   * - G1 to every net but IN
     - 280
     - 4.426
     - -11.92
     - 12.66
   * - the same, joined to IN instead of G1
     - 280
     - 4.420
     - -12.06
     - 12.66
   * - the same, halved
     - 140
     - 4.240
     - -13.71
     - 12.68
   * - IN to G1, beside Cin
     - 1352
     - 4.072
     - -14.16
     - 12.70
   * - D1 to every net but FB
     - 164
     - 4.099
     - -13.01
     - 12.69
   * - D1 to FB, beside Cf
     - 329
     - 4.073
     - -14.02
     - 12.69
   * - S2 to every net but G1 and D1
     - 267
     - 4.125
     - -14.11
     - 12.38

Almost all of the loss is the 257 fF from G1 to VSS, the met3 bottom plate of Cin's 16
tiles over the substrate. Moving the plate to IN does not help, since Cin's 2 to 14 ohm puts
IN and G1 at nearly the same point in the band. Halving it takes back half the NF. Cin is
now nine stacked tiles, each a 30 um cap_mim_m3_1 under a 25.4 x 29.2 um cap_mim_m3_2, with
G1 on the met3 plate and the met5 sheet and IN on the met4 sheet between them (30 pF against
29 pF). The stacked tiles need a met3 plate about half as large, and the extraction now
gives 172 fF from G1 to VSS. Six stacked tiles (20 pF) read NF 4.31 dB at ss_1v62_85 but
S11 -12.3 dB at 0.4 GHz against -14.0 dB, so Cin keeps its 30 pF.

The trim bench on the extracted stage before (commit 62cfa66) and after the change (working
tree on 62cfa66), ``signoff sim ... trim --corner C --samples 0``, with the crossing from
runs/crossings.toml:

.. list-table::
   :header-rows: 1

   * - Corner
     - NF max before (dB)
     - NF max after (dB)
     - S11 max before (dB)
     - S11 max after (dB)
   * - tt_1v80_27
     - 3.776
     - 3.679
     - -11.78
     - -11.98
   * - ss_1v62_85
     - 4.453
     - 4.337
     - -10.41
     - -11.32
   * - ff_highrc_1v62_85
     - 4.575
     - 4.490
     - -8.73
     - -9.48

The aim of 4.3 dB at ss_1v62_85 is not reached. The next parts are the wiring at S2 (122 fF
to VSS and 119 fF to the bleed source BS, where the met2 bands of the bleed pfet run side by
side) and at D1 (86 fF to VSS, mostly Cf's met3 plate).

Undamped section in the model fit
---------------------------------

Once Cin was stacked, the model bench at ss_1v62_85 (CI run of commit 3cc3bcd) stopped on
the model's own two-tone: the fit left 5.0 times the smaller IM3 product in the record.
The polish on S21 had taken the second biquad to poles near 9.7 GHz with a Q of 3300
(db1 = 3.1e-5, db2 = 0.0107) under a zero pair beside them. The pair cancels in S21, but
the tone's switch-on rings it for the whole record. The polish now pays for any biquad Q
above 10 and the fit is refused if one ends above it; the good fits stay under 5. At
ss_1v62_85 the second biquad then ends at a Q of 10.0 near 22 GHz, the model's S21 at
1.5 GHz lies 0.027 dB from the transistors' and its IIP3 reads -12.31 dBm, and the fits at
tt_1v80_27 and ff_1v98_m40 are as before (``signoff sim signoff/ellna.toml model`` at each
of the three corners).

Starved start with mismatch
---------------------------

With the startup bench run on the 8 mismatch samples (``signoff sim signoff/ellna.toml
startup --corner ff_1v98_85`` on commit 4d0149e), sample 5 gave no figure: 20 us after
the supply ramp the 1x branch carried 27.4 uA against 220.7 uA at its operating point, the
supply drew 8.14 mA, and the state held until the PD pulse at 40 us. Transients of the
same deck run by hand, the ramp alone, showed the cause. VNC sat at 0.640 V, so the cascodes held NA
and NB at 8 and 17 mV and the core fingers worked in triode, where the 1x to 8x ratio no
longer sets the current. VN rose to 0.945 V, the sense finger at VN sank 8.8 uA against
4.5 uA from the two-unit copy and 4.3 uA from the pull-ups, and ST rested at 0.83 V, under
the inverter's threshold. The starter had let go of a starved core. The same deck left
samples 5, 6 and 8 starved at ff, low R and C, 85 C and 1.62 V, sample 5 stayed starved
after a 50 us ramp at ff_1v98_85 and started after a 10 us one, and at ss_1v62_m40 the
starter of samples 3, 5 and 8 never let go of a started core (ST at 1.4 V, which the
bench's 3% state check passed in sample 8), nor at ss, high R and C, -40 C and 1.98 V
without mismatch.

Two earlier fixes of a starved core resized this starter: a stronger pull-up for a core
at 12 uA at ff_1v98_m40, and a copy of two pmos units rather than one for a core at
23 uA at ff, low R and C, 85 C and 1.62 V. Both kept a sense that compares the 1x branch
with the mirror, and in any state of the loop the two carry the same current, so a third
resize would only move the fault. The starter now has a second sense of its own kind: one
pmos unit into 150 kohm drives XSA, in series with the ratio sense, which conducts only
above a unit current of about 4.5 uA (8 to 20 uA started, about 2 uA in the starved
state). The ratio sense finger is now the size of a core finger, since the half-width
finger sank 22% less than its share at ss, high R and C, -40 C and 1.98 V (23.8 against
30.4 uA), which left the starter on there, and with the level sense already added, in
samples 1, 3, 4 and 8 at ss_1v62_m40. The pull-ups went back to L=10, because the level
sense, not their current, now sets the threshold.

On the same hand-run transients the mended bias started, with its starter let go, after a
20 us ramp at the five corners and at three crossings (ff with low and with high R and C
at 85 C and 1.62 V, and ss with high R and C at -40 C and 1.98 V), nominal and in all 8
samples. It also started from ramps of 1 to 200 us at code 8 in five of these cases, from
20 us ramps at codes 0 and 15, and with the trim pins rising with the supply. The startup
bench now takes steps of up to 50 ns rather than 10 ns, which pays for its 40 sample runs;
at 50 ns the unmended bias still rests starved in sample 5 at ff_1v98_85.
