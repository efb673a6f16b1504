Two-tone intercept on transistors
=================================

The third-order intercept of Ellna is judged on the Verilog-A model at every corner.
This record gives the same figure on transistors at the typical corner and at
ss_1v62_m40, where the stage currents are lowest, so that the rework named in the
design review (section Review of the first circuit, DR14) can be compared with the
circuit before it.

These figures are from the schematic netlist with its estimated wire loads, as
committed in e4c23c3 (``spice/`` was unchanged when this record was written). No
figure comes from an extracted layout or from the model. The runs are outside CI.

Procedure
---------

The ``twotone`` procedure of ``ellna.tester`` runs the production trim first and uses
the code that it picks. It then applies two tones of equal power at 1.500 and
1.520 GHz from a 50 ohm source, with RFOUT loaded by 50 ohm, at -35 dBm and at
-30 dBm a tone. Each run starts with an operating point, which must show a live bias,
and the transient starts from that operating point with the tones on. The transient
lasts three periods of the 20 MHz tone spacing (150 ns) with a 5 ps step and a
relative tolerance of 1e-5.

``ellna.iip3`` reads the tones and both IM3 products (1.48 and 1.54 GHz) from the last
50 ns by a least-squares fit that also holds every other product up to the fifth
order. The input power is the power available from the source in each tone, and the
output power is that delivered to the 50 ohm load. The figure is taken from the worse
of the two products. No figure is given unless the 50 ns window before the last one
agrees within 0.1 dB, so the circuit must have settled under the tones.

You can repeat each run with:

.. code-block:: none

   signoff sim runs/twotone.toml twotone --corner tt_1v80_27
   signoff sim runs/twotone.toml twotone --corner ss_1v62_m40

Each took about 40 s of CPU time on one thread.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Power a tone (dBm)
     - Gain (dB)
     - Lower IM3 (dBc)
     - Upper IM3 (dBc)
     - IIP3 (dBm)
     - OIP3 (dBm)
   * - tt_1v80_27
     - 4
     - -35
     - 12.90
     - -47.61
     - -47.35
     - -11.33
     - 1.57
   * - tt_1v80_27
     - 4
     - -30
     - 12.70
     - -38.42
     - -38.16
     - -10.92
     - 1.78
   * - ss_1v62_m40
     - 5
     - -35
     - 12.78
     - -43.17
     - -42.69
     - -13.66
     - -0.87
   * - ss_1v62_m40
     - 5
     - -30
     - 12.47
     - -33.96
     - -33.47
     - -13.27
     - -0.79

The upper product (1.54 GHz) is the larger one at both corners and both powers. The
intercept read at -30 dBm is 0.4 dB higher than at -35 dBm, because the gain already
compresses by 0.2 to 0.3 dB at -30 dBm, so the -35 dBm figure is the one to compare.
At ss_1v62_m40 the circuit reads -13.7 dBm, 0.3 dB above the specification's limit of
-14 dBm and 1.7 dB short of the -12 dBm that the rework aims at.

At tt_1v80_27 and -35 dBm a tone, halving the time step moved the intercept by
+0.03 dB and a relative tolerance of 1e-6 moved it by -0.03 dB.

After the rework
----------------

The same two runs were repeated on the reworked circuit (supply-flat bias, bleed past
RL1, 7/6 of the unit current in M1, stage 2 at 40 fingers; the netlists of commit
3a770ea), with ellna_lna1 from its extraction and the other blocks from
their schematics, by the same two commands. Both runs are outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Power a tone (dBm)
     - Gain (dB)
     - Lower IM3 (dBc)
     - Upper IM3 (dBc)
     - IIP3 (dBm)
     - OIP3 (dBm)
   * - tt_1v80_27
     - 5
     - -35
     - 12.82
     - -49.27
     - -48.80
     - -10.61
     - 2.21
   * - tt_1v80_27
     - 5
     - -30
     - 12.65
     - -39.33
     - -39.00
     - -10.51
     - 2.14
   * - ss_1v62_m40
     - 6
     - -35
     - 13.15
     - -49.47
     - -46.36
     - -11.82
     - 1.33
   * - ss_1v62_m40
     - 6
     - -30
     - 13.00
     - -37.64
     - -35.90
     - -12.05
     - 0.95

The upper product is again the larger one. At -35 dBm a tone the intercept rose by
0.7 dB at typical and by 1.8 dB at ss_1v62_m40, which now reads -11.8 dBm, within the
-12 dBm aim of the rework and 2.2 dB above the specification's limit. The gain at
ss_1v62_m40 is 13.15 dB, since the trim there picked code 6 for 13.16 dB at 1.5 GHz.
