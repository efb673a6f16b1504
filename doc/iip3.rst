Third-order intercept
=====================

This record was written by ``python -m ellna.records iip3`` on commit 2358aea. The model
figures come from the Verilog-A model, two tones at 1.500 and 1.510 GHz of -40 dBm
each, fitted at each corner to block runs on transistors at the code that the trim
picked there (ellna_lna1 from its extraction, the other blocks from their schematics).
The last column gives the transistors' own intercept from the block run that set the
model's cubic term, at 1.500 and 1.520 GHz and -40 dBm a tone.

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
     - -11.31
     - 1.64
     - -11.31
   * - ff_1v98_m40
     - 11
     - -11.07
     - 1.85
     - -11.07
   * - ss_1v62_85
     - 4
     - -12.30
     - 0.79
     - -12.28
   * - ss_1v62_m40
     - 5
     - -10.67
     - 2.42
     - -10.65
   * - tt_1v80_27
     - 5
     - -11.83
     - 1.07
     - -11.82

Transistors
-----------

The longer target runs the transistor two-tone at 1.500 and 1.520 GHz at 5 powers,
with the transient held to reltol=1e-6 vntol=1e-9 abstol=1e-15. The slope is the rise of the worse
IM3 product per dB of input from the level 5 dB below, 3 for a pure cubic. The intercept
is read at -40 dBm a tone, where the slope is 3 within 0.2 on either side and
the gain has not compressed, and the model's cubic is fitted there. At reltol 1e-5 the
slope had read 2.76 to 2.89 at ss_1v62_m40, because each time point's Newton solution
carried errors as large as the IM3 products; the runs that found this are in the
Design failures record, section Intercept read at the transient's tolerance. These
runs are outside CI.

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
     - -45
     - 13.12
     - -70.90
     - -68.70
     - 
     - -10.65
     - 2.47
   * - ss_1v62_m40
     - 5
     - -40
     - 13.11
     - -60.74
     - -58.71
     - 3.00
     - -10.65
     - 2.46
   * - ss_1v62_m40
     - 5
     - -35
     - 13.07
     - -50.13
     - -48.60
     - 3.02
     - -10.71
     - 2.37
   * - ss_1v62_m40
     - 5
     - -30
     - 12.91
     - -37.93
     - -37.36
     - 3.21
     - -11.32
     - 1.58
   * - ss_1v62_m40
     - 5
     - -25
     - 12.03
     - -24.31
     - -24.24
     - 3.45
     - -12.89
     - -0.86
   * - tt_1v80_27
     - 5
     - -45
     - 12.94
     - -66.41
     - -66.29
     - 
     - -11.86
     - 1.08
   * - tt_1v80_27
     - 5
     - -40
     - 12.92
     - -56.49
     - -56.37
     - 2.98
     - -11.82
     - 1.10
   * - tt_1v80_27
     - 5
     - -35
     - 12.84
     - -46.71
     - -46.59
     - 2.94
     - -11.71
     - 1.13
   * - tt_1v80_27
     - 5
     - -30
     - 12.61
     - -37.07
     - -36.97
     - 2.88
     - -11.52
     - 1.09
   * - tt_1v80_27
     - 5
     - -25
     - 11.87
     - -26.90
     - -26.87
     - 2.87
     - -11.57
     - 0.30
