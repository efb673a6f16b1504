.. This file is written by python -m ellna.datasheet; do not edit it by hand.

The tables below come from ``make datasheet`` on commit 3bfe1c6, which runs each bench at
every corner with ``signoff sim``. Transistor figures simulate ellna_lna1 from its
extraction and the other blocks from their schematics. Model figures come from the
Verilog-A model fitted at each corner.

Rows at every corner
--------------------

Where a row has mismatch samples, the worst of its 8 samples follows the nominal figure,
or their range where the row is bounded on both sides.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt_1v80_27
     - ss_1v62_m40
     - ss_1v62_85
     - ff_1v98_m40
     - ff_1v98_85
     - Source
     - Status
   * - S21 over 0.4 to 2.5 GHz after trim
     - at least 11
     - dB
     - 12.40
     - 12.76
     - 12.76
     - 12.41
     - 12.43
     - transistors, ellna_lna1 extracted
     - met
   * - Gain flatness over 0.4 to 2.5 GHz after trim, half of peak to peak
     - at most 1.5
     - dB
     - 0.50
     - 0.33
     - 0.18
     - 0.74
     - 0.58
     - transistors, ellna_lna1 extracted
     - met
   * - S21 at 1.5 GHz after trim
     - at least 12.25, at most 13.75
     - dB
     - 12.88
     - 13.16
     - 13.05
     - 13.01
     - 12.93
     - transistors, ellna_lna1 extracted
     - met
   * - S21 at 1.5 GHz at mid code 8, before trim
     - none (stretch)
     - dB
     - 13.98
     - 14.08
     - 14.17
     - 13.01
     - 12.55
     - transistors, ellna_lna1 extracted
     - no limit
   * - S11 over 0.4 to 2.5 GHz after trim
     - at most -8
     - dB
     - -11.67
     - -10.99
     - -9.95
     - -9.80
     - -10.72
     - transistors, ellna_lna1 extracted
     - met
   * - Noise figure over 0.4 to 2.5 GHz from .noise after trim, 290 K source
     - at most 4.5
     - dB
     - 3.72
     - 3.16
     - 4.41
     - 3.40
     - 4.27
     - transistors, ellna_lna1 extracted
     - met
   * - Noise figure over 0.4 to 2.5 GHz at typical after trim
     - at most 3.5 (stretch)
     - dB
     - 3.72
     - 
     - 
     - 
     - 
     - transistors, ellna_lna1 extracted
     - missed at tt_1v80_27 (stretch)
   * - S22 over 0.4 to 2.5 GHz after trim
     - at most -10 (stretch)
     - dB
     - -10.96
     - -11.33
     - -11.93
     - -8.57
     - -10.22
     - transistors, ellna_lna1 extracted
     - missed at ff_1v98_m40 (stretch)
   * - S21 at 1.5 GHz after trim, with mismatch
     - at least 12.25, at most 13.75
     - dB
     - samples 12.89 to 13.15
     - samples 12.91 to 13.18
     - samples 12.87 to 13.15
     - samples 12.90 to 13.12
     - samples 12.93 to 13.07
     - transistors, ellna_lna1 extracted
     - met
   * - Supply current at mid code 8, from a transient
     - at most 23
     - mA
     - 22.24
     - 
     - 
     - 
     - 
     - transistors, ellna_lna1 extracted
     - met
   * - Trimmed gain of a 1.5 GHz tone from power-up, transient, typical
     - at least 11
     - dB
     - 12.86
     - 
     - 
     - 
     - 
     - transistors, ellna_lna1 extracted
     - met
   * - Trimmed gain of a 1.5 GHz tone from power-up, transient
     - at least 11
     - dB
     - 12.86
     - 13.16
     - 13.03
     - 13.00
     - 12.91
     - transistors, ellna_lna1 extracted
     - met
   * - Edwards-Sinsky mu factor, 10 MHz to 20 GHz, at every trim code
     - at least 1
     - 
     - 1.020
     - 1.026
     - 1.028
     - 1.012
     - 1.014
     - transistors, ellna_lna1 extracted
     - met
   * - Bias settling after a 20 us supply ramp and after power-down release
     - at most 10
     - us
     - 6.21
     - 7.50
     - 8.34
     - 4.62
     - 4.70
     - transistors, ellna_lna1 extracted
     - met
   * - IIP3 at 1.5 GHz after trim, two-tone on the model
     - at least -14
     - dBm
     - -10.61
     - -11.88
     - -11.76
     - -9.84
     - -10.48
     - model
     - met
   * - Model against transistors, S21 at 1.5 GHz after trim
     - at most 0.5
     - dB
     - 0.0019
     - 0.0019
     - 0.0089
     - 0.0018
     - 0.0082
     - model
     - met
   * - Least VDS - VDSAT over M1, M2, M3, M6 and every mirror output, codes 8 and 15
     - at least 0.1
     - V
     - 0.20
     - 0.13
     - 0.14
     - 0.24
     - 0.16
     - transistors, ellna_lna1 extracted
     - met
   * - Headroom margin at fast process, 85 C and 1.62 V, where constant gm makes the IR drops largest
     - at least 0.1
     - V
     - 
     - 
     - 
     - 
     - 0.13
     - transistors, ellna_lna1 extracted
     - met
   * - Picked trim code, with a code to spare at each end
     - at least 1, at most 14
     - code
     - samples 3 to 7
     - samples 3 to 7
     - samples 3 to 7
     - samples 6 to 10
     - samples 9 to 13
     - transistors, ellna_lna1 extracted
     - met
   * - Largest move of S21 at 1.5 GHz over 1.62, 1.80 and 1.98 V at the code picked at the corner's supply
     - at most 0.4
     - dB
     - 0.39
     - 0.51
     - 0.95
     - 0.79
     - 1.23
     - transistors, ellna_lna1 extracted
     - missed at ff_1v98_85, ff_1v98_m40, ss_1v62_85, ss_1v62_m40
   * - Supply current with PD high
     - at most 10
     - uA
     - 1.42
     - 1.24
     - 1.83
     - 1.06
     - 1.71
     - transistors, ellna_lna1 extracted
     - met

Adjacent trim codes lie at most 0.49 dB apart, at ss_1v62_m40.

Supply current
--------------

Supply current from a transient at each code, and with PD high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (mA)
     - Code 8 (mA)
     - Code 15 (mA)
     - PD high (uA)
   * - tt_1v80_27
     - 21.41
     - 22.24
     - 22.95
     - 1.43
   * - ss_1v62_m40
     - 15.34
     - 15.89
     - 16.37
     - 1.24
   * - ss_1v62_85
     - 19.75
     - 20.53
     - 21.20
     - 1.84
   * - ff_1v98_m40
     - 23.05
     - 23.86
     - 24.56
     - 1.06
   * - ff_1v98_85
     - 29.82
     - 31.00
     - 32.01
     - 1.86

Trimmed once, used over the range
---------------------------------

S21 at 1.5 GHz of a part trimmed at 27 C and 1.8 V at each process corner (resistors
and capacitors high at ss and low at ff), then read at -40, 27 and 85 C and at 1.62,
1.80 and 1.98 V with the code left as picked.

.. list-table::
   :header-rows: 1

   * - Trimmed at
     - Code
     - Read at (C)
     - 1.62 V (dB)
     - 1.80 V (dB)
     - 1.98 V (dB)
   * - tt_1v80_27
     - 4
     - -40
     - 12.40
     - 12.73
     - 12.97
   * - tt_1v80_27
     - 4
     - 27
     - 12.48
     - 12.88
     - 13.17
   * - tt_1v80_27
     - 4
     - 85
     - 12.35
     - 12.97
     - 13.34
   * - ss_1v80_27
     - 3
     - -40
     - 12.43
     - 12.71
     - 12.94
   * - ss_1v80_27
     - 3
     - 27
     - 12.72
     - 13.07
     - 13.33
   * - ss_1v80_27
     - 3
     - 85
     - 12.71
     - 13.30
     - 13.66
   * - ff_1v80_27
     - 11
     - -40
     - 12.93
     - 13.38
     - 13.73
   * - ff_1v80_27
     - 11
     - 27
     - 12.44
     - 12.96
     - 13.38
   * - ff_1v80_27
     - 11
     - 85
     - 11.87
     - 12.63
     - 13.11

Settling and area
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias settling (us)
   * - tt_1v80_27
     - 6.2
   * - ss_1v62_m40
     - 7.5
   * - ss_1v62_85
     - 8.3
   * - ff_1v98_m40
     - 4.6
   * - ff_1v98_85
     - 4.7

The drawn core measures 200.6 by 149.5 um (29988 um2).
