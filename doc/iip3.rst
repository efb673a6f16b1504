Third-order intercept
=====================

This record was written by ``python -m ellna.records iip3`` on commit c8f62ad. The model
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
     - 13
     - -11.28
     - 1.58
     - -11.29
   * - ff_1v98_m40
     - 11
     - -10.95
     - 1.91
     - -10.95
   * - ss_1v62_85
     - 4
     - -12.34
     - 0.65
     - -12.32
   * - ss_1v62_m40
     - 5
     - -10.76
     - 2.19
     - -10.70
   * - tt_1v80_27
     - 5
     - -11.69
     - 1.17
     - -11.70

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
     - 13.13
     - -61.85
     - -58.06
     - 
     - -10.97
     - 2.16
   * - ss_1v62_m40
     - 5
     - -35
     - 13.09
     - -49.90
     - -48.62
     - 2.88
     - -10.70
     - 2.39
   * - ss_1v62_m40
     - 5
     - -30
     - 12.92
     - -37.87
     - -37.30
     - 3.23
     - -11.36
     - 1.56
   * - ss_1v62_m40
     - 5
     - -25
     - 12.04
     - -24.28
     - -24.20
     - 3.44
     - -12.91
     - -0.87
   * - tt_1v80_27
     - 5
     - -40
     - 12.92
     - -57.01
     - -56.74
     - 
     - -11.63
     - 1.29
   * - tt_1v80_27
     - 5
     - -35
     - 12.85
     - -46.72
     - -46.60
     - 3.01
     - -11.70
     - 1.14
   * - tt_1v80_27
     - 5
     - -30
     - 12.61
     - -37.03
     - -36.94
     - 2.89
     - -11.54
     - 1.07
   * - tt_1v80_27
     - 5
     - -25
     - 11.87
     - -26.89
     - -26.86
     - 2.87
     - -11.58
     - 0.30
