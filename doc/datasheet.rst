Ellna datasheet
===============

Ellna is a wideband low-noise amplifier hard macro for SKY130. It covers 0.4 to
2.5 GHz with 13 dB of gain at 1.5 GHz after a 4-bit production trim, from a 1.62 to
1.98 V supply over -40 to 85 C, into and out of 50 ohm. It is built as three stages:
a cascode input stage matched by resistive-capacitive shunt feedback, a common-source
stage with a shunt-peaked load, and a source follower that drives the output. Every
stage current is a multiple of one constant-gm bias current, and the trim scales the
stage-2 current alone.

Ellna holds no logic. PD and the trim code are static pins into transistor switches,
and the code is picked on the tester in Python, so there is no SystemVerilog, no
OpenROAD flow and no logic fault in this project.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - RF input, 50 ohm, AC-coupled on chip (30 pF)
   * - RFOUT
     - output
     - RF output into 50 ohm, AC-coupled on chip (40 pF)
   * - PD
     - input
     - Power-down, active high, static CMOS level
   * - TRIM3 TRIM2 TRIM1 TRIM0
     - input
     - Gain trim code, binary, static, TRIM3 is the MSB
   * - COIL
     - analog
     - Stage-2 peaking node, for the coil to VDD outside the macro
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - Substrate and signal ground

Peaking coil
------------

The stage-2 coil lies outside the macro, from COIL to VDD, because a 2 nH spiral would
take more area than the whole amplifier. Every figure below was simulated with the coil
of ``spice/ellna_coil.spice``, and a coil that you draw or buy must come close to it.

.. list-table::
   :header-rows: 1

   * - Property
     - Value
   * - Inductance
     - 2.0 nH
   * - Series resistance
     - 2.36 ohm, frequency-independent in the model
   * - Q
     - 8.0 at 1.5 GHz, 13.3 at 2.5 GHz
   * - Winding capacitance
     - 15 fF across the coil
   * - Capacitance to the substrate
     - 40 fF at each end
   * - Self-resonance
     - 15.2 GHz with the VDD end grounded (2 nH against 55 fF)

More inductance or capacitance at COIL moves the peaking down and raises S21 at the top
of the band. The coil peaks the band against about 0.15 pF at D2 and COIL, so the strap
from COIL to the coil counts as part of that capacitance.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Source and load
     - 50 ohm, with 150 fF of pad and ESD capacitance at each port
   * - Supply connection
     - 1 nH and 0.2 ohm of bond wire were assumed in every simulation
   * - PD and TRIM pins
     - static levels at VSS or VDD, driven through 1 kohm in the benches
   * - Ground
     - VSS ideal in every simulation, with the source, the load and the pads returned
       to it. Return the load to the macro's VSS on chip, because inductance in a ground
       shared by the input and an off-chip load spoils the input match and the stability
       margin.

Every figure below was simulated with that fixture. The signal pads, ESD and bond
wires are not part of the macro.

Trim procedure
--------------

The gain at 1.5 GHz spreads over process, resistor corner and temperature by more than
the specification's window of 12.25 to 13.75 dB, so each part is trimmed once on the
tester:

1. Power the part at 1.8 V with PD low and wait 10 us for the bias to settle.
2. Read S21 at 1.5 GHz at every code from 0 to 15.
3. Write the readings as a tester log and run ``python -m ellna.trim LOG``, which
   picks the code nearest 13 dB (the lower code on a tie). It refuses a log that is
   cut short, garbled, not monotonic in the code, headed by another quantity,
   frequency or unit than ``s21_1g5_db``, holding a reading outside -60 to 40 dB, or
   spanning less than 1 dB over the 16 codes (a trim that does not act), and it bins
   out a part whose picked code reads outside 12.25 to 13.75 dB. Each refusal is one
   line on stderr and exit status 1; such a part is rejected.
4. Store the code in the part's configuration and drive TRIM3 to TRIM0 with it from
   power-up on.

The picked codes at every corner and mismatch sample are in the row on the trim's
reach in the table Rows at every corner, which keeps one code free at each end, and
the largest step between adjacent codes is given below that table. A part is trimmed
once, at the tester's temperature and supply, and keeps its code over the whole range.
The table Trimmed once, used over the range gives S21 at 1.5 GHz of such a part.

Power-down and start-up
-----------------------

PD high turns the bias loop, every mirror and the cascode gate off. The supply current
with PD high is given in the table Supply current.

With PD low the bias starts by itself. Its starter pulls the mirror gate down and the
cascode gate up until the 1x branch of the core carries at least a third of what the
pmos mirror predicts and the unit current is above about 4.5 uA, so no supply ramp that
was simulated, 1 to 200 us long, left the bias starved. It settles within the times below
after a 20 us supply ramp, after PD falls, and after VP, VNC or the bleed gate has been
held at either rail.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias settling (us)
     - Worst of 8 mismatch samples (us)
   * - tt_1v80_27
     - 6.11
     - 6.26
   * - ss_1v62_m40
     - 8.93
     - 9.70
   * - ss_1v62_85
     - 7.73
     - 8.12
   * - ff_1v98_m40
     - 4.08
     - 4.50
   * - ff_1v98_85
     - 2.87
     - 3.59
   * - ff, low R and C, 85 C, 1.62 V
     - 4.03
     - 4.27
   * - ff, high R and C, 85 C, 1.62 V
     - 6.36
     - 7.05

These come from ``signoff sim signoff/ellna.toml startup --corner CORNER`` on commit
fb8eab6, and at the two crossings from ``signoff sim runs/crossings.toml startup
--corner CORNER``, on transistors with ellna_lna1 extracted
and the other blocks from their schematics. The bias settling figures in the tables
under Performance come from the earlier starter (``make datasheet`` on commit 3950972)
and are replaced by these.

Performance
-----------

.. include:: datasheet_figures.rst

Compression and reverse isolation
---------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB at 1.5 GHz (dBm)
     - Output P1dB (dBm)
     - S12 at 1.5 GHz (dB)
     - Largest S12, 0.4 to 2.5 GHz (dB)
   * - tt_1v80_27
     - -20.5
     - -8.6
     - -48.3
     - -41.2
   * - ss_1v62_m40
     - -20.4
     - -8.2
     - -48.7
     - -42.0
   * - ss_1v62_85
     - -21.5
     - -9.4
     - -49.3
     - -42.8
   * - ff_1v98_m40
     - -19.4
     - -7.4
     - -47.5
     - -39.5
   * - ff_1v98_85
     - -20.4
     - -8.5
     - -47.9
     - -40.1

These come from ``make compression`` on commit 25cdf14, on transistors after the trim,
with the input stage extracted and the other blocks from their schematics (the
Compression and reverse isolation record). A tone at 1.5 GHz is stepped up from
-40 dBm, and each gain is read within 40 ns of the tone's start, before the bias loops
can move, so a tone held for microseconds may compress somewhat differently. The
input compression point lies about 9 dB under the IIP3, as a third-order limit would
put it.

S-parameter files
-----------------

``make touchstone`` writes ``build/touchstone/ellna_CORNER.s2p`` at each corner, the
two-port from 0.1 to 5 GHz at the code that the trim picked there, with the 150 fF pads
at both ports. The comment lines of each file give the corner, the code and whether each
block was simulated from its extraction or its schematic.

Curves
------

S-parameters at every corner after trim, from the trim bench (``make datasheet``, the
input stage extracted). The grey band is 0.4 to 2.5 GHz.

.. image:: datasheet_sparams.png

Noise figure over the band at every corner after trim, source at 290 K, from the same
runs. The dashed line is the specification's 4.5 dB.

.. image:: datasheet_nf.png

S21 at 1.5 GHz against the trim code at every corner, with the picked code boxed and
the specification's window in grey, from the tester log of the same runs.

.. image:: datasheet_trim.png

Two tones at 1.500 and 1.520 GHz: the output power of a tone and of the worse IM3
product against the input power of a tone, on transistors (points, from ``make iip3``)
and on the Verilog-A model fitted at the same corner (lines). The model's cubic term
alone is fitted, so its lines fold over past about -20 dBm a tone, where the
transistors compress more gently.

.. image:: datasheet_twotone.png

The drawn input stage, ellna_lna1, from ``make layout-plot``.

.. image:: ellna_lna1_layout.png

Behavioural model
-----------------

``model/ellna.va`` is a Verilog-A model of the macro for system simulation, compiled
by OpenVAF and loaded into ngspice through OSDI (``pre_osdi ellna.osdi`` in a control
block). It takes the ports RFIN, RFOUT and VSS, and leaves the pads outside:

- the input impedance of a coupling capacitor, a gate shunt and shunt feedback
  across a stage of finite gain with one pole
- the forward path from the gate, a memoryless cubic term, a high-pass corner and three
  biquads that give the band shape, the third for the resonance near 0.6 GHz of the
  follower's gate network
- a Thevenin output with its own resistance, a lead network, a tank for the same
  resonance as the output sees it, and the output coupling
- an input-referred noise voltage and noise current at the gate, the current with a
  white part and a part rising as the square of the frequency

The model is unilateral, so it gives no reverse isolation and no stability figure.
Its parameters are fitted at each corner by the model bench from block runs on
transistors at the code that the trim picked there. ``make model`` writes the card of
the typical corner and its figures into the Model fit at typical record, and ``make
iip3`` gives the model's intercept at every corner in the Third-order intercept
record. S21 at 1.5 GHz of the model agrees with the transistors within the figures of
the row on the model's agreement in the table above. The cubic term is fitted to the
intermodulation of tones 20 MHz apart. The transistors' intercept falls as the tones
spread (at typical, from -10.2 dBm at 10 MHz to -11.8 dBm at 200 MHz, in the Design
failures record, section Compression against intermodulation), which a memoryless
cubic cannot follow, so the model reads closer tones about 0.4 dB low and wider tones
high. For tones more than 20 MHz apart, take the transistor figures.

Open items
----------

The items below are not met or not built, and stand in ``signoff/pending`` with their
reasons:

- S21 drift over 1.62 to 1.98 V at a fixed code, a project row of 0.4 dB, is met at
  typical only.
- The trim keeps no code to spare at one end of its range: before Cin was stacked one
  mismatch sample at ss_1v62_m40 and ss_1v62_85 needed code 0, and since then five of the
  eight samples at ff_1v98_85 need code 15; S21 after trim is still inside the window.
- Three of the nine crossings of the specification's ranges miss a row: slow and fast
  transistors with low resistors at 85 C and 1.62 V need code 15, and fast transistors
  with high resistors there read 4.58 dB of noise figure (4.49 dB on the trim bench
  since Cin was stacked, with the crossing not yet rerun in full); a slow part with low
  resistors trimmed at 27 C and 1.8 V reads 12.23 dB at 85 C and 1.62 V; the untrimmed
  spread over the corners and crossings is larger than the design review asks.
- The RL1 drop at typical and the noise figure at ss_1v62_85 miss the design review's
  aims, while the specification's rows are met.
- Only the input stage is drawn; the macro with every block drawn and its LEF abstract
  are not built yet.
