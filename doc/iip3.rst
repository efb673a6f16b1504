Third-order intercept
=====================

This record was written by ``python -m ellna.records iip3`` on commit 3bfe1c6. The model
figures come from the Verilog-A model, two tones at 1.500 and 1.510 GHz of -35 dBm
each, fitted at each corner to block runs on transistors at the code that the trim
picked there (ellna_lna1 from its extraction, the other blocks from their schematics).
The last column gives the transistors' own intercept from the block run that set the
model's cubic term, at 1.500 and 1.520 GHz and -35 dBm a tone.

Command: ``signoff sim signoff/ellna.toml model``

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - IIP3, model (dBm)
     - OIP3, model (dBm)
     - IIP3, transistors (dBm)
   * - ff_1v98_85
     - 10
     - -10.48
     - 2.36
     - -10.49
   * - ff_1v98_m40
     - 8
     - -9.84
     - 3.10
     - -9.85
   * - ss_1v62_85
     - 4
     - -11.76
     - 1.18
     - -11.74
   * - ss_1v62_m40
     - 5
     - -11.88
     - 1.16
     - -11.82
   * - tt_1v80_27
     - 4
     - -10.61
     - 2.18
     - -10.60

Transistors
-----------

The longer target runs the transistor two-tone at 1.500 and 1.520 GHz at four powers.
The intercept to compare is the one at -35 dBm a tone, because the gain compresses at
the higher powers. The slope is the rise of the worse IM3 product per dB of input
from the level 5 dB below, 3 for a pure cubic. These runs are outside CI.

Commands: ``signoff sim runs/twotone.toml twotone --corner tt_1v80_27``, ``signoff sim runs/twotone.toml twotone --corner ss_1v62_m40``

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Power a tone (dBm)
     - Gain (dB)
     - Lower IM3 (dBc)
     - Upper IM3 (dBc)
     - IM3 slope
     - IIP3 (dBm)
     - OIP3 (dBm)
   * - ss_1v62_m40
     - 5
     - -40
     - 13.18
     - -61.55
     - -54.49
     - 
     - -12.76
     - 0.43
   * - ss_1v62_m40
     - 5
     - -35
     - 13.15
     - -49.49
     - -46.37
     - 2.62
     - -11.82
     - 1.33
   * - ss_1v62_m40
     - 5
     - -30
     - 13.00
     - -37.64
     - -35.90
     - 3.06
     - -12.06
     - 0.94
   * - ss_1v62_m40
     - 5
     - -25
     - 12.23
     - -24.60
     - -24.01
     - 3.22
     - -13.01
     - -0.77
   * - tt_1v80_27
     - 4
     - -40
     - 12.87
     - -60.17
     - -58.78
     - 
     - -10.61
     - 2.26
   * - tt_1v80_27
     - 4
     - -35
     - 12.82
     - -49.27
     - -48.80
     - 2.99
     - -10.60
     - 2.21
   * - tt_1v80_27
     - 4
     - -30
     - 12.65
     - -39.32
     - -38.99
     - 2.93
     - -10.51
     - 2.14
   * - tt_1v80_27
     - 4
     - -25
     - 12.09
     - -28.80
     - -28.64
     - 2.96
     - -10.68
     - 1.41
